import re

import pytest

from measure import outz
from test_measure_common import LOG_CORRUPTIONS, assert_fails, figures_of, run_module, write_log

OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")


def write_levels(folder, low, high, middle=(1e-6, 1e-6, 1e-6, 1e-6), drift=None):
    """Readings at each level, each with the window before it; drift maps a name to its change."""
    values = {}
    for level, currents in (("lo", low), ("mid", middle), ("hi", high)):
        for name, current in zip(OUTPUTS, currents):
            values[f"{name}_{level}_before"] = current / (1 + (drift or {}).get(f"{name}_{level}", 0.0))
            values[f"{name}_{level}"] = current
    write_log(folder, values)


@pytest.mark.parametrize("low, high, worst", [
    ((0.995e-6, 1e-6, 0.999e-6, 1e-6), (1.001e-6, 1e-6, 1e-6, 1.003e-6), -0.5),
    ((1.001e-6, 1e-6, 0.999e-6, 1e-6), (1e-6, 1e-6, 1e-6, 0.995e-6), -0.5),
    ((1.004e-6, 1e-6, 0.999e-6, 1e-6), (1e-6, 1e-6, 1e-6, 0.997e-6), 0.4),
    ((0.999e-6, 1e-6, 1e-6, 1e-6), (1e-6, 0.998e-6, 1e-6, 1.004e-6), 0.4),
])
def test_iout_change(tmp_path, capsys, low, high, worst):
    write_levels(tmp_path, low, high)
    assert figures_of(outz, tmp_path, capsys)["iout_change_pct"] == pytest.approx(worst, abs=1e-6)


def test_against_middle(tmp_path, capsys):
    write_levels(tmp_path, (1e-6,) * 4, (1e-6,) * 4, middle=(1.002e-6, 1e-6, 1e-6, 1e-6))
    assert figures_of(outz, tmp_path, capsys)["iout_change_pct"] == pytest.approx(100 * (1 / 1.002 - 1), rel=1e-6)


@pytest.mark.parametrize("reading, drift", [
    ("isrc1_mid", 1e-3),
    ("isnk1_mid", -1e-3),
    ("isrc2_lo", 6e-4),
    ("isnk2_lo", -6e-4),
    ("isnk1_hi", 3e-3),
    ("isrc1_hi", -3e-3),
])
def test_still_settling(tmp_path, capsys, reading, drift):
    write_levels(tmp_path, (0.995e-6, 1e-6, 0.999e-6, 1e-6), (1.001e-6, 1e-6, 1e-6, 1.003e-6), drift={reading: drift})
    assert_fails(outz, tmp_path, capsys, re.escape(f"{reading} still moves: {100 * drift:+.3f}%"))


def test_settled_within_tolerance(tmp_path, capsys):
    write_levels(tmp_path, (0.995e-6, 1e-6, 0.999e-6, 1e-6), (1.001e-6, 1e-6, 1e-6, 1.003e-6),
                 drift={"isrc1_mid": 4e-4, "isnk2_hi": -4e-4})
    assert figures_of(outz, tmp_path, capsys)["iout_change_pct"] == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_levels(tmp_path, (0.995e-6, 1e-6, 0.999e-6, 1e-6), (1.001e-6, 1e-6, 1e-6, 1.003e-6))
    corrupt(tmp_path)
    assert_fails(outz, tmp_path, capsys)


def test_cli(tmp_path):
    write_levels(tmp_path, (0.995e-6, 1e-6, 0.999e-6, 1e-6), (1.001e-6, 1e-6, 1e-6, 1.003e-6))
    result = run_module("outz", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "iout_change_pct = -0.5\n"
    assert run_module("outz", tmp_path / "absent").returncode != 0
