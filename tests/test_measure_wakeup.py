import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import wakeup
from test_measure_common import (LOG_CORRUPTIONS, WAVE_CORRUPTIONS, assert_fails, failed_meas, figures_of,
                                 parse_figures, printable, run_module, write_log, write_wave)

OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")
IIDEAL = 1e-6
PERIOD = 1e-6
RELEASE = 20e-6
FALL = 5e-9
RIPPLE = 0.02
THRESHOLD = 0.6


class Settling:
    """final*(1 - start*exp(-(t - release)/tau)) from release on, zero before.

    start = 1 rises from zero, start = -0.5 overshoots to 1.5 times the final value.
    """

    def __init__(self, final, tau, start=1.0, release=RELEASE):
        self.final, self.tau, self.start, self.release = final, tau, start, release

    def __call__(self, time):
        after = time >= self.release
        age = np.where(after, time - self.release, 0.0)
        return np.where(after, self.final * (1 - self.start * np.exp(-age / self.tau)), 0.0)

    def average(self, end, width):
        """Exact mean over [end - width, end], for windows that start after release."""
        gain = self.tau / width * (math.exp(width / self.tau) - 1)
        return self.final * (1 - self.start * gain * math.exp(-(end - self.release) / self.tau))

    def peak_excess_pct(self, final, end):
        """Largest one-period average over final, in percent and at least 0, for a record to end.

        A window that reaches back past release averages in zeros, so the average peaks at
        release plus one period or at the end of the record.
        """
        peak = max(self.average(self.release + PERIOD, PERIOD), self.average(end, PERIOD))
        return max(0.0, 100 * (peak / final - 1))

    def settle(self, final):
        """Time after release at which the one-period average enters final*(1 +- 1%) for good."""
        def outside(age):
            return abs(self.average(self.release + age, PERIOD) / final - 1) - 0.01
        return brentq(outside, PERIOD, 50 * self.tau, xtol=1e-13)


def sawtooth(time):
    """1 MHz sawtooth between -1 and +1 that falls in 5 ns."""
    phase = np.mod(time, PERIOD)
    return np.where(phase < PERIOD - FALL, -1 + 2 * phase / (PERIOD - FALL), 1 - 2 * (phase - PERIOD + FALL) / FALL)


def time_axis(end, extra=(), seed=11):
    rng = np.random.default_rng(seed)
    periods = np.arange(round(end / PERIOD))
    corners = np.concatenate((periods * PERIOD, periods * PERIOD + PERIOD - FALL))
    points = np.concatenate(([0.0, end], corners, rng.uniform(0, end, 8 * periods.size), extra))
    return printable(points[points <= end])


def ready_edge(time, rise, pulse_before_release=True):
    """READY rising through 0.6 V at rise, after a stray pulse during power-down."""
    ready = np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * 1.2
    if pulse_before_release:
        ready = np.where((time > 2e-6) & (time < 5e-6), 1.2, ready)
    return ready


def case_columns(outputs, rise, end, ready=None):
    releases = [model.release for model in outputs.values() if model.release > 0]
    steps = [point for release in releases for point in (release - 1e-11, release)]
    time = time_axis(end, extra=(rise - 1e-9, rise, rise + 1e-9, 2e-6, 5e-6, *steps))
    columns = {"time": time}
    for name in OUTPUTS:
        columns[name] = outputs[name](time) + RIPPLE * outputs[name].final * sawtooth(time)
    columns["ready"] = ready_edge(time, rise) if ready is None else ready(time)
    return columns


def write_case(folder, outputs, rise, end=400e-6, ready=None, release=RELEASE):
    write_wave(folder, case_columns(outputs, rise, end, ready))
    write_log(folder, {"iideal": IIDEAL, "t_release": release, "t_period": PERIOD, "ready_threshold": THRESHOLD})


def expected(outputs, end, rise, release=RELEASE):
    final = {name: outputs[name].average(end, 10 * PERIOD) for name in OUTPUTS}
    settle = max(outputs[name].settle(final[name]) for name in OUTPUTS)
    delayed = {name: outputs[name].average(release + 100e-6, PERIOD) for name in OUTPUTS}
    return {
        "iout_error_pct": max((100 * (final[name] / IIDEAL - 1) for name in OUTPUTS), key=abs),
        "settle_error_pct": max((100 * (delayed[name] / final[name] - 1) for name in OUTPUTS), key=abs),
        "settle_us": settle * 1e6,
        "ready_margin_us": (rise - release - settle) * 1e6,
        "overshoot_pct": max(outputs[name].peak_excess_pct(final[name], end) for name in OUTPUTS),
    }


def test_settle_model_closed_form():
    tau = 30e-6
    gain = tau / PERIOD * (math.exp(PERIOD / tau) - 1)
    assert Settling(1e-6, tau).settle(1e-6) == pytest.approx(tau * math.log(100 * gain), rel=1e-9)
    assert Settling(1e-6, tau, start=-0.5).settle(1e-6) == pytest.approx(tau * math.log(50 * gain), rel=1e-9)


SLOW_SOURCE = {
    "isrc1": Settling(1.012e-6, 30e-6),
    "isrc2": Settling(0.995e-6, 15e-6),
    "isnk1": Settling(1.004e-6, 10e-6, start=-0.5),
    "isnk2": Settling(0.979e-6, 20e-6),
}
SLOW_SINK = {
    "isrc1": Settling(0.979e-6, 20e-6),
    "isrc2": Settling(0.995e-6, 15e-6),
    "isnk1": Settling(1.004e-6, 10e-6),
    "isnk2": Settling(1.025e-6, 30e-6, start=-0.5),
}


@pytest.mark.parametrize("outputs, signs", [(SLOW_SOURCE, (-1, -1)), (SLOW_SINK, (1, 1))], ids=["source", "sink"])
@pytest.mark.parametrize("margin", [5e-6, -5e-6], ids=["late", "early"])
def test_figures(tmp_path, capsys, outputs, signs, margin):
    end = 400e-6
    rise = RELEASE + max(outputs[name].settle(outputs[name].final) for name in OUTPUTS) + margin
    write_case(tmp_path, outputs, rise, end)
    want = expected(outputs, end, rise)
    assert math.copysign(1, want["iout_error_pct"]) == signs[0]
    assert math.copysign(1, want["settle_error_pct"]) == signs[1]
    assert abs(want["ready_margin_us"] - margin * 1e6) < 0.05

    figures = figures_of(wakeup, tmp_path, capsys)
    assert figures["iout_error_pct"] == pytest.approx(want["iout_error_pct"], abs=1e-4)
    assert figures["settle_error_pct"] == pytest.approx(want["settle_error_pct"], abs=1e-4)
    assert figures["settle_us"] == pytest.approx(want["settle_us"], abs=2e-3)
    assert figures["ready_margin_us"] == pytest.approx(want["ready_margin_us"], abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(want["overshoot_pct"], abs=OVERSHOOT_TOLERANCE)


# Straight lines between samples lie above a decaying exponential, so the record's average
# is a few thousandths of a percent high against the model's exact one.
OVERSHOOT_TOLERANCE = 0.01


def overshooting(big, small):
    """isrc1 and isnk2 rise from zero, big and small overshoot and decay."""
    return {
        "isrc1": Settling(1.012e-6, 15e-6),
        big: Settling(0.995e-6, 5e-6, start=-0.6),
        small: Settling(1.004e-6, 20e-6, start=-0.3),
        "isnk2": Settling(0.979e-6, 10e-6),
    }


@pytest.mark.parametrize("big, small", [("isrc2", "isnk1"), ("isnk1", "isrc2")])
def test_overshoot_known_answer(tmp_path, capsys, big, small):
    """0.6*5*(1 - exp(-0.2)) = 54.38% and 0.3*20*(1 - exp(-0.05)) = 29.26% of final, worst of the two."""
    outputs = overshooting(big, small)
    write_case(tmp_path, outputs, 120e-6)
    final = {name: outputs[name].average(400e-6, 10 * PERIOD) for name in OUTPUTS}
    assert outputs[big].peak_excess_pct(final[big], 400e-6) == pytest.approx(54.381, abs=1e-3)
    assert outputs[small].peak_excess_pct(final[small], 400e-6) == pytest.approx(29.262, abs=1e-3)
    assert figures_of(wakeup, tmp_path, capsys)["overshoot_pct"] == pytest.approx(54.381, abs=OVERSHOOT_TOLERANCE)


def test_spike_before_release_left_out(tmp_path, capsys):
    """A 50% spike while the supplies ramp in power-down is no wake-up overshoot; a 30% one after release is."""
    outputs = overshooting("isrc2", "isnk1")
    outputs["isrc2"] = Settling(0.995e-6, 5e-6, start=-0.3)
    write_case(tmp_path, outputs, 120e-6)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        values = [float(field) for field in line.split()]
        if 0.2e-6 <= values[0] <= 1.2e-6:
            values[names.index("isnk2")] = 1.5e-6
        rows.append(values)
    write_wave(tmp_path, {name: [row[k] for row in rows] for k, name in enumerate(names)})
    final = outputs["isnk1"].average(400e-6, 10 * PERIOD)
    want = outputs["isnk1"].peak_excess_pct(final, 400e-6)
    assert want == pytest.approx(29.262, abs=1e-3)
    assert figures_of(wakeup, tmp_path, capsys)["overshoot_pct"] == pytest.approx(want, abs=OVERSHOOT_TOLERANCE)


def test_no_overshoot_from_below(tmp_path, capsys):
    """Outputs that rise to their final value and stop there have no excess."""
    rising = {name: Settling(1e-6, tau) for name, tau in zip(OUTPUTS, (30e-6, 15e-6, 10e-6, 20e-6))}
    write_case(tmp_path, rising, 200e-6)
    assert figures_of(wakeup, tmp_path, capsys)["overshoot_pct"] == pytest.approx(0, abs=OVERSHOOT_TOLERANCE)


def test_undershoot_is_not_overshoot(tmp_path, capsys):
    """An output that starts at half its final value and dips no further reads 0, not 50."""
    outputs = {name: Settling(1e-6, 10e-6) for name in OUTPUTS}
    outputs["isnk1"] = Settling(1e-6, 10e-6, start=0.5)
    write_case(tmp_path, outputs, 200e-6)
    assert figures_of(wakeup, tmp_path, capsys)["overshoot_pct"] == pytest.approx(0, abs=OVERSHOOT_TOLERANCE)


def test_ready_never_rises(tmp_path, capsys):
    write_case(tmp_path, SLOW_SOURCE, 200e-6, ready=lambda time: np.where(time < 5e-6, 1.2, 0.0))
    assert_fails(wakeup, tmp_path, capsys, "ready never rises")


def test_ready_falls_only(tmp_path, capsys):
    write_case(tmp_path, SLOW_SOURCE, 200e-6, ready=lambda time: 1.2 - ready_edge(time, 200e-6, False))
    assert_fails(wakeup, tmp_path, capsys, "ready never rises")


def test_record_short_after_settling(tmp_path, capsys):
    write_case(tmp_path, SLOW_SOURCE, 60e-6, end=140e-6)
    assert_fails(wakeup, tmp_path, capsys, "15.8 periods after settling")


def test_record_short_of_delay(tmp_path, capsys):
    fast = {name: Settling(1e-6, 2e-6) for name in OUTPUTS}
    write_case(tmp_path, fast, 40e-6, end=110e-6)
    assert_fails(wakeup, tmp_path, capsys, "before 100 us")


def test_release_beyond_record(tmp_path, capsys):
    write_case(tmp_path, SLOW_SOURCE, 200e-6, release=500e-6)
    assert_fails(wakeup, tmp_path, capsys, "t_release")


def test_no_wakeup_at_release(tmp_path, capsys):
    early = {name: Settling(1e-6, 2e-6, release=-1e-3) for name in OUTPUTS}
    write_case(tmp_path, early, 200e-6)
    assert_fails(wakeup, tmp_path, capsys, "already within")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS + WAVE_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_case(tmp_path, SLOW_SOURCE, 200e-6)
    corrupt(tmp_path)
    assert_fails(wakeup, tmp_path, capsys)


def test_bench_written_by_ngspice(simulated):
    """The stored deck settles like the Settling models below, with READY at 80 us."""
    outputs = {
        "isrc1": Settling(1.012e-6, 12e-6),
        "isrc2": Settling(0.995e-6, 8e-6),
        "isnk1": Settling(1.004e-6, 6e-6, start=-0.5),
        "isnk2": Settling(0.979e-6, 10e-6),
    }
    want = expected(outputs, 160e-6, 80e-6 + 0.5e-9)
    result = run_module("wakeup", environment={"SIGNOFF_DIR": str(simulated("wakeup"))})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == list(want)
    assert figures["iout_error_pct"] == pytest.approx(want["iout_error_pct"], abs=1e-3)
    assert figures["settle_error_pct"] == pytest.approx(want["settle_error_pct"], abs=1e-3)
    assert figures["settle_us"] == pytest.approx(want["settle_us"], abs=0.02)
    assert figures["ready_margin_us"] == pytest.approx(want["ready_margin_us"], abs=0.02)
    assert figures["overshoot_pct"] == pytest.approx(want["overshoot_pct"], abs=0.02)


# several cases in one run

FIGURES = ("iout_error_pct", "settle_error_pct", "settle_us", "ready_margin_us", "overshoot_pct")
OTHER_PHASE = RELEASE + PERIOD / 2

LOW_FAST = {
    "isrc1": Settling(0.969e-6, 15e-6),
    "isrc2": Settling(1.008e-6, 10e-6),
    "isnk1": Settling(0.992e-6, 12e-6),
    "isnk2": Settling(1.015e-6, 8e-6),
}


def released_at(outputs, release):
    return {name: Settling(model.final, model.tau, model.start, release) for name, model in outputs.items()}


class Case:
    """One release of a multi-case run, with READY rising margin after the slowest output settles."""

    def __init__(self, outputs, margin, release, end=400e-6, ready=None):
        self.outputs = released_at(outputs, release)
        self.release, self.end, self.ready = release, end, ready
        self.rise = release + max(model.settle(model.final) for model in self.outputs.values()) + margin

    def expected(self):
        return expected(self.outputs, self.end, self.rise, self.release)


def write_cases(folder, cases):
    log = {"cases": len(cases), "iideal": IIDEAL, "t_period": PERIOD, "ready_threshold": THRESHOLD}
    for number, case in enumerate(cases, 1):
        write_wave(folder, case_columns(case.outputs, case.rise, case.end, case.ready), f"wave{number}.txt")
        log[f"t_release{number}"] = case.release
    write_log(folder, log)
    return log


@pytest.mark.parametrize("margins, early", [((5e-6, -5e-6), 2), ((-5e-6, 5e-6), 1)],
                         ids=["second_early", "first_early"])
@pytest.mark.parametrize("first, second, worst", [
    (SLOW_SOURCE, SLOW_SINK, {"iout_error_pct": 2, "settle_error_pct": 1, "settle_us": 1, "overshoot_pct": 2}),
    (SLOW_SINK, SLOW_SOURCE, {"iout_error_pct": 1, "settle_error_pct": 2, "settle_us": 2, "overshoot_pct": 1}),
    (LOW_FAST, SLOW_SINK, {"iout_error_pct": 1, "settle_error_pct": 2, "settle_us": 2, "overshoot_pct": 2}),
], ids=["source_first", "sink_first", "low_first"])
def test_cases_figures_and_worst(tmp_path, capsys, margins, early, first, second, worst):
    cases = [Case(first, margins[0], RELEASE), Case(second, margins[1], OTHER_PHASE)]
    write_cases(tmp_path, cases)
    want = [case.expected() for case in cases]
    worst = {**worst, "ready_margin_us": early}

    # the two cases differ in every figure, so the worst one is unambiguous
    for name in FIGURES:
        assert abs(want[0][name] - want[1][name]) > 0.1

    figures = figures_of(wakeup, tmp_path, capsys)
    assert list(figures) == [f"{name}_{number}" for number in (1, 2) for name in FIGURES] + list(FIGURES)
    tolerance = {"iout_error_pct": 1e-4, "settle_error_pct": 1e-4, "settle_us": 2e-3, "ready_margin_us": 2e-3,
                 "overshoot_pct": OVERSHOOT_TOLERANCE}
    for name in FIGURES:
        for number in (1, 2):
            assert figures[f"{name}_{number}"] == pytest.approx(want[number - 1][name], abs=tolerance[name])
        assert figures[name] == figures[f"{name}_{worst[name]}"]
    assert figures["ready_margin_us"] < 0 < max(figures["ready_margin_us_1"], figures["ready_margin_us_2"])


def test_one_listed_case(tmp_path, capsys):
    case = Case(SLOW_SOURCE, 5e-6, OTHER_PHASE)
    write_cases(tmp_path, [case])
    want = case.expected()
    figures = figures_of(wakeup, tmp_path, capsys)
    assert list(figures) == [f"{name}_1" for name in FIGURES] + list(FIGURES)
    for name in FIGURES:
        assert figures[name] == figures[f"{name}_1"]
    assert figures["settle_us"] == pytest.approx(want["settle_us"], abs=2e-3)
    assert figures["ready_margin_us"] == pytest.approx(want["ready_margin_us"], abs=2e-3)


def test_cases_count_printed_as_integer(tmp_path, capsys):
    write_cases(tmp_path, [Case(SLOW_SOURCE, 5e-6, RELEASE), Case(SLOW_SINK, 5e-6, OTHER_PHASE)])
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^cases\s*=.*$", "cases = 2", log.read_text()))
    assert "settle_us_2" in figures_of(wakeup, tmp_path, capsys)


def two_cases(folder):
    return write_cases(folder, [Case(SLOW_SOURCE, 5e-6, RELEASE), Case(SLOW_SINK, -5e-6, OTHER_PHASE)])


def test_case_wave_missing(tmp_path, capsys):
    two_cases(tmp_path)
    (tmp_path / "wave2.txt").unlink()
    assert_fails(wakeup, tmp_path, capsys, r"case 2: .*wave2\.txt is missing")


def test_case_release_missing(tmp_path, capsys):
    log = two_cases(tmp_path)
    del log["t_release2"]
    write_log(tmp_path, log)
    assert_fails(wakeup, tmp_path, capsys, "no t_release2")


def test_case_release_failed(tmp_path, capsys):
    two_cases(tmp_path)
    failed_meas(tmp_path)
    assert_fails(wakeup, tmp_path, capsys, "t_release2.*failed")


@pytest.mark.parametrize("count, match", [
    (0, "cases is 0, not a positive integer"),
    (1.5, "cases is 1.5, not a positive integer"),
    (-2, "cases is -2, not a positive integer"),
])
def test_cases_not_a_count(tmp_path, capsys, count, match):
    log = two_cases(tmp_path)
    write_log(tmp_path, {**log, "cases": count})
    assert_fails(wakeup, tmp_path, capsys, match)


def test_cases_not_a_number(tmp_path, capsys):
    two_cases(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^cases\s*=.*$", "cases = two", log.read_text()))
    assert_fails(wakeup, tmp_path, capsys, "cases is not a number")


def test_case_ready_never_rises(tmp_path, capsys):
    silent = Case(SLOW_SINK, 5e-6, OTHER_PHASE, ready=lambda time: np.zeros_like(time))
    write_cases(tmp_path, [Case(SLOW_SOURCE, 5e-6, RELEASE), silent])
    assert_fails(wakeup, tmp_path, capsys, "case 2: ready never rises")


def test_case_record_short(tmp_path, capsys):
    write_cases(tmp_path, [Case(SLOW_SOURCE, 5e-6, RELEASE, end=140e-6), Case(SLOW_SINK, 5e-6, OTHER_PHASE)])
    assert_fails(wakeup, tmp_path, capsys, "case 1: the record ends .* periods after settling")


def test_case_time_goes_back(tmp_path, capsys):
    two_cases(tmp_path)
    path = tmp_path / "wave2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[1:][::-1]) + "\n")
    assert_fails(wakeup, tmp_path, capsys, "case 2: wave2.txt: time goes back")


def test_cases_written_by_ngspice(simulated):
    """The stored deck releases at 20 us, then at 20.5 us with faster outputs and READY at 64 us."""
    first = {
        "isrc1": Settling(1.012e-6, 12e-6),
        "isrc2": Settling(0.995e-6, 8e-6),
        "isnk1": Settling(1.004e-6, 6e-6, start=-0.5),
        "isnk2": Settling(0.979e-6, 10e-6),
    }
    second = {
        "isrc1": Settling(1.012e-6, 9.6e-6, release=20.5e-6),
        "isrc2": Settling(0.995e-6, 6.4e-6, release=20.5e-6),
        "isnk1": Settling(1.004e-6, 4.8e-6, start=-0.5, release=20.5e-6),
        "isnk2": Settling(1.026e-6, 8e-6, release=20.5e-6),
    }
    want = [expected(first, 140e-6, 80e-6 + 0.5e-9), expected(second, 140e-6, 64e-6 + 0.5e-9, release=20.5e-6)]
    result = run_module("wakeup", simulated("wakeup_cases"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert want[0]["ready_margin_us"] > 0 > want[1]["ready_margin_us"]
    for number in (1, 2):
        case = want[number - 1]
        assert figures[f"iout_error_pct_{number}"] == pytest.approx(case["iout_error_pct"], abs=1e-3)
        assert figures[f"settle_error_pct_{number}"] == pytest.approx(case["settle_error_pct"], abs=1e-3)
        assert figures[f"settle_us_{number}"] == pytest.approx(case["settle_us"], abs=0.02)
        assert figures[f"ready_margin_us_{number}"] == pytest.approx(case["ready_margin_us"], abs=0.02)
        assert figures[f"overshoot_pct_{number}"] == pytest.approx(case["overshoot_pct"], abs=0.02)
    assert figures["iout_error_pct"] == figures["iout_error_pct_2"]
    assert figures["settle_error_pct"] == figures["settle_error_pct_1"]
    assert figures["settle_us"] == figures["settle_us_1"]
    assert figures["ready_margin_us"] == figures["ready_margin_us_2"]
