import shutil
from pathlib import Path

import pytest

from measure import wiring
from test_measure_common import parse_figures, run_module

CASE = Path(__file__).resolve().parent / "cases" / "measure" / "wiring" / "cells.spice"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    shutil.copy(CASE, path)
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(path, capsys):
    status = wiring.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(path, capsys):
    status, out, err = run(path, capsys)
    assert status == 0, err
    assert err == ""
    return parse_figures(out)


def fails(path, capsys, match):
    status, out, err = run(path, capsys)
    assert status != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1, err
    assert match in err, err


def test_known_answer(netlist, capsys):
    """8 fF to VSS in two capacitors of either order, 0.06 fF to vsc, two units of 1.2 fF."""
    result = figures(netlist, capsys)
    assert result["vx_ground_ff"] == pytest.approx(8.0, rel=1e-9)
    assert result["vx_vsc_ff"] == pytest.approx(0.06, rel=1e-9)
    assert result["unit_ground_ff"] == pytest.approx(1.2, rel=1e-9)
    assert result["vx_beyond_units_ff"] == pytest.approx(5.6, rel=1e-9)


def test_continuation_line(netlist, capsys):
    edit(netlist, "Cw0 VSS xarray_vx 6.5e-15", "Cw0 VSS xarray_vx\n+ 6.5e-15")
    assert figures(netlist, capsys)["vx_ground_ff"] == pytest.approx(8.0, rel=1e-9)


def test_other_nets_do_not_count(netlist, capsys):
    edit(netlist, "Cw2 phi1 xarray_vx 2e-17", "Cw2 phi1 xarray_vx 4e-15")
    result = figures(netlist, capsys)
    assert result["vx_ground_ff"] == pytest.approx(8.0, rel=1e-9)
    assert result["vx_vsc_ff"] == pytest.approx(0.06, rel=1e-9)


@pytest.mark.parametrize("old, new, match", [
    ("xarray_vx", "xarray_vy", "no net xarray_vx"),
    ("Cw3 vsc xarray_vx 5.0e-17\nCw4 xarray_vx vsc 1.0e-17\n", "", "to vsc"),
    ("Cw0 VSS xarray_vx 6.5e-15\nCw1 xarray_vx VSS 1.5f\n", "", "to ground"),
    ("X0 xarray_vx VSS cap_cmim l=12.8u w=12.8u\nX1 xarray_vx VSS cap_cmim l=12.8u w=12.8u\n", "",
     "top plate of no cap_cmim"),
    (".subckt cap_unit top VSS", ".subckt cap_lone top VSS", "no subcircuit cap_unit"),
    (".subckt sc_core", ".subckt sc_corf", "no subcircuit sc_core"),
])
def test_missing(netlist, capsys, old, new, match):
    edit(netlist, old, new)
    fails(netlist, capsys, match)


def test_unit_with_no_ground(netlist, capsys):
    edit(netlist, "Cw0 VSS top 1.0e-16\nCw1 top untied_substrate 1.1e-15\n", "")
    fails(netlist, capsys, "from top to ground")


@pytest.mark.parametrize("old, new, match", [
    ("Cw1 xarray_vx VSS 1.5f", "Cw1 xarray_vx VSS", "two nets and a value"),
    ("Cw1 xarray_vx VSS 1.5f", "Cw1 xarray_vx VSS 1.5f m=2", "two nets and a value"),
    ("Cw1 xarray_vx VSS 1.5f", "Cw1 xarray_vx VSS 1.5.3e-15", "not a capacitance"),
    ("Cw1 xarray_vx VSS 1.5f", "Cw1 xarray_vx VSS -1.5f", "not positive"),
    ("Cw1 xarray_vx VSS 1.5f", "Cw1 xarray_vx VSS nan", "not a capacitance"),
    (".ends cap_unit", "", "no .ends"),
    ("* hand-written", "+ hand-written", "continuation"),
])
def test_garbled(netlist, capsys, old, new, match):
    edit(netlist, old, new)
    fails(netlist, capsys, match)


def test_missing_file(tmp_path, capsys):
    fails(tmp_path / "cells.spice", capsys, "is missing")


def test_command_line(netlist):
    result = run_module("wiring", environment={"SIGNOFF_NETLIST": str(netlist)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["vx_ground_ff"] == pytest.approx(8.0, rel=1e-9)


def test_command_line_without_netlist():
    result = run_module("wiring")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
