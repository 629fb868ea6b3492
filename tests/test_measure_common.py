"""Readers and helpers shared by the post scripts, and the writers the other tests use."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import common
from measure.common import MeasureError, read_log, read_wave, worst_signed

ROOT = Path(__file__).resolve().parents[1]

LOG_NOISE = [
    "",
    "Note: No compatibility mode selected!",
    "",
    "Circuit: jointbias bench",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "No. of Data Rows : 4811",
    "vdd_supply#branch                      -1.2e-05",
]


# writers in ngspice's own formats

def printable(time):
    """Times as wrdata prints them, without the repeats that rounding makes."""
    return np.unique([float(f"{value:.8e}") for value in time])


def write_log(folder, values):
    lines = LOG_NOISE + [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    lines.append("Note: Simulation executed from .control section ")
    (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")


def write_wave(folder, columns, file_name="wave.txt"):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in data]
    (Path(folder) / file_name).write_text("\n".join(lines) + "\n")


# running a post

def run_post(module, folder, capsys):
    status = common.main(module.measure, module.__name__, [str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def figures_of(module, folder, capsys):
    status, out, err = run_post(module, folder, capsys)
    assert status == 0, err
    assert err == ""
    return parse_figures(out)


def assert_fails(module, folder, capsys, match=None):
    status, out, err = run_post(module, folder, capsys)
    assert status != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1, err
    if match:
        assert re.search(match, err), err
    return err


def run_module(name, folder=None, environment=None):
    command = [sys.executable, "-m", f"measure.{name}"] + ([str(folder)] if folder else [])
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


# corruptions of a good run folder

def last_assignment(folder):
    lines = (Path(folder) / "run.log").read_text().splitlines()
    index = max(k for k, line in enumerate(lines) if re.match(r"^\w+\s*=", line))
    return lines, index


def edit_last_assignment(folder, replace):
    lines, index = last_assignment(folder)
    name, value = (part.strip() for part in lines[index].split("=", 1))
    lines[index:index + 1] = replace(name, value)
    (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")


def remove_log(folder):
    (Path(folder) / "run.log").unlink()


def drop_name(folder):
    edit_last_assignment(folder, lambda name, value: [])


def unparsed_number(folder):
    edit_last_assignment(folder, lambda name, value: [f"{name} = 1.2.3e-06"])


def nan_number(folder):
    edit_last_assignment(folder, lambda name, value: [f"{name} = nan"])


def failed_meas(folder):
    edit_last_assignment(folder, lambda name, value: [
        f"{name} = {value}", f" meas tran {name} avg i(vout) from=1e-05 to=2e-05 failed!"])


def error_line(folder):
    edit_last_assignment(folder, lambda name, value: [
        f"{name} = {value}", "Error: no such vector v(xdut.nbias)"])


def repeated_differently(folder):
    edit_last_assignment(folder, lambda name, value: [
        f"{name} = {value}", f"{name} = {1.01 * float(value) + 1e-9:.6e}"])


def edit_wave(folder, change):
    path = Path(folder) / "wave.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def remove_wave(folder):
    (Path(folder) / "wave.txt").unlink()


def truncated_wave(folder):
    edit_wave(folder, lambda lines: lines[:-1] + [lines[-1][:len(lines[-1]) // 2]])


def too_few_rows(folder):
    edit_wave(folder, lambda lines: lines[:6])


def nan_in_wave(folder):
    def change(lines):
        middle = len(lines) // 2
        fields = lines[middle].split()
        fields[-1] = "nan"
        return lines[:middle] + [" ".join(fields)] + lines[middle + 1:]
    edit_wave(folder, change)


def unparsed_in_wave(folder):
    edit_wave(folder, lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:])


def missing_column(folder):
    edit_wave(folder, lambda lines: [" ".join(line.split()[:-1]) for line in lines])


LOG_CORRUPTIONS = [remove_log, drop_name, unparsed_number, nan_number, failed_meas, error_line, repeated_differently]
WAVE_CORRUPTIONS = [remove_wave, truncated_wave, too_few_rows, nan_in_wave, unparsed_in_wave, missing_column]


# run.log

def test_log_values_among_noise(tmp_path):
    (tmp_path / "run.log").write_text(
        "Circuit: bench\n"
        "iideal = 1.000000e-06\n"
        "  isrc1               =  1.2e-06 from=  1.000000e-05 to=  2.000000e-05\n"
        "isnk1 = -3.5E-07\n"
        "vother = garbage that nobody asked for\n"
        "isrc1 = 1.20000E-06\n")
    assert read_log(tmp_path, ["iideal", "isrc1", "isnk1"]) == {"iideal": 1e-6, "isrc1": 1.2e-6, "isnk1": -3.5e-7}


@pytest.mark.parametrize("text, match", [
    ("iideal = 1e-06\n", "no isrc1"),
    ("iideal = 1e-06\nisrc1 = 1.2u\n", "not a number"),
    ("iideal = 1e-06\nisrc1 =\n", "not a number"),
    ("iideal = 1e-06\nisrc1 = nan\n", "is nan"),
    ("iideal = 1e-06\nisrc1 = -inf\n", "is -inf"),
    ("iideal = 1e-06\nisrc1 = 1e-06\nisrc1 = 1.1e-06\n", "differs"),
    ("iideal = 1e-06\nisrc1 = 1e-06\n meas tran isrc1 avg i(vsrc1) from=1u to=2u failed!\n", "failed"),
    ("iideal = 1e-06\nisrc1 = 1e-06\nError: measure  isrc1  avg : out of interval\n", "Error"),
    ("iideal = 1e-06\nisrc1 = 1e-06\nerror: no such vector v(x1.nbias)\n", "error"),
])
def test_log_refuses(tmp_path, text, match):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_log(tmp_path, ["iideal", "isrc1"])


def test_log_ignores_failure_of_other_measures(tmp_path):
    (tmp_path / "run.log").write_text("iideal = 1e-06\n meas tran tdelay when v(ready)=0.6 rise=2 failed!\n")
    assert read_log(tmp_path, ["iideal"]) == {"iideal": 1e-6}


def test_log_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_log(tmp_path, ["iideal"])


def test_log_written_by_ngspice(simulated):
    values = read_log(simulated("rc"), ["vmax", "tcross", "vavg", "tau"])
    assert values["tau"] == 1e-6
    assert values["vmax"] == pytest.approx(1 - math.exp(-5), abs=2e-3)
    # the source ramps over 10 ns from 1 us
    assert values["tcross"] == pytest.approx(1.005e-6 + 1e-6 * math.log(2), rel=1e-4)


def test_failed_meas_written_by_ngspice(simulated):
    folder = simulated("rc_failed")
    with pytest.raises(MeasureError, match="Error: measure  tfail"):
        read_log(folder, ["tcross"])


# wave.txt

def test_wave_written_by_ngspice(simulated):
    wave = read_wave(simulated("rc"), ["time", "v(out)", "i(v1)"])
    time, out = wave["time"], wave["v(out)"]
    assert time[0] == 0 and len(time) > 1000
    for at in (2e-6, 3.5e-6, 5e-6):
        assert np.interp(at, time, out) == pytest.approx(1 - math.exp(-(at - 1.005e-6) / 1e-6), abs=2e-3)
    assert np.interp(3e-6, time, wave["i(v1)"]) == pytest.approx(-math.exp(-(3e-6 - 1.005e-6) / 1e-6) / 1e3, rel=1e-2)


def test_complex_vector_written_by_ngspice(simulated):
    folder = simulated("rc_ac")
    with pytest.raises(MeasureError, match="twice"):
        read_wave(folder, ["frequency", "v(out)"])


def test_wave_columns_by_name(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    write_wave(tmp_path, {"time": time, "ready": time * 1e6, "isrc1": np.full(20, 1e-6)})
    wave = read_wave(tmp_path, ["time", "isrc1", "ready"])
    assert wave["ready"] == pytest.approx(time * 1e6)
    assert wave["isrc1"] == pytest.approx(np.full(20, 1e-6))


@pytest.mark.parametrize("corrupt", WAVE_CORRUPTIONS)
def test_wave_refuses(tmp_path, corrupt):
    time = np.linspace(0, 1e-6, 20)
    write_wave(tmp_path, {"time": time, "isrc1": np.full(20, 1e-6)})
    corrupt(tmp_path)
    with pytest.raises(MeasureError):
        read_wave(tmp_path, ["time", "isrc1"])


def test_wave_scale_must_not_go_back(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    time[7] = time[5]
    write_wave(tmp_path, {"time": time, "isrc1": np.full(20, 1e-6)})
    with pytest.raises(MeasureError, match="goes back at line 9"):
        read_wave(tmp_path, ["time", "isrc1"])


def test_wave_repeated_time_is_a_step(tmp_path):
    time = np.array([0, 1, 2, 2, 3, 4, 5, 6, 7, 8], dtype=float) * 1e-6
    values = np.where(np.arange(10) < 3, 0.0, 1.0)
    write_wave(tmp_path, {"time": time, "isrc1": values})
    wave = read_wave(tmp_path, ["time", "isrc1"])
    assert common.window_average(wave["time"], wave["isrc1"], [4e-6, 8e-6], 4e-6) == pytest.approx([0.5, 1.0])


def test_wave_scale_first(tmp_path):
    write_wave(tmp_path, {"isrc1": np.full(20, 1e-6), "time": np.linspace(0, 1e-6, 20)})
    with pytest.raises(MeasureError, match="starts with isrc1"):
        read_wave(tmp_path, ["time", "isrc1"])


# figures and averages

@pytest.mark.parametrize("errors, worst", [
    ([2.0, -1.0, 0.5, -2.5], -2.5),
    ([-2.5, 1.0, 0.5, 2.0], -2.5),
    ([0.1, -1.0, 0.5, 2.5], 2.5),
    ([2.5, -1.0, 0.5, 0.1], 2.5),
])
def test_worst_signed(errors, worst):
    assert worst_signed(errors) == worst


def test_window_average_is_exact_for_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 10.0], rng.uniform(0, 10, 300))))
    values = 3 + 2 * time
    ends = np.array([1.5, 4.25, 10.0])
    assert common.window_average(time, values, ends, 1.5) == pytest.approx(3 + 2 * (ends - 0.75), rel=1e-12)


def test_window_average_outside_record():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="leaves the record"):
        common.window_average(time, time, 1.0, 2.0)


def test_uniform_grid_stays_in_record():
    grid = common.uniform_grid(20e-6, 130e-6, 1e-6 / 200)
    assert grid.size == 22001
    assert grid[0] == 20e-6 and grid[-1] == 130e-6
    assert np.diff(grid) == pytest.approx(np.full(22000, 5e-9), rel=1e-6)


# command line

def test_run_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert common.run_folder([]) == str(tmp_path)


def test_run_folder_needed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        common.run_folder([])


def test_run_folder_must_exist(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        common.run_folder([str(tmp_path / "absent")])


def test_cli_without_folder():
    result = run_module("steady")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# examples against this ngspice

# Waves are not committed, so these rows and column means stand for the ones the examples were
# checked against. A new ngspice or an edited deck that moves them needs them taken afresh.
EXAMPLE_WAVES = {
    "rc": {
        "wave.txt": {
            "names": ["time", "v(out)", "i(v1)"],
            "rows": 2036,
            "samples": {
                509: "4.92369569e-06 9.80133560e-01 -1.98664402e-05",
                1018: "9.95200000e-06 1.93750250e-02 1.93750250e-05",
                1527: "1.49820000e-05 9.81386355e-01 -1.86136447e-05",
                2035: "2.00000000e-05 1.84678284e-02 1.84678284e-05",
            },
            "means": "9.93283340e-06 4.97196640e-01 -1.24708476e-06",
        },
    },
    "rc_ac": {
        "wave.txt": {
            "names": ["frequency", "v(out)", "v(out)"],
            "rows": 41,
            "samples": {
                10: "1.00000000e+04 9.96067682e-01 -6.25847783e-02",
                20: "1.00000000e+05 7.16956800e-01 -4.50477243e-01",
                30: "1.00000000e+06 2.47045230e-02 -1.55223096e-01",
                40: "1.00000000e+07 2.53238813e-04 -1.59114639e-02",
            },
            "means": "1.18578778e+06 5.49215507e-01 -1.64296395e-01",
        },
    },
    "wakeup": {
        "wave.txt": {
            "names": ["time", "isrc1", "isrc2", "isnk1", "isnk2", "ready"],
            "rows": 4811,
            "samples": {
                1202: "3.99998000e-05 8.00854704e-07 8.93323384e-07 1.04190894e-06 8.26504108e-07 0.00000000e+00",
                2405: "8.00003000e-05 9.85193551e-07 9.74461884e-07 1.02401061e-06 9.56585557e-07 3.60000000e-01",
                3608: "1.19997240e-04 9.91756690e-07 9.74996291e-07 1.02400003e-06 9.58955541e-07 1.20000000e+00",
                4810: "1.60000000e-04 9.91991322e-07 9.74999975e-07 1.02400000e-06 9.58999186e-07 1.20000000e+00",
            },
            "means": "8.00503536e-05 8.05635186e-07 8.16842584e-07 9.00683021e-07 7.91434293e-07 5.99900229e-01",
        },
    },
    "wakeup_cases": {
        "wave1.txt": {
            "names": ["time", "isrc1", "isrc2", "isnk1", "isnk2", "ready"],
            "rows": 4211,
            "samples": {
                1052: "3.49998000e-05 7.02052313e-07 8.22407993e-07 1.06520804e-06 7.40551204e-07 0.00000000e+00",
                2105: "7.00012000e-05 9.76360400e-07 9.73128217e-07 1.02407191e-06 9.52453072e-07 0.00000000e+00",
                3158: "1.04997240e-04 9.91150765e-07 9.74975812e-07 1.02400035e-06 9.58800749e-07 1.20000000e+00",
                4210: "1.40000000e-04 9.91954055e-07 9.74999696e-07 1.02400000e-06 9.58993985e-07 1.20000000e+00",
            },
            "means": "7.00669796e-05 7.76841245e-07 7.92064605e-07 8.85534243e-07 7.65316134e-07 5.14395630e-01",
        },
        "wave2.txt": {
            "names": ["time", "isrc1", "isrc2", "isnk1", "isnk2", "ready"],
            "rows": 4211,
            "samples": {
                1052: "3.49998000e-05 7.68527578e-07 8.71750438e-07 1.04847882e-06 8.38505917e-07 0.00000000e+00",
                2105: "6.99950000e-05 9.86164531e-07 9.74564322e-07 1.02401669e-06 1.00389030e-06 1.20000000e+00",
                3158: "1.04997240e-04 9.91847732e-07 9.74998164e-07 1.02400001e-06 1.00597345e-06 1.20000000e+00",
                4210: "1.40000000e-04 9.91996027e-07 9.74999992e-07 1.02400000e-06 1.00599967e-06 1.20000000e+00",
            },
            "means": "7.00403826e-05 7.90581481e-07 7.99937993e-07 8.78866352e-07 8.13287620e-07 6.51180242e-01",
        },
    },
    "loop": {
        "wave.txt": {
            "names": ["frequency", "tre", "tim"],
            "rows": 351,
            "samples": {
                87: "5.49540874e+02 -6.60469856e-01 -1.81722741e+01",
                175: "3.16227766e+04 -1.22447482e-01 -5.80844994e-02",
                263: "1.81970086e+06 -4.52962687e-05 -3.73397825e-07",
                350: "1.00000000e+08 -1.50000232e-08 -2.25009723e-12",
            },
            "means": "6.33007392e+06 2.12691183e-01 -6.32292032e+01",
        },
        "wave_fast.txt": {
            "names": ["frequency", "tre", "tim"],
            "rows": 351,
            "samples": {
                87: "5.49540874e+02 -9.90757345e-01 -2.72598573e+01",
                175: "3.16227766e+04 -1.83680967e-01 -8.71313715e-02",
                263: "1.81970086e+06 -6.79480077e-05 -5.60126453e-07",
                350: "1.00000000e+08 -2.25012284e-08 -3.37532491e-12",
            },
            "means": "6.33007392e+06 3.19053701e-01 -9.48488366e+01",
        },
    },
}


def numbers(text):
    return [float(field) for field in text.split()]


@pytest.mark.parametrize("case", ["rc", "rc_ac", "wakeup", "wakeup_cases", "loop"])
def test_stored_waves_match_ngspice(simulated, case):
    """This ngspice must still write the waves that the examples held when they were stored."""
    folder = simulated(case)
    stored = EXAMPLE_WAVES[case]
    waves = sorted(path.name for path in folder.glob("wave*.txt"))
    assert waves == sorted(stored)
    for name in waves:
        fresh = (folder / name).read_text().splitlines()
        assert fresh[0].split() == stored[name]["names"], name
        assert len(fresh) == stored[name]["rows"] + 1, name
        data = np.loadtxt(fresh[1:])
        for row, text in stored[name]["samples"].items():
            assert data[row] == pytest.approx(numbers(text), rel=1e-6, abs=1e-15), (name, row)
        assert data.mean(axis=0) == pytest.approx(numbers(stored[name]["means"]), rel=1e-6, abs=1e-15), name
