from pathlib import Path

import pytest

from measure import logic
from measure.common import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "measure" / "logic"


# what the benches print

def bench_text(passes=56, fails=0, checks=None, failures=None, extra=()):
    lines = [f"pass: scenario: check {k}" for k in range(passes)]
    lines += [f"fail: scenario: failed check {k} (edge 100)" for k in range(fails)]
    lines += ["note: scenario: the release at 14.500 us coincided with a CLK edge", *extra]
    lines += [f"checks = {passes + fails if checks is None else checks}",
              f"failures = {fails if failures is None else failures}"]
    return "\n".join(lines) + "\n"


def reset_text(cases=24, unknown=0, checks=5520, probes=(66, 66), misses=0, results=None):
    """unknown cases with READY unknown, and results result lines in all (two a case by default)."""
    results = 2 * cases if results is None else results
    lines = [f"fail: case {k} (unknown, PD high): READY is x at 0.101 us" for k in range(unknown)]
    lines += [f"pass: case {k} (all ones, PD high): READY known after the reset" for k in range(unknown, cases)]
    lines += [f"pass: case {k} (all ones, PD high): fast known after the reset" for k in range(cases)]
    lines = lines[:results]
    lines += [f"cases = {cases}", f"checks = {checks}", f"unknown_outputs = {unknown}",
              f"probe_ready_unknowns = {probes[0]}", f"probe_fast_unknowns = {probes[1]}", f"start_misses = {misses}"]
    return "\n".join(lines) + "\n"


def test_bench_counts():
    assert logic.bench_figures(bench_text()) == ({"failures": 0, "checks": 56}, [])
    figures, fails = logic.bench_figures(bench_text(passes=53, fails=3))
    assert figures == {"failures": 3, "checks": 56}
    assert fails == [f"scenario: failed check {k} (edge 100)" for k in range(3)]


def test_bench_more_checks_than_planned():
    assert logic.bench_figures(bench_text(passes=60, fails=1)) == (
        {"failures": 1, "checks": 61}, ["scenario: failed check 0 (edge 100)"])


@pytest.mark.parametrize("text, match", [
    (bench_text(passes=55), "ran 55 checks of 56"),
    (bench_text(passes=50, fails=2), "ran 52 checks of 56"),
    (bench_text(fails=1, failures=0), "0 failures, but printed 57 results and 1 failures"),
    (bench_text(failures=1), "1 failures, but printed"),
    (bench_text(checks=57), "57 checks"),
    (bench_text(extra=["checks = 56"]), "printed twice"),
    (bench_text(extra=["READY rose at 14 us"]), "not a result or a count: 'READY rose at 14 us'"),
    (bench_text(extra=["VCD info: dumpfile sequencer.vcd opened for output."]), "not a result or a count"),
    (bench_text(extra=["pass:"]), "not a result or a count"),
    (bench_text().replace("failures = 0", "failures = 0.5"), "not a result or a count"),
    (bench_text().replace("failures = 0", "failures = -1"), "not a result or a count"),
    (bench_text().replace("failures = 0", "failures ="), "not a result or a count"),
    (bench_text().replace("failures = 0\n", ""), "no failures"),
    (bench_text().replace("checks = 56\n", ""), "no checks"),
    ("", "no checks, failures"),
])
def test_bench_refuses(text, match):
    with pytest.raises(MeasureError, match=match):
        logic.bench_figures(text)


def test_reset_counts():
    assert logic.reset_figures(reset_text()) == ({"unknown_outputs": 0, "reset_checks": 5520}, [])
    figures, fails = logic.reset_figures(reset_text(unknown=2))
    assert figures == {"unknown_outputs": 2, "reset_checks": 5520}
    assert fails == ["case 0 (unknown, PD high): READY is x at 0.101 us",
                     "case 1 (unknown, PD high): READY is x at 0.101 us"]


@pytest.mark.parametrize("text, match", [
    (reset_text(checks=5519), "5519 times of 5520"),
    (reset_text(cases=23), "23 cases of 24"),
    (reset_text(probes=(0, 66)), "did not see the X put on the probe's READY"),
    (reset_text(probes=(66, 0)), "did not see the X put on the probe's fast"),
    (reset_text(misses=1), "1 cases did not start"),
    (reset_text(results=47), "24 cases of 2 outputs but printed 47"),
    (reset_text().replace("unknown_outputs = 0", "unknown_outputs = 1"), "1 unknown outputs but printed 0"),
    (reset_text().replace("probe_ready_unknowns = 66\n", ""), "no probe_ready_unknowns"),
    (reset_text().replace("probe_fast_unknowns = 66\n", ""), "no probe_fast_unknowns"),
    (reset_text().replace("start_misses = 0\n", ""), "no start_misses"),
    (reset_text() + "x\n", "not a result or a count"),
])
def test_reset_refuses(text, match):
    with pytest.raises(MeasureError, match=match):
        logic.reset_figures(text)


# Icarus

def test_simulate_prints(tmp_path):
    text = logic.simulate(tmp_path, "printer", "printer", [CASES / "printer.sv"])
    assert logic.bench_figures(text, planned=2) == ({"failures": 1, "checks": 2}, ["second: another check (x)"])
    assert (tmp_path / "printer.log").read_text() == text


@pytest.mark.parametrize("case, match", [
    ("broken", "iverilog for broken exited with"),
    ("fatal", "vvp for fatal exited with 1: FATAL"),
    ("stderr", "wrote to stderr: warning"),
    ("sorry", "sorry: procedural continuous"),
])
def test_simulate_refuses(tmp_path, case, match):
    with pytest.raises(MeasureError, match=match):
        logic.simulate(tmp_path, case, case, [CASES / f"{case}.sv"])


def test_simulate_time_out(tmp_path):
    with pytest.raises(MeasureError, match="ran past 2 s"):
        logic.simulate(tmp_path, "endless", "endless", [CASES / "endless.sv"], timeout=2)


def test_simulate_missing_source(tmp_path):
    with pytest.raises(MeasureError, match="absent.sv is missing"):
        logic.simulate(tmp_path, "printer", "printer", [CASES / "printer.sv", CASES / "absent.sv"])


def test_simulate_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not on PATH"):
        logic.simulate(tmp_path, "printer", "printer", [CASES / "printer.sv"])


# the reset test on the sequencer, and on ones whose READY or gear flop has no reset

def test_reset_test_on_the_sequencer(tmp_path):
    text = logic.simulate(tmp_path, "reset", "wake_sequencer_reset_tb", [logic.RESET_BENCH, logic.SEQUENCER])
    assert logic.reset_figures(text) == ({"unknown_outputs": 0, "reset_checks": 5520}, [])


@pytest.mark.parametrize("output, pin", [("ready", "READY"), ("fast", "fast")])
def test_reset_test_sees_unknown_output(tmp_path, output, pin):
    text = logic.simulate(tmp_path, "reset", "wake_sequencer_reset_tb",
                          [logic.RESET_BENCH, CASES / f"wake_sequencer_unreset_{output}.sv"])
    figures, fails = logic.reset_figures(text)

    # only the three cases that start unknown keep the output unknown, one for each reset cause
    assert figures == {"unknown_outputs": 3, "reset_checks": 5520}
    assert [message.split(": ", 1)[1].split(" is ")[0] for message in fails] == [pin] * 3
    assert [message.split(":")[0] for message in fails] == [
        "case 0 (unknown, PD high)", "case 1 (unknown, bias_ok low)", "case 2 (unknown, por_n low)"]


# both benches together

def test_measure(tmp_path, monkeypatch, capsys):
    texts = {"sequencer_bench": bench_text(passes=54, fails=2), "sequencer_reset": reset_text(unknown=1)}
    monkeypatch.setattr(logic, "simulate", lambda folder, name, top, sources: texts[name])
    assert logic.measure(tmp_path) == {"failures": 2, "checks": 56, "unknown_outputs": 1, "reset_checks": 5520}
    assert capsys.readouterr().err.splitlines() == [
        "fail: scenario: failed check 0 (edge 100)", "fail: scenario: failed check 1 (edge 100)",
        "fail: case 0 (unknown, PD high): READY is x at 0.101 us"]


def test_measure_without_model(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "absent_model.sv")
    with pytest.raises(MeasureError, match="absent_model.sv is missing"):
        logic.measure(tmp_path)


def test_command_line_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(logic.measure, "measure.logic", []) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
