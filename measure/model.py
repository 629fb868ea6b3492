"""The model bench: parameters from block simulations, the real-number model run with them, and the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.common import (OUTPUTS, MeasureError, check_settled, deviation_pct, positive, read_log, read_wave,
                            report, worst_signed)
from measure.loop import check_reference, crossover

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DECK = ROOT / "benches" / "model" / "block.sp"
DETECT_DECK = ROOT / "benches" / "model" / "detect.sp"
MACRO_DECK = ROOT / "benches" / "model" / "macro.sp"
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
MODEL = ROOT / "model" / "jointbias_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"
TOP_LEVEL = ROOT / "netlist" / "jointbias.spice"
SEQUENCER_WRAPPER = ROOT / "netlist" / "wake_sequencer.spice"

# stimulus shared by the transistor deck and the model, which must match macro.sp
FREQUENCY = 1e6
DUTY = 0.5
VREF = 0.5
RAMP_US = 1.0
RELEASE_US = 4.0
STOP_US = 120.0
WINDOW_US = (80.0, 100.0, 120.0)
STIMULUS_TOLERANCE = 0.01

UNIT_SIZE = (12.8e-6, 12.8e-6)
GROUND = ("0", "vss", "untied_substrate")

# sc_core's capacitor nets: the name in the extraction, then the subcircuit and name in the schematic
NETS = {
    "switched": ("xarray_vx", "sc_switch_array", "vx"),
    "hold": ("vsc", "sc_switch_array", "vsc"),
    "comp": ("vcz", "servo_ota", "vcz"),
    "zero": ("xota_cz", "servo_ota", "cz"),
}
UNIT_COUNTS = {"switched": 8, "hold": 160, "comp": 60, "zero": 3}

# the OTA's gain must be flat over the lowest two points of the sweep
GAIN_FLATNESS = 0.05

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?[a-z]*$", re.IGNORECASE)
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such vector|transient op", re.IGNORECASE)
MINUTES = 30


# netlist

def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_cells(path):
    """Capacitors (net, net, farad) and cap_cmim units (top, bottom, w, l, count) of each subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    cells, cell, lines = {}, None, []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([line_number, line])

    for line_number, line in lines:
        words = line.split()
        where = f"{path.name} line {line_number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(words) < 2:
                raise MeasureError(f"{where}: unexpected .subckt")
            cell = cells.setdefault(words[1].lower(), {"capacitors": [], "units": []})
        elif keyword == ".ends":
            if cell is None:
                raise MeasureError(f"{where}: .ends outside a subcircuit")
            cell = None
        elif cell is None:
            continue
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise MeasureError(f"{where}: a capacitor needs two nets and a value: '{line.strip()}'")
            cell["capacitors"].append((words[1].lower(), words[2].lower(), number(words[3], where)))
        elif keyword.startswith("x") and len(words) >= 4 and words[3].lower() == "cap_cmim":
            settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise MeasureError(f"{where}: a cap_cmim needs w and l")
            count = number(settings.get("m", "1"), where)
            cell["units"].append((words[1].lower(), words[2].lower(), number(settings["w"], where),
                                  number(settings["l"], where), count))
    if cell is not None:
        raise MeasureError(f"{path.name}: the last subcircuit has no .ends")
    return cells


def net_capacitors(cells):
    """Unit counts and wiring capacitance of the four capacitor nets of sc_core."""
    if "sc_core" not in cells:
        raise MeasureError("the netlist has no subcircuit sc_core")
    core = cells["sc_core"]
    extracted = bool(core["units"])
    found = {"extracted": extracted}

    for role, (flat_name, child, child_name) in NETS.items():
        if extracted:
            cell, net = core, flat_name
        elif child in cells:
            cell, net = cells[child], child_name
        else:
            raise MeasureError(f"sc_core holds no cap_cmim and the netlist has no {child}")

        units = [unit for unit in cell["units"] if unit[0] == net]
        for _, _, width, length, _ in units:
            if not (math.isclose(width, UNIT_SIZE[0], rel_tol=1e-6) and math.isclose(length, UNIT_SIZE[1], rel_tol=1e-6)):
                raise MeasureError(f"a cap_cmim on {net} is {width * 1e6:g} by {length * 1e6:g} um, not the 12.8 um unit")
        count = sum(unit[4] for unit in units)
        if count != UNIT_COUNTS[role]:
            raise MeasureError(f"{net} is the top plate of {count:g} units, not {UNIT_COUNTS[role]}")

        wiring = [value for a, b, value in cell["capacitors"] if net in (a, b)]
        if role == "hold":
            wiring = [value for a, b, value in cell["capacitors"]
                      if (a == net and b in GROUND) or (b == net and a in GROUND)]
        if extracted and role == "switched" and not wiring:
            raise MeasureError(f"the extracted core has no wiring capacitance on {net}")
        found[f"{role}_units"] = count
        found[f"{role}_wiring"] = math.fsum(wiring)
    return found


# decks

WRAPPER_INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/netlist/wake_sequencer\.spice\s*$")


def macro_top(text):
    """The top level with the sequencer's co-simulation wrapper read in, and $ROOT and $PDK_ROOT filled in.

    ngspice takes the d_cosim library's path as written, so it gets the project's path here, as
    signoff gives it in a deck.
    """
    if len(WRAPPER_INCLUDE.findall(text)) != 1:
        raise MeasureError(f"{TOP_LEVEL.name} does not include {SEQUENCER_WRAPPER.name} exactly once")
    text = WRAPPER_INCLUDE.sub(lambda _: SEQUENCER_WRAPPER.read_text(), text)
    return text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$ROOT", str(ROOT))


def write_deck(deck, folder, header, netlist):
    """The deck with its title first, then the corner's header and the cells, and $ROOT filled in."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(body) + "\n")


def start_ngspice(folder):
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env={**os.environ, "OMP_NUM_THREADS": "1"})
    return process, log


def finish_ngspice(started, folder, minutes=MINUTES):
    process, log = started
    try:
        status = process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasureError(f"ngspice in {folder.name} ran past {minutes} minutes") from None
    finally:
        log.close()
    check_log(folder, status)


def check_log(folder, status):
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if ERRORS.search(line):
            raise MeasureError(f"ngspice in {folder.name}: {line.strip()}")
    if status != 0:
        raise MeasureError(f"ngspice in {folder.name} exited with {status}")


# parameters

BLOCK_VALUES = ("fclk", "vref", "c_reference", "iref_dc", "iideal", "vsc_dc", "vref_dc", "imirror_dc",
                "isrc1_dc", "isrc2_dc", "isnk1_dc", "isnk2_dc", "gm_ota",
                "isrc1_preset", "isrc2_preset", "isnk1_preset", "isnk2_preset")


def parameters(folder, nets):
    """Model parameters from the block deck's log and loop record, and the capacitors of the netlist."""
    log = read_log(folder, BLOCK_VALUES)
    if not math.isclose(log["fclk"], FREQUENCY) or not math.isclose(log["vref"], VREF):
        raise MeasureError(f"the block deck ran at {log['fclk']:g} Hz and {log['vref']:g} V, not the model's stimulus")
    check_reference(log["iref_dc"], log["iideal"])
    # a lone unit would carry the cshunt of its two nodes, 0.08% of it, so units are eighths of C
    unit = positive(log["c_reference"], "c_reference") / UNIT_COUNTS["switched"]

    wave = read_wave(folder, ("frequency", "tre", "tim", "gre", "gim"), file_name="loop.txt")
    frequency = wave["frequency"]
    positive(frequency[0], "the lowest frequency")
    crossing, _ = crossover(frequency, wave["tre"] + 1j * wave["tim"])
    ota_gain = np.abs(wave["gre"] + 1j * wave["gim"])
    if not abs(ota_gain[1] / positive(ota_gain[0], "the OTA gain") - 1) <= GAIN_FLATNESS:
        raise MeasureError(f"the OTA gain still falls at {frequency[0]:g} Hz ({ota_gain[0]:.4g}, then {ota_gain[1]:.4g})")

    reference = positive(log["imirror_dc"], "imirror_dc")
    ratios = {name: positive(log[f"{name}_dc"], f"{name}_dc") / reference for name in OUTPUTS}
    preset = np.mean([positive(log[f"{name}_preset"], f"{name}_preset") / ratios[name] for name in OUTPUTS])

    return {
        "C_ARRAY": nets["switched_units"] * unit,
        "C_PARASITIC": nets["switched_wiring"],
        "C_HOLD": nets["hold_units"] * unit + nets["hold_wiring"],
        "C_COMP": nets["comp_units"] * unit,
        "C_ZERO": nets["zero_units"] * unit,
        "OTA_GM": positive(log["gm_ota"], "gm_ota"),
        "OTA_GAIN": ota_gain[0],
        "OTA_OFFSET": log["vsc_dc"] - log["vref_dc"],
        "CROSSOVER": crossing,
        "LOOP_RESISTANCE": 1 / (FREQUENCY * positive(log["c_reference"], "c_reference")),
        "REFERENCE_OPERATING": reference,
        "RATIO_SRC1": ratios["isrc1"],
        "RATIO_SRC2": ratios["isrc2"],
        "RATIO_SNK1": ratios["isnk1"],
        "RATIO_SNK2": ratios["isnk2"],
        "PRESET_CURRENT": preset,
        "BIAS_OK_CURRENT": 0.5 * FREQUENCY * (nets["switched_units"] * unit + nets["switched_wiring"])
        * (VREF + log["vsc_dc"] - log["vref_dc"]),
    }, log["iideal"]


DETECTORS = {"VDD12_RISE": "vdd12_rise", "VDD12_FALL": "vdd12_fall", "VDD_RISE": "vdd_rise", "VDD_FALL": "vdd_fall"}


def thresholds(folder):
    """Rising and falling thresholds of the VDD12 and VDD detectors, each with its hysteresis."""
    log = read_log(folder, tuple(DETECTORS.values()))
    for supply in ("vdd12", "vdd"):
        rise, fall = log[f"{supply}_rise"], log[f"{supply}_fall"]
        if not rise > fall > 0:
            raise MeasureError(f"the {supply.upper()} detector rises at {rise:g} V and falls at {fall:g} V")
    return {name: log[value] for name, value in DETECTORS.items()}


def write_parameters(values, path):
    lines = [f"    .{name}({value:.9g})" for name, value in values.items()]
    Path(path).write_text("// model parameters written by measure.model\n" + ",\n".join(lines) + "\n")


# the model

def run_model(folder, vdd, vdd12):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    compiled = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMETERS", "-I", str(folder), "-o", "model.vvp",
                               str(TESTBENCH), str(MODEL), str(SEQUENCER)],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {(compiled.stderr or compiled.stdout).strip().splitlines()[0]}")
    arguments = {"vdd": vdd, "vdd12": vdd12, "vref": VREF, "fclk": FREQUENCY, "duty": DUTY, "ramp_us": RAMP_US,
                 "release_us": RELEASE_US, "stop_us": STOP_US, "before_us": WINDOW_US[0],
                 "from_us": WINDOW_US[1], "to_us": WINDOW_US[2]}
    with open(folder / "run.log", "w") as log:
        ran = subprocess.run(["vvp", "-n", "model.vvp", *(f"+{name}={value:.9g}" for name, value in arguments.items())],
                             cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if ran.returncode != 0:
        raise MeasureError(f"vvp exited with {ran.returncode}")


# figures

def outputs(folder, what):
    """Final output currents, each settled against the twenty periods before it."""
    log = read_log(folder, (*OUTPUTS, *(f"{name}_before" for name in OUTPUTS)))
    for name in OUTPUTS:
        check_settled(log[name], log[f"{name}_before"], f"{name} of the {what}")
    return {name: positive(log[name], f"{name} of the {what}") for name in OUTPUTS}


def check_stimulus(folder, vdd, vdd12):
    log = read_log(folder, ("vdd_pin", "vref_pin", "clk_high", "vdd12_pin"))
    duty = log["clk_high"] / positive(log["vdd12_pin"], "vdd12_pin")
    for what, seen, wanted in (("VDD", log["vdd_pin"], vdd), ("VDD12", log["vdd12_pin"], vdd12),
                               ("VREF", log["vref_pin"], VREF), ("the clock duty", duty, DUTY)):
        if not abs(seen / wanted - 1) <= STIMULUS_TOLERANCE:
            raise MeasureError(f"{what} was {seen:.4g} at the macro, not {wanted:g}")


def check_model_clock(folder):
    log = read_log(folder, ("frequency", "duty"))
    if not (math.isclose(log["frequency"], FREQUENCY, rel_tol=1e-6) and math.isclose(log["duty"], DUTY, rel_tol=1e-6)):
        raise MeasureError(f"the model measured {log['frequency']:g} Hz at {log['duty']:g} duty, not the stimulus")


def figures(model, transistors, ideal):
    """Model against transistors and against f*C*Vref, each the worst signed of the four outputs, in %."""
    return {
        "agreement_pct": worst_signed(deviation_pct(model[name], transistors[name], name) for name in OUTPUTS),
        "iout_error_pct": worst_signed(deviation_pct(model[name], ideal, "f*C*Vref") for name in OUTPUTS),
        "transistor_error_pct": worst_signed(deviation_pct(transistors[name], ideal, "f*C*Vref") for name in OUTPUTS),
    }


def shown(values):
    """Parameters as figures, in the units that the design notes use."""
    return {
        "c_array_pf": 1e12 * values["C_ARRAY"],
        "c_parasitic_ff": 1e15 * values["C_PARASITIC"],
        "c_hold_pf": 1e12 * values["C_HOLD"],
        "gm_us": 1e6 * values["OTA_GM"],
        "ota_gain_db": 20 * math.log10(values["OTA_GAIN"]),
        "offset_mv": 1e3 * values["OTA_OFFSET"],
        "crossover_khz": 1e-3 * values["CROSSOVER"],
        **{f"ratio_{name}": values[f"RATIO_{name[1:].upper()}"] for name in OUTPUTS},
        "preset_error_pct": deviation_pct(values["PRESET_CURRENT"], values["REFERENCE_OPERATING"], "the reference current"),
        **{name.lower() + "_v": values[name] for name in DETECTORS},
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff")
    return value


def run(folder, header, netlist, vdd, vdd12):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")

    nets = net_capacitors(read_cells(netlist))

    # the block decks one after the other beside the whole macro, one ngspice process each
    block, detect, macro, model = (folder / name for name in ("block", "detect", "macro", "model"))
    for deck, place in ((BLOCK_DECK, block), (DETECT_DECK, detect), (MACRO_DECK, macro)):
        write_deck(deck, place, header, netlist)
    (macro / "top.spice").write_text(macro_top(TOP_LEVEL.read_text()))
    started = {path: start_ngspice(path) for path in (block, macro)}
    try:
        finish_ngspice(started.pop(block), block)
        values, ideal = parameters(block, nets)
        started[detect] = start_ngspice(detect)
        finish_ngspice(started.pop(detect), detect)
        values |= thresholds(detect)
        model.mkdir(exist_ok=True)
        write_parameters(values, model / "model_parameters.svh")
        run_model(model, vdd, vdd12)
        check_model_clock(model)
        predicted = outputs(model, "model")
        finish_ngspice(started.pop(macro), macro)
    finally:
        for process, log in started.values():
            process.kill()
            process.wait()
            log.close()

    check_stimulus(macro, vdd, vdd12)
    measured = outputs(macro, "transistor run")
    return {**figures(predicted, measured, ideal), **shown(values),
            "netlist_extracted": float(nets["extracted"])}


def bench_figures(argv):
    if argv:
        raise MeasureError("usage: python3 -m measure.model (under signoff, which sets SIGNOFF_DIR and the rest)")
    return run(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
               float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDD12")))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return report(lambda: bench_figures(argv), "measure.model")


if __name__ == "__main__":
    sys.exit(main())
