"""Sweeps of the real-number model at its tt parameters, plotted into doc/ (make model-sweeps)."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "jointbias_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"
STEADY_BENCH = ROOT / "benches" / "model" / "model_tb.sv"
SEQUENCE_BENCH = ROOT / "model" / "sequence_tb.sv"

RUN = "make model-sweeps: real-number model, tt parameters of the extracted core"
FREQUENCIES = np.linspace(0.5e6, 2e6, 7)
REFERENCES = np.linspace(0.3, 0.7, 5)
OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")

# The loop settles more slowly at a low clock, so every point runs to 400 us.
STEADY = {"stop_us": 400, "before_us": 360, "from_us": 380, "to_us": 400}


def default_capacitance():
    """C_ARRAY as the model's tt default, the C of f*C*Vref."""
    match = re.search(r"parameter real C_ARRAY = ([0-9.e+-]+)", MODEL.read_text())
    if not match:
        raise SystemExit(f"sweeps: no default of C_ARRAY in {MODEL}")
    return float(match.group(1))


def compile_bench(bench, folder):
    target = folder / (bench.stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(bench), str(MODEL), str(SEQUENCER)], check=True)
    return target


def steady(compiled, **arguments):
    arguments = {**STEADY, **arguments}
    result = subprocess.run(["vvp", "-n", str(compiled), *(f"+{name}={value:g}" for name, value in arguments.items())],
                            capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    missing = [name for name in (*OUTPUTS, "frequency") if name not in values]
    if missing:
        raise SystemExit(f"sweeps: the model printed no {', '.join(missing)}:\n{result.stdout}")
    return {name: float(value) for name, value in values.items()}


def plot_against_ideal(axis, points, values, ideal, label):
    for name in OUTPUTS:
        error = [100 * (value[name] / ideal(point) - 1) for point, value in zip(points, values)]
        axis.plot(points, error, marker="o", label=name)
    axis.set_xlabel(label)
    axis.set_ylabel("output against f·C·Vref (%)")
    axis.grid(True, alpha=0.3)
    axis.legend()


def figure(title):
    fig, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    fig.suptitle(title, fontsize=11)
    axis.set_title(RUN, fontsize=8)
    return fig, axis


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: sweeps.py BUILD_FOLDER DOC_FOLDER")
    build, doc = Path(argv[0]), Path(argv[1])
    build.mkdir(parents=True, exist_ok=True)

    compiled = compile_bench(STEADY_BENCH, build)
    capacitance = default_capacitance()

    # output current over clock frequency and VREF
    values = [steady(compiled, fclk=frequency) for frequency in FREQUENCIES]
    fig, axis = figure("Model output current over clock frequency, VREF 0.5 V")
    plot_against_ideal(axis, FREQUENCIES / 1e6, values, lambda mhz: mhz * 1e6 * capacitance * 0.5, "clock (MHz)")
    fig.tight_layout()
    fig.savefig(doc / "model_current_over_clock.png")

    values = [steady(compiled, vref=reference) for reference in REFERENCES]
    fig, axis = figure("Model output current over VREF, 1 MHz clock")
    plot_against_ideal(axis, REFERENCES, values, lambda volts: 1e6 * capacitance * volts, "VREF (V)")
    fig.tight_layout()
    fig.savefig(doc / "model_current_over_vref.png")

    # long wake-up sequence
    compiled = compile_bench(SEQUENCE_BENCH, build)
    trace = build / "sequence.txt"
    subprocess.run(["vvp", "-n", str(compiled), f"+trace={trace}"], capture_output=True, check=True)
    data = np.genfromtxt(trace, names=True)
    if data.size < 1000:
        raise SystemExit(f"sweeps: the sequence record has {data.size} rows")

    fig, (currents, logic) = plt.subplots(2, 1, figsize=(7.2, 5.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1.4]})
    fig.suptitle("Model wake-up sequence: release, PD pulse, VREF to 0 V and back, VDD12 dip", fontsize=11)
    currents.set_title(RUN, fontsize=8)
    for name in OUTPUTS:
        currents.plot(data["time_us"], 1e6 * data[name], label=name, linewidth=1)
    currents.set_ylabel("output (uA)")
    currents.grid(True, alpha=0.3)
    currents.legend(loc="lower right", fontsize=8)
    for offset, name in enumerate(("pd", "bias_ok", "por_n", "ready")):
        logic.step(data["time_us"], data[name] * 0.8 + 1.2 * offset, where="post", label=name)
        logic.text(-5, 1.2 * offset + 0.3, name, ha="right", fontsize=8)
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    logic.grid(True, axis="x", alpha=0.3)
    fig.tight_layout()
    fig.savefig(doc / "model_wakeup_sequence.png")


if __name__ == "__main__":
    main(sys.argv[1:])
