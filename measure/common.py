"""Readers for what a bench wrote, and the figure helpers every post shares."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")
MIN_ROWS = 10

# a reading counts once the window before it agrees within this fraction
SETTLE_TOLERANCE = 5e-4

# ngspice prints six or seven digits, and .meas, print and echo round differently, so
# a value printed twice may differ in its last digit without being a different value.
REPEAT_TOLERANCE = 1e-5

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
VALUE = re.compile(r"^\s*(\S+)(?:\s+[A-Za-z]+=\s*\S+)*\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
WORD = re.compile(r"[a-z_]\w*")


class MeasureError(Exception):
    pass


# run.log

def read_log(folder, names, optional=()):
    """Values printed as 'name = number' in run.log, by name. An optional name may be absent."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    wanted = {name.lower(): name for name in (*names, *optional)}
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"run.log line {number}"
        lowered = line.lower()

        # ngspice keeps the old value when a .meas fails, so its report voids the run
        if ERROR_LINE.match(line):
            raise MeasureError(f"{where}: {line.strip()}")
        if "failed" in lowered and wanted.keys() & set(WORD.findall(lowered)):
            raise MeasureError(f"{where}: {line.strip()}")

        match = ASSIGNMENT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        value = parse_value(match.group(2), f"{where}: {name}")
        if name in values and not math.isclose(value, values[name], rel_tol=REPEAT_TOLERANCE):
            raise MeasureError(f"{where}: {name} = {value:g} differs from the earlier {values[name]:g}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"run.log has no {', '.join(missing)}")
    return values


def parse_value(text, what):
    """The number after '=', allowing the 'at=', 'from=' or 'targ=' fields of .meas."""
    match = VALUE.match(text)
    try:
        value = float(match.group(1) if match else "")
    except ValueError:
        raise MeasureError(f"{what} is not a number: '{text.strip()}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {match.group(1)}")
    return value


# wrdata files

def read_wave(folder, names, min_rows=MIN_ROWS, file_name="wave.txt"):
    """Columns of a wrdata file by name. The first name is the scale (time or frequency)."""
    path = Path(folder) / file_name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{file_name} is empty")

    header = lines[0].lower().split()
    for index, name in enumerate(header):
        # ngspice writes a complex vector as two columns under one name
        if name in header[:index]:
            raise MeasureError(
                f"{file_name} has {name} twice in its header (a complex vector), not its real and imaginary parts")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{file_name} has no {', '.join(missing)} (its header is '{lines[0].strip()}')")
    if header[0] != names[0]:
        raise MeasureError(f"{file_name} starts with {header[0]}, not {names[0]}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{file_name} line {number} has {len(fields)} values for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{file_name} line {number} is not numbers: '{line.strip()}'") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{file_name} has {len(rows)} rows, fewer than {min_rows}")

    data = np.array(rows)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{file_name} line {bad[0] + 2} holds a value that is not finite")
    # a repeated time is allowed, because ngspice prints nine digits and finer steps repeat one
    steps = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if steps.size:
        raise MeasureError(f"{file_name}: {names[0]} goes back at line {steps[0] + 3}")

    return {name: data[:, header.index(name)] for name in names}


# figures

def worst_signed(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors, key=abs)


def deviation_pct(value, reference, what):
    """100*(value/reference - 1) against a positive reference."""
    return 100 * (value / positive(reference, what) - 1)


def positive(value, what):
    if not value > 0:
        raise MeasureError(f"{what} is {value:g}, not positive")
    return value


def check_settled(reading, before, what):
    """A reading stands only if the window just before it gives the same value."""
    change = reading / positive(before, f"the window before {what}") - 1
    if not abs(change) <= SETTLE_TOLERANCE:
        raise MeasureError(
            f"{what} still moves: {100 * change:+.3f}% against the window before, beyond {100 * SETTLE_TOLERANCE:g}%")


# waveforms

def running_integral(time, values):
    """Integral from the start of the record, at every sample (trapezoids)."""
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))


def integral_at(time, values, integral, at):
    """Integral of the piecewise-linear record from its start to each time in at."""
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    offset = at - time[index]
    rise, step = values[index + 1] - values[index], time[index + 1] - time[index]
    slope = np.divide(rise, step, out=np.zeros_like(rise), where=step > 0)
    return integral[index] + offset * (values[index] + slope * offset / 2)


def window_average(time, values, ends, width):
    """Mean of the record over [end - width, end] for each end.

    We integrate the piecewise-linear record exactly instead of resampling it first,
    so a clock-edge spike narrower than any grid is still weighted by its own width.
    """
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    slack = 1e-9 * width
    if ends.min() - width < time[0] - slack or ends.max() > time[-1] + slack:
        raise MeasureError(
            f"a {width * 1e6:g} us average at {ends.min() * 1e6:g} to {ends.max() * 1e6:g} us"
            f" leaves the record ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")
    integral = running_integral(time, values)
    return (integral_at(time, values, integral, ends) - integral_at(time, values, integral, ends - width)) / width


def uniform_grid(start, end, step):
    count = int(math.floor((end - start) / step + 1e-9)) + 1
    return np.minimum(start + step * np.arange(count), end)


# command line

def run_folder(argv):
    if len(argv) > 1:
        raise MeasureError("usage: python3 -m measure.NAME [RUN_FOLDER]")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    if not Path(folder).is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def main(measure, program, argv=None):
    """Print the figures as 'name = number', or one line on stderr and exit status 1."""
    argv = sys.argv[1:] if argv is None else argv
    return report(lambda: measure(run_folder(argv)), program)


def report(figures_of, program):
    """Print what figures_of() returns as 'name = number', or one line on stderr and exit status 1."""
    try:
        figures = figures_of()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0
