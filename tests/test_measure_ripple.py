import numpy as np
import pytest

from measure import ripple
from test_measure_common import (LOG_CORRUPTIONS, WAVE_CORRUPTIONS, assert_fails, figures_of, parse_figures,
                                 printable, run_module, write_log, write_wave)

OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")
TONE = 200e3
START, END = 10e-6, 30e-6
SPIKE_AT, SPIKE_WIDTH = 20e-6, 1e-9


def time_axis(seed=3):
    """Uneven steps that still hold every tone peak and the clock spike's corners."""
    rng = np.random.default_rng(seed)
    period = 1 / TONE
    peaks = period / 4 + np.arange(20) * period / 2
    spike = SPIKE_AT + np.array([-SPIKE_WIDTH, 0.0, SPIKE_WIDTH])
    late = 40e-6 + np.array([-1e-9, 0.0, 1e-9])
    return printable(np.concatenate(([0.0, 50e-6], rng.uniform(0, 50e-6, 5000), peaks, spike, late)))


def output(time, mean, amplitude, spike=0.0):
    """Mean plus a tone, a clock spike at 20 us, and disturbances outside the window."""
    values = mean + amplitude * np.sin(2 * np.pi * TONE * time)
    values += spike * np.clip(1 - np.abs(time - SPIKE_AT) / SPIKE_WIDTH, 0, None)
    values = np.where(time < 8e-6, mean * time / 8e-6, values)
    values += 0.5 * mean * np.clip(1 - np.abs(time - 40e-6) / 1e-9, 0, None)
    return values


def supply(time, pp=50e-3, frequency=TONE):
    """3.3 V with a tone from t = 0."""
    return 3.3 + pp / 2 * np.sin(2 * np.pi * frequency * time)


def write_case(folder, shapes, start=START, end=END, vdd=supply):
    time = time_axis()
    columns = {name: output(time, *shape) for name, shape in zip(OUTPUTS, shapes)}
    write_wave(folder, {"time": time, **columns, "vdd": vdd(time)})
    write_log(folder, {"t_from": start, "t_to": end})


def expected_pct(mean, amplitude, spike=0.0):
    low = mean - amplitude
    high = max(mean + amplitude, mean + spike)
    window_mean = mean + spike * SPIKE_WIDTH / (END - START)
    return 100 * (high - low) / window_mean


PLAIN = [(1e-6, 4e-9), (1e-6, 2e-9), (1e-6, 1e-9), (1e-6, 3e-9)]


@pytest.mark.parametrize("shapes, worst", [
    (PLAIN, 0),
    ([(1e-6, 2e-9), (1e-6, 1e-9), (1e-6, 1e-9), (0.5e-6, 3e-9)], 3),
    ([(1e-6, 4e-9), (1e-6, 2e-9), (1e-6, 1e-9, 15e-9), (1e-6, 3e-9)], 2),
    ([(1e-6, 1e-9, 12e-9), (1e-6, 2e-9), (1e-6, 1e-9), (1e-6, 3e-9)], 0),
])
def test_ripple(tmp_path, capsys, shapes, worst):
    write_case(tmp_path, shapes)
    expected = expected_pct(*shapes[worst])
    assert max(expected_pct(*shape) for shape in shapes) == expected
    assert figures_of(ripple, tmp_path, capsys)["ripple_pp_pct"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("vdd, match", [
    (lambda time: np.full_like(time, 3.3), "0 mV peak to peak"),
    (lambda time: supply(time, pp=25e-3), "25 mV peak to peak"),
    (lambda time: supply(time, pp=100e-3), "100 mV peak to peak"),
    (lambda time: supply(time, frequency=100e3), "at 100 kHz"),
    (lambda time: supply(time, frequency=400e3), "at 400 kHz"),
    (lambda time: supply(time, frequency=190e3), "repeats at 190 kHz"),
    (lambda time: supply(time, frequency=204e3), "repeats at 204 kHz"),
    (lambda time: 3.3 + 0.025 * np.sign(np.sin(2 * np.pi * TONE * time)), "tone on vdd is 6[0-9.]* mV"),
])
def test_supply_must_carry_the_tone(tmp_path, capsys, vdd, match):
    write_case(tmp_path, PLAIN, vdd=vdd)
    assert_fails(ripple, tmp_path, capsys, match)


def test_supply_tone_in_tolerance(tmp_path, capsys):
    write_case(tmp_path, PLAIN, vdd=lambda time: supply(time, pp=46e-3))
    assert figures_of(ripple, tmp_path, capsys)["ripple_pp_pct"] == pytest.approx(expected_pct(*PLAIN[0]), rel=1e-5)


def test_window_of_broken_periods(tmp_path, capsys):
    write_case(tmp_path, PLAIN, end=END - 1e-6)
    assert_fails(ripple, tmp_path, capsys, "whole number")


@pytest.mark.parametrize("worst", [0, 3])
def test_output_still_settling(tmp_path, capsys, worst):
    """A drift of 0.2% across the window puts 0.1% between its halves."""
    time = time_axis()
    columns = {name: output(time, *shape) for name, shape in zip(OUTPUTS, PLAIN)}
    name = OUTPUTS[worst]
    columns[name] = columns[name] * (1 + 2e-3 * (time - START) / (END - START))
    write_wave(tmp_path, {"time": time, **columns, "vdd": supply(time)})
    write_log(tmp_path, {"t_from": START, "t_to": END})
    assert_fails(ripple, tmp_path, capsys, f"{name} .* still moves")


def test_window_ends_swapped(tmp_path, capsys):
    write_case(tmp_path, PLAIN, start=END, end=START)
    assert_fails(ripple, tmp_path, capsys, "not after")


def test_window_beyond_record(tmp_path, capsys):
    write_case(tmp_path, PLAIN, start=END, end=60e-6)
    assert_fails(ripple, tmp_path, capsys, "leaves the record")


def test_too_few_samples_in_window(tmp_path, capsys):
    write_case(tmp_path, PLAIN, start=15e-6, end=15.001e-6)
    assert_fails(ripple, tmp_path, capsys, "samples")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS + WAVE_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_case(tmp_path, PLAIN)
    corrupt(tmp_path)
    assert_fails(ripple, tmp_path, capsys)


def test_cli(tmp_path):
    write_case(tmp_path, PLAIN)
    result = run_module("ripple", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"ripple_pp_pct": pytest.approx(0.8, rel=1e-5)}
