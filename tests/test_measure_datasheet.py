import pytest

from measure import datasheet
from measure.common import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "datasheet"
SHEET = f"# sheet\n\nbefore\n{datasheet.BEGIN}\nold rows\n{datasheet.END}\nafter\n"


def rendered_rows(tmp_path, *tables):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(SHEET)
    arguments = [str(sheet), "--run", "run X"] + [f"--table={table}" for table in tables]
    assert datasheet.main(arguments) == 0
    text = sheet.read_text()
    return text, [line for line in text.splitlines() if line.startswith("| ") and "---" not in line][1:]


def test_rows_in_order_with_sources(tmp_path):
    text, rows = rendered_rows(tmp_path, f"jointbias={CASES / 'table.md'}")
    assert "old rows" not in text and text.startswith("# sheet\n\nbefore\n") and text.endswith("after\n")
    assert "Figures from run X." in text
    assert [row.split(" | ")[5] for row in rows] == [
        "transistors, sc_core extracted", "no value", "model against the whole macro on transistors",
        "sequencer RTL, Icarus", "routed sequencer, OpenSTA in the flow", "transistors, sc_core extracted",
        "model, with parameters from block simulations on transistors"]
    assert [row.split(" | ")[6].rstrip(" |") for row in rows] == [
        "missed", "not measured", "met", "met", "met", "met (stretch or goal)", "met"]
    assert rows[0].split(" | ")[3:5] == ["-11.447 %", "ss_cold temp=125"]


def test_two_tables_keep_their_order(tmp_path):
    _, rows = rendered_rows(tmp_path, f"core={CASES / 'table.md'}", f"jointbias={CASES / 'table.md'}")
    assert [row.split(" | ")[0] for row in rows] == ["| core"] * 7 + ["| jointbias"] * 7


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        datasheet.read_table(tmp_path / "absent.md")


@pytest.mark.parametrize("garble, match", [
    (lambda text: text.replace("| Worst |", "| Best |"), "columns"),
    (lambda text: text.replace("|---|---|", "|===|---|", 1), "rule"),
    (lambda text: text.replace("| 0.31 | ns |", "| 0.31 |"), "cells"),
    (lambda text: text.replace("| mismatch", "mismatch"), "not a table row"),
    (lambda text: text.splitlines()[0] + "\n", "no rows"),
])
def test_garbled_table(tmp_path, garble, match):
    table = tmp_path / "table.md"
    table.write_text(garble((CASES / "table.md").read_text()))
    with pytest.raises(MeasureError, match=match):
        datasheet.read_table(table)


@pytest.mark.parametrize("sheet", [
    "no markers\n",
    f"{datasheet.END}\n{datasheet.BEGIN}\n",
    f"{datasheet.BEGIN}\n{datasheet.END}\n{datasheet.BEGIN}\n",
])
def test_markers(tmp_path, capsys, sheet):
    path = tmp_path / "sheet.md"
    path.write_text(sheet)
    assert datasheet.main([str(path), "--run", "r", f"--table=jointbias={CASES / 'table.md'}"]) == 1
    assert "marker" in capsys.readouterr().err
    assert path.read_text() == sheet


def test_table_argument_needs_a_name(tmp_path, capsys):
    path = tmp_path / "sheet.md"
    path.write_text(SHEET)
    assert datasheet.main([str(path), "--run", "r", f"--table={CASES / 'table.md'}"]) == 1
    assert "CONFIGURATION=PATH" in capsys.readouterr().err
