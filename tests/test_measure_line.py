import re

import pytest

from measure import line
from test_measure_common import LOG_CORRUPTIONS, assert_fails, figures_of, parse_figures, run_module, write_log

OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")


def write_supplies(folder, low, high, vdd_lo=3.0, vdd_hi=3.6, drift=None):
    """Readings at both supplies, each with the window before it; drift maps a name to its change."""
    values = {"vdd_lo": vdd_lo, "vdd_hi": vdd_hi}
    for end, currents in (("lo", low), ("hi", high)):
        for name, current in zip(OUTPUTS, currents):
            values[f"{name}_{end}_before"] = current / (1 + (drift or {}).get(f"{name}_{end}", 0.0))
            values[f"{name}_{end}"] = current
    write_log(folder, values)


LOW = (1e-6, 1e-6, 1e-6, 1e-6)


@pytest.mark.parametrize("high, worst", [
    ((1.003e-6, 0.999e-6, 1.001e-6, 0.998e-6), 100 * 0.003 / 1.0015 / 0.6),
    ((0.998e-6, 0.999e-6, 1.001e-6, 1.003e-6), 100 * 0.003 / 1.0015 / 0.6),
    ((0.996e-6, 0.999e-6, 1.001e-6, 1.002e-6), -100 * 0.004 / 0.998 / 0.6),
    ((1.002e-6, 0.999e-6, 1.001e-6, 0.996e-6), -100 * 0.004 / 0.998 / 0.6),
])
def test_line_regulation(tmp_path, capsys, high, worst):
    write_supplies(tmp_path, LOW, high)
    assert figures_of(line, tmp_path, capsys)["line_reg_pct_per_v"] == pytest.approx(worst, rel=1e-6)


def test_per_volt(tmp_path, capsys):
    write_supplies(tmp_path, LOW, (1.003e-6, 1e-6, 1e-6, 1e-6), vdd_lo=3.0, vdd_hi=3.3)
    expected = 100 * 0.003 / 1.0015 / 0.3
    assert figures_of(line, tmp_path, capsys)["line_reg_pct_per_v"] == pytest.approx(expected, rel=1e-6)


def test_supplies_swapped(tmp_path, capsys):
    write_supplies(tmp_path, LOW, (1.003e-6, 1e-6, 1e-6, 1e-6), vdd_lo=3.6, vdd_hi=3.0)
    assert_fails(line, tmp_path, capsys, "vdd_hi")


@pytest.mark.parametrize("reading, drift", [
    ("isrc1_lo", 1e-3),
    ("isrc1_lo", -1e-3),
    ("isnk2_hi", 6e-4),
    ("isnk2_hi", -6e-4),
    ("isrc2_hi", 2e-2),
])
def test_still_settling(tmp_path, capsys, reading, drift):
    write_supplies(tmp_path, LOW, (1.003e-6, 0.999e-6, 1.001e-6, 0.998e-6), drift={reading: drift})
    assert_fails(line, tmp_path, capsys, re.escape(f"{reading} still moves: {100 * drift:+.3f}%"))


def test_settled_within_tolerance(tmp_path, capsys):
    high = (1.003e-6, 0.999e-6, 1.001e-6, 0.998e-6)
    write_supplies(tmp_path, LOW, high, drift={"isrc1_lo": 4e-4, "isnk1_hi": -4e-4})
    expected = 100 * 0.003 / 1.0015 / 0.6
    assert figures_of(line, tmp_path, capsys)["line_reg_pct_per_v"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_supplies(tmp_path, LOW, (1.003e-6, 0.999e-6, 1.001e-6, 0.998e-6))
    corrupt(tmp_path)
    assert_fails(line, tmp_path, capsys)


def test_cli(tmp_path):
    write_supplies(tmp_path, LOW, (1.003e-6, 0.999e-6, 1.001e-6, 0.998e-6))
    result = run_module("line", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"line_reg_pct_per_v": pytest.approx(0.4992511, rel=1e-6)}
