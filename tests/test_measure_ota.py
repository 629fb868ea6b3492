import pytest

from measure import ota
from test_measure_common import LOG_CORRUPTIONS, assert_fails, figures_of, parse_figures, run_module, write_log

IIDEAL = 1e-6


def write_case(folder, vsc, vsc_fast=None, vref_dc=0.5, vref=0.5, iref_dc=IIDEAL, iref_fast_dc=IIDEAL):
    write_log(folder, {"vref": vref, "vref_dc": vref_dc, "vsc_dc": vsc, "iideal": IIDEAL, "iref_dc": iref_dc,
                       "vsc_fast_dc": vsc if vsc_fast is None else vsc_fast, "iref_fast_dc": iref_fast_dc})


@pytest.mark.parametrize("vsc, vref_dc, offset", [(0.5012, 0.4999, 1.3), (0.4986, 0.5001, -1.5), (0.5, 0.5, 0.0)])
def test_offset_known_answer(tmp_path, capsys, vsc, vref_dc, offset):
    write_case(tmp_path, vsc, vref_dc=vref_dc)
    figures = figures_of(ota, tmp_path, capsys)
    assert figures["offset_mv"] == pytest.approx(offset, abs=1e-6)
    assert figures["offset_fast_mv"] == pytest.approx(offset, abs=1e-6)
    assert figures["gear_step_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("vsc, vsc_fast, normal, fast", [(0.5004, 0.4981, 0.4, -1.9), (0.4981, 0.5004, -1.9, 0.4)])
def test_gears_read_apart(tmp_path, capsys, vsc, vsc_fast, normal, fast):
    write_case(tmp_path, vsc, vsc_fast)
    figures = figures_of(ota, tmp_path, capsys)
    assert figures["offset_mv"] == pytest.approx(normal, abs=1e-6)
    assert figures["offset_fast_mv"] == pytest.approx(fast, abs=1e-6)
    assert figures["gear_step_mv"] == pytest.approx(fast - normal, abs=1e-6)


@pytest.mark.parametrize("vref_dc", [0.0, 0.45, 0.52])
def test_reference_voltage_missing(tmp_path, capsys, vref_dc):
    write_case(tmp_path, vref_dc + 0.001, vref_dc=vref_dc)
    assert_fails(ota, tmp_path, capsys, "VREF")


@pytest.mark.parametrize("ratio", [1.05, 0.95, 0.5])
def test_loop_off_its_operating_point(tmp_path, capsys, ratio):
    write_case(tmp_path, 0.5003, iref_dc=ratio * IIDEAL)
    assert_fails(ota, tmp_path, capsys, "iref_dc")


@pytest.mark.parametrize("ratio", [1.05, 0.95])
def test_fast_gear_off_its_operating_point(tmp_path, capsys, ratio):
    write_case(tmp_path, 0.5003, iref_fast_dc=ratio * IIDEAL)
    assert_fails(ota, tmp_path, capsys, "iref_fast_dc")


@pytest.mark.parametrize("name", ["vsc_fast_dc", "iref_fast_dc"])
def test_fast_gear_missing(tmp_path, capsys, name):
    write_case(tmp_path, 0.5003)
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(name)))
    assert_fails(ota, tmp_path, capsys, f"no {name}")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_case(tmp_path, 0.5003)
    corrupt(tmp_path)
    assert_fails(ota, tmp_path, capsys)


def test_bench_written_by_ngspice(simulated):
    """The stored deck holds vsc 1.3 mV above VREF in the normal gear and 0.6 mV below it in the fast one."""
    result = run_module("ota", simulated("ota"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["offset_mv"] == pytest.approx(1.3, abs=1e-3)
    assert figures["offset_fast_mv"] == pytest.approx(-0.6, abs=1e-3)
    assert figures["gear_step_mv"] == pytest.approx(-1.9, abs=1e-3)
