import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from test_measure_common import (LOG_CORRUPTIONS, WAVE_CORRUPTIONS, assert_fails, figures_of, parse_figures,
                                 run_module, write_log, write_wave)

IIDEAL = 0.5e-6
PERIOD = 1e-6
CZ_UNITS, C2_UNITS = 3, 4
FREQUENCY = np.logspace(1, 8, 7 * 50 + 1)

# the two poles of C2 with Rz at 1 MHz and three units against four: 119.4 kHz and 89.07 kHz
RESISTOR_POLE = 0.75 / (2 * math.pi * PERIOD)
SWITCHED_POLE = math.log(1.75) / (2 * math.pi * PERIOD)


def integrator(crossing_hz, pole_hz, poles=1):
    """T(s) = wc/s / (1 + s/wp)**poles."""
    def gain(frequency):
        s = 2j * np.pi * frequency
        return 2 * np.pi * crossing_hz / s / (1 + s / (2 * np.pi * pole_hz)) ** poles
    return gain


def with_resistor_pole(gain):
    """The bench's view of a loop: the resistor's pole of C2 with Rz added to it."""
    return lambda frequency: gain(frequency) / (1 + 1j * frequency / RESISTOR_POLE)


def with_switched_pole(gain):
    """The loop as the switched Cz makes it: the same loop with the sampled pole."""
    return lambda frequency: gain(frequency) / (1 + 1j * frequency / SWITCHED_POLE)


def corrected(gain, poles=(RESISTOR_POLE, SWITCHED_POLE)):
    """What the post makes of a measured loop: the resistor's pole swapped for the switched one."""
    resistor, switched = poles
    return lambda frequency: gain(frequency) * (1 + 1j * frequency / resistor) / (1 + 1j * frequency / switched)


def analytic(gain, period=PERIOD):
    """Crossover in kHz and phase margin less a half-period delay, from |T| = 1 solved directly."""
    crossing = brentq(lambda f: abs(gain(f)) - 1, FREQUENCY[0], FREQUENCY[-1], xtol=1e-9)
    phase = math.degrees(np.angle(gain(crossing) * 1j)) - 90
    return crossing / 1e3, 180 + phase - 180 * crossing * period


def write_case(folder, gain, fast_gain=None, iref_dc=IIDEAL, iref_fast_dc=IIDEAL, period=PERIOD,
               cz_units=CZ_UNITS, c2_units=C2_UNITS, frequency=FREQUENCY):
    for file_name, this in (("wave.txt", gain), ("wave_fast.txt", fast_gain or gain)):
        values = this(frequency)
        write_wave(folder, {"frequency": frequency, "tre": values.real, "tim": values.imag}, file_name)
    write_log(folder, {"iideal": IIDEAL, "iref_dc": iref_dc, "iref_fast_dc": iref_fast_dc, "t_period": period,
                       "cz_units": cz_units, "c2_units": c2_units})


def test_switched_pole_replaces_the_resistor_pole(tmp_path, capsys):
    """A loop measured with the resistor's pole must read as the same loop with the sampled pole."""
    loop_itself = integrator(30e3, 160e3)
    write_case(tmp_path, with_resistor_pole(loop_itself))
    crossover_khz, margin = analytic(with_switched_pole(loop_itself))
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(crossover_khz, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)
    fc = 1e3 * figures["crossover_khz"]
    taken = math.degrees(math.atan(fc / SWITCHED_POLE) - math.atan(fc / RESISTOR_POLE))
    assert figures["sampled_cz_deg"] == pytest.approx(taken, abs=1e-3)
    assert 4.0 < figures["sampled_cz_deg"] < 5.0


def test_poles_at_one_megahertz():
    assert loop.sampled_pole(3, 4, 1e-6) == pytest.approx((119.366e3, 89.066e3), rel=1e-4)


def test_one_pole(tmp_path, capsys):
    crossing, pole = 10e3, 15e3
    write_case(tmp_path, with_resistor_pole(integrator(crossing, pole)))
    crossover_khz, margin = analytic(with_switched_pole(integrator(crossing, pole)))
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(crossover_khz, rel=1e-4)
    assert figures["sampling_delay_deg"] == pytest.approx(180 * 1e3 * crossover_khz * PERIOD, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)


@pytest.mark.parametrize("period, delay", [(1e-6, 1.8), (2e-6, 3.6), (0.5e-6, 0.9)])
def test_sampling_delay_taken_off(tmp_path, capsys, period, delay):
    """A 10 kHz crossover far below every pole: 90 degrees less 360*fc*T/2."""
    write_case(tmp_path, integrator(10e3, 1e9), period=period, cz_units=1e-6)
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(10, rel=1e-4)
    assert figures["sampling_delay_deg"] == pytest.approx(delay, rel=1e-4)
    assert figures["sampled_cz_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90 - delay, abs=1e-3)


def test_gears_read_apart(tmp_path, capsys):
    """Unequal gears in both orders, so that a swapped file or name shows."""
    slow, fast = integrator(10e3, 50e3), integrator(20e3, 50e3)
    for normal, other in ((slow, fast), (fast, slow)):
        write_case(tmp_path, normal, other)
        figures = figures_of(loop, tmp_path, capsys)
        for suffix, gain in (("", normal), ("_fast", other)):
            crossover_khz, margin = analytic(corrected(gain))
            assert figures[f"crossover{suffix}_khz"] == pytest.approx(crossover_khz, rel=1e-4)
            assert figures[f"phase_margin{suffix}_deg"] == pytest.approx(margin, abs=0.02)


@pytest.mark.parametrize("crossing, pole, poles", [(10e3, 100e3, 1), (1e6, 3e5, 1), (100e3, 20e3, 2), (20e3, 30e3, 2)])
def test_against_solved_crossover(tmp_path, capsys, crossing, pole, poles):
    gain = integrator(crossing, pole, poles)
    write_case(tmp_path, with_resistor_pole(gain))
    crossover_khz, margin = analytic(with_switched_pole(gain))
    figures = figures_of(loop, tmp_path, capsys)
    assert figures["crossover_khz"] == pytest.approx(crossover_khz, rel=3e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)


def test_phase_unwrapped_past_minus_180(tmp_path, capsys):
    write_case(tmp_path, integrator(100e3, 20e3, poles=2), cz_units=1e-6)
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


def test_inverted_fast_gear(tmp_path, capsys):
    gain = integrator(10e3, 15e3)
    write_case(tmp_path, gain, lambda frequency: -gain(frequency))
    assert_fails(loop, tmp_path, capsys, "wave_fast.txt: .*loop sign")


@pytest.mark.parametrize("ratio", [1.05, 0.95, 1.021, 0.979])
def test_reference_resistor_off(tmp_path, capsys, ratio):
    write_case(tmp_path, integrator(10e3, 15e3), iref_dc=ratio * IIDEAL)
    assert_fails(loop, tmp_path, capsys, "iref_dc")


@pytest.mark.parametrize("ratio", [1.05, 0.95])
def test_reference_resistor_off_in_the_fast_gear(tmp_path, capsys, ratio):
    write_case(tmp_path, integrator(10e3, 15e3), iref_fast_dc=ratio * IIDEAL)
    assert_fails(loop, tmp_path, capsys, "iref_fast_dc")


@pytest.mark.parametrize("ratio", [1.015, 0.985])
def test_reference_resistor_within(tmp_path, capsys, ratio):
    write_case(tmp_path, integrator(10e3, 1e9), iref_dc=ratio * IIDEAL, iref_fast_dc=ratio * IIDEAL, cz_units=1e-6)
    assert figures_of(loop, tmp_path, capsys)["crossover_khz"] == pytest.approx(10, rel=1e-4)


@pytest.mark.parametrize("name, value", [("cz_units", 0), ("c2_units", 0), ("c2_units", -4), ("t_period", 0)])
def test_counts_not_positive(tmp_path, capsys, name, value):
    write_case(tmp_path, integrator(10e3, 15e3), **{"cz_units": CZ_UNITS, "c2_units": C2_UNITS, "period": PERIOD,
                                                    {"t_period": "period"}.get(name, name): value})
    assert_fails(loop, tmp_path, capsys, name)


@pytest.mark.parametrize("name", ["cz_units", "c2_units", "t_period", "iref_fast_dc"])
def test_log_value_missing(tmp_path, capsys, name):
    write_case(tmp_path, integrator(10e3, 15e3))
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(name)))
    assert_fails(loop, tmp_path, capsys, f"no {name}")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS + WAVE_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_case(tmp_path, integrator(10e3, 15e3))
    corrupt(tmp_path)
    assert_fails(loop, tmp_path, capsys)


@pytest.mark.parametrize("corrupt", WAVE_CORRUPTIONS)
def test_bad_fast_wave(tmp_path, capsys, corrupt):
    """The shared corruptions act on wave.txt, so the fast file is swapped in for them."""
    write_case(tmp_path, integrator(10e3, 15e3))
    shutil.move(tmp_path / "wave.txt", tmp_path / "normal.txt")
    shutil.move(tmp_path / "wave_fast.txt", tmp_path / "wave.txt")
    corrupt(tmp_path)
    if (tmp_path / "wave.txt").exists():
        shutil.move(tmp_path / "wave.txt", tmp_path / "wave_fast.txt")
    shutil.move(tmp_path / "normal.txt", tmp_path / "wave.txt")
    assert_fails(loop, tmp_path, capsys, "wave_fast.txt")


def test_bench_written_by_ngspice(simulated):
    """The stored deck: gm into 1 nF with 1 Gohm leak, then a 1 kohm, 10.61 nF pole, and a 2 us period.

    gm is 62.83 uS in the normal gear and 94.25 uS in the fast one, and the deck prints Cz and C2 as
    3 and 4 units.
    """
    def gain(gm):
        def of(frequency):
            s = 2j * np.pi * frequency
            return gm * 1e9 / (1 + s * 1e9 * 1e-9) / (1 + s * 1e3 * 10.61e-9)
        return of

    result = run_module("loop", simulated("loop"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    poles = loop.sampled_pole(3, 4, 2e-6)
    for suffix, gm in (("", 62.83e-6), ("_fast", 94.25e-6)):
        crossover_khz, margin = analytic(corrected(gain(gm), poles), period=2e-6)
        assert figures[f"crossover{suffix}_khz"] == pytest.approx(crossover_khz, rel=1e-4)
        assert figures[f"phase_margin{suffix}_deg"] == pytest.approx(margin, abs=0.02)
