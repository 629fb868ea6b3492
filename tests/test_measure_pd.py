import numpy as np
import pytest

from measure import pd
from test_measure_common import (LOG_CORRUPTIONS, WAVE_CORRUPTIONS, assert_fails, figures_of, parse_figures,
                                 run_module, write_log, write_wave)

OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")
PERIOD = 1e-6
RELEASE = 50.25e-6
ENTRY = 90.25e-6
END = 130.25e-6
IIDEAL = 0.99e-6
VDD12 = 1.2
# a 20 ns triangle of this height at every rising clock edge: 10 pA more on a period's mean
SPIKE = 1e-9
SPIKE_MEAN = SPIKE * 20e-9 / 2 / PERIOD


class Bench:
    """A run of the deck in closed form: VDD current, outputs and PD, each a function of time."""

    def __init__(self, powerup=16e-9, after=20e-9, after_slope=0.0, powerup_slope=0.0, running=10e-6,
                 outputs=(IIDEAL,) * 4, off=0.0, release=RELEASE, entry=ENTRY, end=END, pd_glitch=None):
        self.powerup, self.after, self.running = powerup, after, running
        # slopes in A/s about the middle of each reading
        self.powerup_slope, self.after_slope = powerup_slope, after_slope
        self.outputs, self.off = outputs, off
        self.release, self.entry, self.end = release, entry, end
        self.pd_glitch = pd_glitch

    def times(self):
        edges = np.arange(0, self.end, PERIOD)
        spikes = np.concatenate((edges, edges + 10e-9, edges + 20e-9))
        ramps = [self.release, self.release + 2e-9, self.entry, self.entry + 2e-9]
        # an irregular step between the vertices, as ngspice takes
        rng = np.random.default_rng(5)
        steps = np.cumsum(rng.uniform(5e-9, 40e-9, size=int(2 * self.end / 20e-9)))
        grid = np.concatenate((spikes, ramps, steps[steps < self.end], [self.end]))
        if self.pd_glitch is not None:
            grid = np.concatenate((grid, [self.pd_glitch - 5e-9, self.pd_glitch, self.pd_glitch + 5e-9]))
        return np.unique(np.round(grid, 15))

    def columns(self):
        t = self.times()
        phase = np.mod(t, PERIOD)
        spike = SPIKE * np.clip(1 - np.abs(phase - 10e-9) / 10e-9, 0, None)
        running = (t >= self.release) & (t <= self.entry)
        after = t > self.entry
        base = np.where(running, self.running,
                        np.where(after, self.after + self.after_slope * (t - self.entry - 35e-6),
                                 self.powerup + self.powerup_slope * (t - self.release + PERIOD + 5e-6)))
        columns = {"time": t, "idd": base + spike}
        for name, current in zip(OUTPUTS, self.outputs):
            columns[name] = np.where(running, current, np.where(after, self.off, 0.0))
        level = np.interp(t, [0, self.release, self.release + 2e-9, self.entry, self.entry + 2e-9, 1],
                          [VDD12, VDD12, 0, 0, VDD12, VDD12])
        if self.pd_glitch is not None:
            # half the supply toward the other level, at one sample
            toward = np.where(level > VDD12 / 2, -VDD12 / 2, VDD12 / 2)
            level = level + np.where(np.isclose(t, self.pd_glitch, rtol=0, atol=1e-12), toward, 0.0)
        columns["pd"] = level
        return columns

    def write(self, folder, log=None):
        write_wave(folder, self.columns())
        values = {"iideal": IIDEAL, "t_period": PERIOD, "t_release": self.release, "t_pd": self.entry,
                  "pd_high": VDD12}
        values.update(log or {})
        write_log(folder, values)


def test_known_answer(tmp_path, capsys):
    Bench(powerup=16e-9, after=21e-9, running=9.7e-6).write(tmp_path)
    figures = figures_of(pd, tmp_path, capsys)
    assert figures["idd_pd_powerup_na"] == pytest.approx(1e9 * (16e-9 + SPIKE_MEAN), rel=1e-6)
    assert figures["idd_pd_after_na"] == pytest.approx(1e9 * (21e-9 + SPIKE_MEAN), rel=1e-6)
    assert figures["idd_pd_na"] == figures["idd_pd_after_na"]
    # the step into power-down is a 2 ns ramp at the window's end
    assert figures["idd_run_ua"] == pytest.approx(1e6 * (9.7e-6 + SPIKE_MEAN), rel=1e-3)


def test_worse_entry_from_power_up(tmp_path, capsys):
    Bench(powerup=30e-9, after=12e-9).write(tmp_path)
    figures = figures_of(pd, tmp_path, capsys)
    assert figures["idd_pd_na"] == figures["idd_pd_powerup_na"]
    assert figures["idd_pd_na"] == pytest.approx(1e9 * (30e-9 + SPIKE_MEAN), rel=1e-6)


def test_falling_reading_stands_as_its_mean(tmp_path, capsys):
    # 1 uA at the reading's middle, falling by 20 nA a microsecond: the mean is the middle's value
    Bench(after=1e-6, after_slope=-20e-9 / 1e-6).write(tmp_path)
    figures = figures_of(pd, tmp_path, capsys)
    assert figures["idd_pd_after_na"] == pytest.approx(1e9 * (1e-6 + SPIKE_MEAN), rel=1e-6)


@pytest.mark.parametrize("bench, match", [
    (Bench(after=100e-9, after_slope=2e-9 / 1e-6), "reading after operation still rises"),
    (Bench(powerup=100e-9, powerup_slope=2e-9 / 1e-6), "reading entered from power-up still rises"),
])
def test_rising_reading_refused(tmp_path, capsys, bench, match):
    bench.write(tmp_path)
    assert_fails(pd, tmp_path, capsys, match)


def test_rise_within_tolerance(tmp_path, capsys):
    # 4% more in the second half than in the first
    Bench(after=100e-9, after_slope=0.8e-9 / 1e-6).write(tmp_path)
    assert figures_of(pd, tmp_path, capsys)["idd_pd_after_na"] == pytest.approx(100 + 1e9 * SPIKE_MEAN, rel=1e-6)


def test_run_too_short(tmp_path, capsys):
    Bench(entry=RELEASE + 39e-6, end=RELEASE + 79e-6).write(tmp_path)
    assert_fails(pd, tmp_path, capsys, "less than 40 us")


def test_record_too_short(tmp_path, capsys):
    Bench(end=ENTRY + 39e-6).write(tmp_path)
    assert_fails(pd, tmp_path, capsys, "leave the record")


@pytest.mark.parametrize("outputs", [
    (IIDEAL, IIDEAL, 0.85 * IIDEAL, IIDEAL),
    (IIDEAL, 1.15 * IIDEAL, IIDEAL, IIDEAL),
    (0.0, 0.0, 0.0, 0.0),
])
def test_macro_did_not_run(tmp_path, capsys, outputs):
    Bench(outputs=outputs).write(tmp_path)
    assert_fails(pd, tmp_path, capsys, "did not run")


def test_outputs_still_on_in_power_down(tmp_path, capsys):
    Bench(off=0.02 * IIDEAL).write(tmp_path)
    assert_fails(pd, tmp_path, capsys, "power-down did not act")


@pytest.mark.parametrize("glitch, match", [
    (45e-6, "over the reading entered from power-up"),
    (70e-6, "while the macro runs"),
    (125e-6, "after the macro has run"),
])
def test_pd_not_at_its_level(tmp_path, capsys, glitch, match):
    Bench(pd_glitch=glitch).write(tmp_path)
    assert_fails(pd, tmp_path, capsys, match)


def test_pd_never_released(tmp_path, capsys):
    bench = Bench()
    columns = bench.columns()
    columns["pd"] = np.full_like(columns["time"], VDD12)
    write_wave(tmp_path, columns)
    write_log(tmp_path, {"iideal": IIDEAL, "t_period": PERIOD, "t_release": RELEASE, "t_pd": ENTRY,
                         "pd_high": VDD12})
    assert_fails(pd, tmp_path, capsys, "while the macro runs")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS + WAVE_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    Bench().write(tmp_path)
    corrupt(tmp_path)
    assert_fails(pd, tmp_path, capsys)


def test_cli(tmp_path):
    Bench(powerup=16e-9, after=21e-9).write(tmp_path)
    result = run_module("pd", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"idd_pd_na", "idd_pd_powerup_na", "idd_pd_after_na", "idd_run_ua"}
    assert figures["idd_pd_na"] == pytest.approx(21 + 1e9 * SPIKE_MEAN, rel=1e-6)
