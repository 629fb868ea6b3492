import math

import numpy as np
import pytest

from measure import steady
from test_measure_common import (LOG_CORRUPTIONS, WAVE_CORRUPTIONS, assert_fails, figures_of, run_module, write_log,
                                 write_wave)
from test_measure_wakeup import OVERSHOOT_TOLERANCE, PERIOD, Settling, time_axis

IIDEAL = 1e-6
OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")
RELEASE = 4e-6
END = 100e-6
TAU = 3e-6


def write_record(folder, outputs, end=END):
    """The outputs at the deck's largest step of 20 ns, so that the straight lines between points stay on the curve."""
    time = time_axis(end, extra=(RELEASE - 1e-11, RELEASE, *np.arange(0, end, 20e-9)))
    write_wave(folder, {"time": time, **{name: outputs[name](time) for name in OUTPUTS}})


def write_currents(folder, isrc1, isrc2, isnk1, isnk2, iideal=IIDEAL, before=None, release=RELEASE, taus=None):
    """The log of the readings, and a record in which each output settles to its reading after release."""
    currents = {"isrc1": isrc1, "isrc2": isrc2, "isnk1": isnk1, "isnk2": isnk2}
    earlier = {f"{name}_before": value for name, value in currents.items()}
    earlier.update(before or {})
    write_log(folder, {"iideal": iideal, **currents, **earlier, "t_release": release, "t_period": PERIOD})
    outputs = {name: Settling(abs(value), (taus or {}).get(name, TAU), release=RELEASE)
               for name, value in currents.items()}
    write_record(folder, outputs)
    return outputs


@pytest.mark.parametrize("currents, worst", [
    ((1.020e-6, 0.990e-6, 1.005e-6, 0.970e-6), -3.0),
    ((0.970e-6, 0.990e-6, 1.005e-6, 1.020e-6), -3.0),
    ((1.025e-6, 0.990e-6, 1.005e-6, 0.985e-6), 2.5),
    ((0.990e-6, 0.990e-6, 1.005e-6, 1.028e-6), 2.8),
])
def test_iout_error(tmp_path, capsys, currents, worst):
    write_currents(tmp_path, *currents)
    assert figures_of(steady, tmp_path, capsys)["iout_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_iout_error_scales_with_iideal(tmp_path, capsys):
    write_currents(tmp_path, 1e-6, 1e-6, 1e-6, 1e-6, iideal=0.5e-6)
    assert figures_of(steady, tmp_path, capsys)["iout_error_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("currents, source, sink", [
    ((1.020e-6, 0.990e-6, 1.005e-6, 0.970e-6), 3.0 / 1.005, 3.5 / 0.9875),
    ((0.990e-6, 1.020e-6, 0.970e-6, 1.005e-6), -3.0 / 1.005, -3.5 / 0.9875),
])
def test_mismatch(tmp_path, capsys, currents, source, sink):
    write_currents(tmp_path, *currents)
    figures = figures_of(steady, tmp_path, capsys)
    assert figures["mismatch_source_pct"] == pytest.approx(source, rel=1e-6)
    assert figures["mismatch_sink_pct"] == pytest.approx(sink, rel=1e-6)


# the slow wake-up at ss, 125 C: still 1.8% low and rising 0.3% from one window to the next
@pytest.mark.parametrize("name", ["isrc1", "isrc2", "isnk1", "isnk2"])
def test_still_settling(tmp_path, capsys, name):
    write_currents(tmp_path, 0.985e-6, 0.985e-6, 0.985e-6, 0.985e-6, before={f"{name}_before": 0.982e-6})
    assert_fails(steady, tmp_path, capsys, f"{name} still moves")


def test_settled_within_tolerance(tmp_path, capsys):
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, before={"isnk2_before": 1.0004e-6})
    assert figures_of(steady, tmp_path, capsys)["iout_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_iideal_must_be_positive(tmp_path, capsys):
    write_currents(tmp_path, 1e-6, 1e-6, 1e-6, 1e-6, iideal=0.0)
    assert_fails(steady, tmp_path, capsys, "iideal")


def test_dead_pair(tmp_path, capsys):
    write_currents(tmp_path, 1e-6, -1e-6, 1e-6, 1e-6)
    assert_fails(steady, tmp_path, capsys, "isrc1 and isrc2")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_currents(tmp_path, 1.02e-6, 0.99e-6, 1.005e-6, 0.97e-6)
    corrupt(tmp_path)
    assert_fails(steady, tmp_path, capsys)


# settling time: period averages of exponentials, whose 1% crossing is known in closed form

def test_settle_known_answer(tmp_path, capsys):
    outputs = write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    want = outputs["isrc1"].settle(1.0e-6)
    gain = TAU / PERIOD * (math.exp(PERIOD / TAU) - 1)
    assert want == pytest.approx(TAU * math.log(100 * gain), rel=1e-9)
    assert figures_of(steady, tmp_path, capsys)["settle_us"] == pytest.approx(want * 1e6, abs=1e-3)


@pytest.mark.parametrize("slow, fast", [("isrc1", "isnk2"), ("isnk2", "isrc1")])
def test_settle_worst_output_in_either_order(tmp_path, capsys, slow, fast):
    taus = {slow: 12e-6, fast: 6e-6}
    outputs = write_currents(tmp_path, 1.01e-6, 0.99e-6, 1.02e-6, 0.98e-6, taus=taus)
    want = outputs[slow].settle(outputs[slow].final)
    assert want > outputs[fast].settle(outputs[fast].final) + 5e-6
    assert figures_of(steady, tmp_path, capsys)["settle_us"] == pytest.approx(want * 1e6, abs=1e-3)


def test_settle_against_the_reading(tmp_path, capsys):
    """An output that ends 2% off the reading has not settled to it."""
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    write_record(tmp_path, {**{name: Settling(1.0e-6, TAU, release=RELEASE) for name in OUTPUTS},
                            "isnk1": Settling(1.02e-6, TAU, release=RELEASE)})
    assert_fails(steady, tmp_path, capsys, "isnk1 ends outside 1% of its final value")


def test_settle_needs_a_wakeup(tmp_path, capsys):
    """With the outputs already at their reading when PD falls, the record shows no release."""
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    constant = lambda time: 1.0e-6 + 0 * time
    write_record(tmp_path, {name: constant for name in OUTPUTS})
    assert_fails(steady, tmp_path, capsys, "already within 1% of its final value at release")


# overshoot: the largest one-period average over the reading after release, worst output

@pytest.mark.parametrize("big, small", [("isrc2", "isnk1"), ("isnk1", "isrc2")])
def test_overshoot_known_answer(tmp_path, capsys, big, small):
    """0.6*5*(1 - exp(-0.2)) = 54.38% over the reading for the big one, 29.26% for the small one."""
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    outputs = {name: Settling(1.0e-6, TAU, release=RELEASE) for name in OUTPUTS}
    outputs[big] = Settling(1.0e-6, 5e-6, start=-0.6, release=RELEASE)
    outputs[small] = Settling(1.0e-6, 20e-6, start=-0.3, release=RELEASE)
    write_record(tmp_path, outputs)
    want = outputs[big].peak_excess_pct(1.0e-6, END)
    assert want == pytest.approx(54.381, abs=1e-3)
    assert figures_of(steady, tmp_path, capsys)["overshoot_pct"] == pytest.approx(want, abs=OVERSHOOT_TOLERANCE)


def test_no_overshoot_from_below(tmp_path, capsys):
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    assert figures_of(steady, tmp_path, capsys)["overshoot_pct"] == pytest.approx(0, abs=OVERSHOOT_TOLERANCE)


def test_undershoot_is_not_overshoot(tmp_path, capsys):
    """An output that starts at half its reading and dips no further reads 0, not 50."""
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    outputs = {name: Settling(1.0e-6, TAU, release=RELEASE) for name in OUTPUTS}
    outputs["isnk2"] = Settling(1.0e-6, TAU, start=0.5, release=RELEASE)
    write_record(tmp_path, outputs)
    assert figures_of(steady, tmp_path, capsys)["overshoot_pct"] == pytest.approx(0, abs=OVERSHOOT_TOLERANCE)


def test_overshoot_against_the_reading(tmp_path, capsys):
    """The excess is taken over the 90 to 100 us reading, not over where the record ends."""
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    outputs = {name: Settling(1.0e-6, TAU, release=RELEASE) for name in OUTPUTS}
    outputs["isrc1"] = Settling(0.995e-6, 5e-6, start=-0.6, release=RELEASE)
    write_record(tmp_path, outputs)
    figures = figures_of(steady, tmp_path, capsys)
    want = 100 * (outputs["isrc1"].average(RELEASE + PERIOD, PERIOD) / 1.0e-6 - 1)
    assert figures["overshoot_pct"] == pytest.approx(want, abs=OVERSHOOT_TOLERANCE)


def test_release_missing(tmp_path, capsys):
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in log.splitlines() if "t_release" not in line))
    assert_fails(steady, tmp_path, capsys, "run.log has no t_release")


@pytest.mark.parametrize("release", [0.5e-6, END, 150e-6])
def test_release_outside_record(tmp_path, capsys, release):
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, release=release)
    assert_fails(steady, tmp_path, capsys, "not inside the record")


def test_record_missing(tmp_path, capsys):
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6)
    (tmp_path / "wave.txt").unlink()
    assert_fails(steady, tmp_path, capsys, "wave.txt is missing")


@pytest.mark.parametrize("corrupt", WAVE_CORRUPTIONS)
def test_bad_record(tmp_path, capsys, corrupt):
    write_currents(tmp_path, 1.02e-6, 0.99e-6, 1.005e-6, 0.97e-6)
    corrupt(tmp_path)
    assert_fails(steady, tmp_path, capsys)


def test_cli(tmp_path):
    outputs = write_currents(tmp_path, 1.02e-6, 0.99e-6, 1.005e-6, 0.97e-6)
    result = run_module("steady", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["iout_error_pct = -3", "mismatch_source_pct = 2.98507463", "mismatch_sink_pct = 3.5443038"]
    assert lines[3].startswith("settle_us = ")
    assert float(lines[3].split(" = ")[1]) == pytest.approx(outputs["isrc1"].settle(1.02e-6) * 1e6, abs=1e-3)
    assert lines[4].startswith("overshoot_pct = ")
    assert float(lines[4].split(" = ")[1]) == pytest.approx(0, abs=OVERSHOOT_TOLERANCE)
