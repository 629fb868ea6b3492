import pytest

from measure import ota
from test_measure_common import LOG_CORRUPTIONS, assert_fails, figures_of, parse_figures, run_module, write_log

IIDEAL = 1e-6


def write_case(folder, vsc, vref_dc=0.5, vref=0.5, iref_dc=IIDEAL):
    write_log(folder, {"vref": vref, "vref_dc": vref_dc, "vsc_dc": vsc, "iideal": IIDEAL, "iref_dc": iref_dc})


@pytest.mark.parametrize("vsc, vref_dc, offset", [(0.5012, 0.4999, 1.3), (0.4986, 0.5001, -1.5), (0.5, 0.5, 0.0)])
def test_offset_known_answer(tmp_path, capsys, vsc, vref_dc, offset):
    write_case(tmp_path, vsc, vref_dc)
    assert figures_of(ota, tmp_path, capsys)["offset_mv"] == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("vref_dc", [0.0, 0.45, 0.52])
def test_reference_voltage_missing(tmp_path, capsys, vref_dc):
    write_case(tmp_path, vref_dc + 0.001, vref_dc)
    assert_fails(ota, tmp_path, capsys, "VREF")


@pytest.mark.parametrize("ratio", [1.05, 0.95, 0.5])
def test_loop_off_its_operating_point(tmp_path, capsys, ratio):
    write_case(tmp_path, 0.5003, iref_dc=ratio * IIDEAL)
    assert_fails(ota, tmp_path, capsys, "iref_dc")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_case(tmp_path, 0.5003)
    corrupt(tmp_path)
    assert_fails(ota, tmp_path, capsys)


def test_bench_written_by_ngspice(simulated):
    """The stored deck holds vsc 1.3 mV above VREF and the reference current 1% high."""
    result = run_module("ota", simulated("ota"))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["offset_mv"] == pytest.approx(1.3, abs=1e-3)
