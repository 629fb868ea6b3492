"""Extracted capacitance of the switched node of sc_core, beside that of a lone cap_cmim unit."""

import math
import os
import re
import sys
from pathlib import Path

from measure.common import MeasureError

CORE = "sc_core"
UNIT = "cap_unit"
SWITCHED = "xarray_vx"
HOLD = "vsc"
UNIT_TOP = "top"

# The substrate of sc_core is tied to VSS. A cell with no tie, such as the lone unit, gets a
# substrate node of its own, which signoff ties to 0.
GROUND = ("0", "VSS", "untied_substrate")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?f?$", re.IGNORECASE)


def capacitance(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"{where}: '{text}' is not a capacitance")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: capacitance {text} is not positive")
    return value


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_subcircuits(path):
    """Capacitors (net, net, farad) and cap_cmim plates (top, bottom) of each subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    cells = {}
    cell = None
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(words) < 2:
                raise MeasureError(f"{where}: unexpected .subckt")
            cell = cells.setdefault(words[1], {"capacitors": [], "units": []})
        elif keyword == ".ends":
            if cell is None:
                raise MeasureError(f"{where}: .ends outside a subcircuit")
            cell = None
        elif cell is None:
            continue
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise MeasureError(f"{where}: a capacitor needs two nets and a value: '{line.strip()}'")
            cell["capacitors"].append((words[1], words[2], capacitance(words[3], where)))
        elif keyword.startswith("x") and len(words) >= 4 and words[3] == "cap_cmim":
            cell["units"].append((words[1], words[2]))
    if cell is not None:
        raise MeasureError(f"{path.name}: the last subcircuit has no .ends")
    return cells


def subcircuit(cells, name):
    if name not in cells:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return cells[name]


def coupling(cell, net, others, what):
    """Sum of the capacitors from net to any of others, which must hold at least one."""
    found = [value for a, b, value in cell["capacitors"]
             if (a == net and b in others) or (b == net and a in others)]
    if not found:
        raise MeasureError(f"no capacitor from {net} to {what}")
    return math.fsum(found)


def measure(path):
    cells = read_subcircuits(path)
    core = subcircuit(cells, CORE)
    unit = subcircuit(cells, UNIT)

    if not any(SWITCHED in (a, b) for a, b, _ in core["capacitors"]):
        raise MeasureError(f"{CORE} has no net {SWITCHED}")
    units = sum(1 for top, _ in core["units"] if top == SWITCHED)
    if units == 0:
        raise MeasureError(f"{SWITCHED} is the top plate of no cap_cmim")
    if [top for top, _ in unit["units"]] != [UNIT_TOP]:
        raise MeasureError(f"{UNIT} must hold one cap_cmim with its top plate on {UNIT_TOP}")

    ground = coupling(core, SWITCHED, GROUND, "ground")
    hold = coupling(core, SWITCHED, (HOLD,), HOLD)
    unit_ground = coupling(unit, UNIT_TOP, GROUND, "ground")
    return {
        "vx_ground_ff": 1e15 * ground,
        "vx_vsc_ff": 1e15 * hold,
        "unit_ground_ff": 1e15 * unit_ground,
        "vx_beyond_units_ff": 1e15 * (ground - units * unit_ground),
    }


def main(argv=None):
    """Print the figures as 'name = number', or one line on stderr and exit status 1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise MeasureError("usage: python3 -m measure.wiring [NETLIST]")
        path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise MeasureError("SIGNOFF_NETLIST is not set and no netlist was given")
        figures = measure(path)
    except MeasureError as error:
        print(f"measure.wiring: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
