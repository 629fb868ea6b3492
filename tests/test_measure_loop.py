import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from test_measure_common import (LOG_CORRUPTIONS, WAVE_CORRUPTIONS, assert_fails, figures_of, parse_figures,
                                 run_module, write_log, write_wave)

IIDEAL = 0.5e-6
PERIOD = 1e-6
FREQUENCY = np.logspace(1, 8, 7 * 50 + 1)


def integrator(crossing_hz, pole_hz, poles=1):
    """T(s) = wc/s / (1 + s/wp)**poles."""
    def gain(frequency):
        s = 2j * np.pi * frequency
        return 2 * np.pi * crossing_hz / s / (1 + s / (2 * np.pi * pole_hz)) ** poles
    return gain


def integrator_phase(pole_hz, poles=1):
    return lambda frequency: -90 - poles * math.degrees(math.atan(frequency / pole_hz))


def analytic(gain, phase, period=PERIOD):
    """Crossover in kHz and phase margin in degrees less a half-period delay, from |T| = 1 solved directly."""
    crossing = brentq(lambda f: abs(gain(f)) - 1, FREQUENCY[0], FREQUENCY[-1], xtol=1e-9)
    return crossing / 1e3, 180 + phase(crossing) - 180 * crossing * period


def write_case(folder, gain, iref_dc=IIDEAL, frequency=FREQUENCY, period=PERIOD):
    values = gain(frequency)
    write_wave(folder, {"frequency": frequency, "tre": values.real, "tim": values.imag})
    write_log(folder, {"iideal": IIDEAL, "iref_dc": iref_dc, "t_period": period})


def test_one_pole(tmp_path, capsys):
    crossing, pole = 10e3, 15e3
    write_case(tmp_path, integrator(crossing, pole))
    wx2 = pole ** 2 * (math.sqrt(1 + 4 * crossing ** 2 / pole ** 2) - 1) / 2
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(math.sqrt(wx2) / 1e3, rel=1e-4)
    delay = 180 * math.sqrt(wx2) * PERIOD
    assert figures["sampling_delay_deg"] == pytest.approx(delay, rel=1e-4)
    margin = 90 - math.degrees(math.atan(math.sqrt(wx2) / pole)) - delay
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("period, delay", [(1e-6, 1.8), (2e-6, 3.6), (0.5e-6, 0.9)])
def test_sampling_delay_taken_off(tmp_path, capsys, period, delay):
    """A 10 kHz crossover far below its pole: 90 degrees less 360*fc*T/2."""
    write_case(tmp_path, integrator(10e3, 1e9), period=period)
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(10, rel=1e-4)
    assert figures["sampling_delay_deg"] == pytest.approx(delay, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(90 - delay, abs=1e-3)


@pytest.mark.parametrize("period", [0.0, -1e-6])
def test_period_not_positive(tmp_path, capsys, period):
    write_case(tmp_path, integrator(10e3, 15e3), period=period)
    assert_fails(loop, tmp_path, capsys, "t_period")


def test_period_missing(tmp_path, capsys):
    write_case(tmp_path, integrator(10e3, 15e3))
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("t_period")))
    assert_fails(loop, tmp_path, capsys, "no t_period")


@pytest.mark.parametrize("crossing, pole, poles", [(10e3, 100e3, 1), (1e6, 3e5, 1), (100e3, 20e3, 2), (20e3, 30e3, 2)])
def test_against_solved_crossover(tmp_path, capsys, crossing, pole, poles):
    gain = integrator(crossing, pole, poles)
    write_case(tmp_path, gain)
    crossover_khz, margin = analytic(gain, integrator_phase(pole, poles))
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(crossover_khz, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)


def test_phase_unwrapped_past_minus_180(tmp_path, capsys):
    write_case(tmp_path, integrator(100e3, 20e3, poles=2))
    figures = figures_of(loop, tmp_path, capsys)
    assert -30 < figures["phase_margin_deg"] + figures["sampling_delay_deg"] < -20


def test_never_crosses(tmp_path, capsys):
    write_case(tmp_path, integrator(1e9, 1e10))
    assert_fails(loop, tmp_path, capsys, "never falls to 1")


def test_crosses_three_times(tmp_path, capsys):
    def gain(frequency):
        s = 2j * np.pi * frequency
        wr = 2 * np.pi * 50e3
        return integrator(10e3, 1e7)(frequency) * wr ** 2 / (s ** 2 + s * wr / 10 + wr ** 2)
    write_case(tmp_path, gain)
    assert_fails(loop, tmp_path, capsys, "crosses 1 3 times")


def test_low_gain_at_low_frequency(tmp_path, capsys):
    write_case(tmp_path, integrator(1.0, 1e3))
    assert_fails(loop, tmp_path, capsys, "lowest frequency")


def test_zero_gain(tmp_path, capsys):
    gain = integrator(10e3, 15e3)
    write_case(tmp_path, lambda frequency: np.where(frequency > 1e7, 0, gain(frequency)))
    assert_fails(loop, tmp_path, capsys, "T is zero")


def test_inverted_loop(tmp_path, capsys):
    gain = integrator(10e3, 15e3)
    write_case(tmp_path, lambda frequency: -gain(frequency))
    assert_fails(loop, tmp_path, capsys, "loop sign")


@pytest.mark.parametrize("ratio", [1.05, 0.95, 1.021, 0.979])
def test_reference_resistor_off(tmp_path, capsys, ratio):
    write_case(tmp_path, integrator(10e3, 15e3), iref_dc=ratio * IIDEAL)
    assert_fails(loop, tmp_path, capsys, "iref_dc")


@pytest.mark.parametrize("ratio", [1.015, 0.985])
def test_reference_resistor_within(tmp_path, capsys, ratio):
    write_case(tmp_path, integrator(10e3, 15e3), iref_dc=ratio * IIDEAL)
    assert figures_of(loop, tmp_path, capsys)["crossover_khz"] == pytest.approx(8.660, rel=1e-3)


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS + WAVE_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_case(tmp_path, integrator(10e3, 15e3))
    corrupt(tmp_path)
    assert_fails(loop, tmp_path, capsys)


def test_bench_written_by_ngspice(simulated):
    """The stored deck: gm = 62.83 uS into 1 nF with 1 Gohm leak, then a 1 kohm, 10.61 nF pole, and a 2 us period."""
    def gain(frequency):
        s = 2j * np.pi * frequency
        return 62.83e-6 * 1e9 / (1 + s * 1e9 * 1e-9) / (1 + s * 1e3 * 10.61e-9)
    def phase(frequency):
        return -math.degrees(math.atan(2 * math.pi * frequency) + math.atan(2 * math.pi * frequency * 10.61e-6))
    crossover_khz, margin = analytic(gain, phase, period=2e-6)
    result = run_module("loop", simulated("loop"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["crossover_khz"] == pytest.approx(crossover_khz, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)
