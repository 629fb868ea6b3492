"""The real-number model in Icarus against its own equations, and its lint in Verilator."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
MODEL = ROOT / "model" / "jointbias_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"

# round numbers, so that the expected currents can be worked out by hand
PARAMETERS = {
    "C_ARRAY": 2.0e-12,
    "C_PARASITIC": 20.0e-15,
    "C_HOLD": 40.0e-12,
    "OTA_OFFSET": 1.0e-3,
    "RATIO_SRC1": 1.02,
    "RATIO_SRC2": 1.0,
    "RATIO_SNK1": 0.99,
    "RATIO_SNK2": 0.97,
    "PRESET_CURRENT": 0.9e-6,
    "BIAS_OK_CURRENT": 0.5e-6,
}
RATIOS = {"isrc1": 1.02, "isrc2": 1.0, "isnk1": 0.99, "isnk2": 0.97}
C_SWITCHED = 2.02e-12


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be run")
    return path


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    lines = [f"    .{name}({value!r})" for name, value in PARAMETERS.items()]
    (folder / "model_parameters.svh").write_text(",\n".join(lines) + "\n")
    result = subprocess.run([tool("iverilog"), "-g2012", "-DMODEL_PARAMETERS", "-I", str(folder), "-o",
                             str(folder / "tb.vvp"), str(TESTBENCH), str(MODEL), str(SEQUENCER)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder / "tb.vvp"


def run(compiled, **arguments):
    result = subprocess.run([tool("vvp"), "-n", str(compiled), *(f"+{name}={value}" for name, value in arguments.items())],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def expected(frequency, vref, duty=0.5):
    sampled = (vref + PARAMETERS["OTA_OFFSET"]) * (1 - (0.5 - duty) * C_SWITCHED / PARAMETERS["C_HOLD"])
    return {name: ratio * frequency * C_SWITCHED * sampled for name, ratio in RATIOS.items()}


@pytest.mark.parametrize("frequency, vref", [(1e6, 0.5), (0.5e6, 0.5), (2e6, 0.3), (1e6, 0.7)])
def test_output_is_f_c_v_times_ratio(compiled, frequency, vref):
    values = run(compiled, fclk=frequency, vref=vref, stop_us=300, before_us=260, from_us=280, to_us=300)
    assert values["frequency"] == pytest.approx(frequency, rel=1e-9)
    for name, current in expected(frequency, vref).items():
        assert values[name] == pytest.approx(current, rel=2e-4), name


@pytest.mark.parametrize("duty", [0.48, 0.52])
def test_duty_moves_the_sampled_voltage(compiled, duty):
    values = run(compiled, duty=duty, stop_us=300, before_us=260, from_us=280, to_us=300)
    assert values["duty"] == pytest.approx(duty, rel=1e-6)
    centred = expected(1e6, 0.5)["isrc2"]
    # C/Ch = 5.05%, so two points of duty move the output by 0.101%
    assert values["isrc2"] / centred - 1 == pytest.approx((duty - 0.5) * C_SWITCHED / PARAMETERS["C_HOLD"], rel=0.02)


def test_outputs_zero_before_release(compiled):
    values = run(compiled, release_us=200, stop_us=100)
    assert all(values[name] == 0 for name in RATIOS)
    assert values["ready_us"] < 0


def test_outputs_zero_without_vdd(compiled):
    values = run(compiled, vdd=2.0, stop_us=100)
    assert all(values[name] == 0 for name in RATIOS)


def test_ready_on_the_101st_edge(compiled):
    """The preset current passes BIAS_OK_CURRENT within a microsecond of the 4 us release, so the
    sequencer leaves reset before the edge at 5 us, and READY rises on the edge at 105 us."""
    values = run(compiled, stop_us=120, before_us=100, from_us=110, to_us=120)
    assert values["ready_us"] == pytest.approx(105.0, abs=1e-3)


def test_preset_holds_its_current_without_a_clock(compiled):
    """With no clock the preset never ends, so the outputs stay at the preset current."""
    values = run(compiled, fclk=1e3, duty=0.999, stop_us=100)
    assert values["isrc2"] == pytest.approx(PARAMETERS["PRESET_CURRENT"], rel=1e-6)


def test_lint_in_verilator():
    result = subprocess.run([tool("verilator"), "--lint-only", "--timing", "-Wall", "--top-module", "jointbias_model",
                             str(MODEL), str(SEQUENCER)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
