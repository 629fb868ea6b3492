"""Sequencer testbench around the real-number model, and the sequencer's reset test, in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.common import MeasureError, main

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"
MODEL = ROOT / "model" / "jointbias_model.sv"
BENCH = ROOT / "benches" / "wake_sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "wake_sequencer_reset_tb.sv"

# checks each bench must run: 56 in eight scenarios, and READY and fast each sampled 115 times
# in each of 24 reset cases
BENCH_CHECKS = 56
RESET_CASES = 24
RESET_CHECKS = 5520

# outputs of the reset test, each with its own result line in every case and its own probe
RESET_OUTPUTS = {"ready": "READY", "fast": "fast"}

COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 600

RESULT = re.compile(r"^(pass|fail|note): \S.*$")
COUNT = re.compile(r"^([a-z_]+) = (\d+)$")
TROUBLE = re.compile(r"\b(error|sorry)\b", re.IGNORECASE)
STOP = re.compile(r"^(FATAL|ERROR)\b")


# Icarus

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def simulate(folder, name, top, sources, timeout=RUN_TIMEOUT):
    """Compile the sources with top as the root, run it in folder, and give what it printed."""
    folder = Path(folder)
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source} is missing")

    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"iverilog for {name} ran past {COMPILE_TIMEOUT} s") from None
    messages = compiled.stdout + compiled.stderr
    (folder / f"{name}.compile.log").write_text(messages)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog for {name} exited with {compiled.returncode}: {first_line(messages)}")

    # Icarus compiles some constructs it cannot simulate faithfully, and says so only as 'sorry'
    trouble = [line for line in messages.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise MeasureError(f"iverilog for {name}: {trouble[0].strip()}")

    try:
        run = subprocess.run([tool("vvp"), "-n", image.name], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"vvp for {name} ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp for {name} exited with {run.returncode}: {reason(run.stdout + run.stderr)}")
    if run.stderr.strip():
        raise MeasureError(f"vvp for {name} wrote to stderr: {first_line(run.stderr)}")
    return run.stdout


def first_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[0] if lines else "no message"


def reason(text):
    """The line that says why a run stopped, or its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    stops = [line for line in lines if STOP.match(line)]
    return stops[0] if stops else lines[-1] if lines else "no message"


# what a bench printed

def parse(text, what):
    """Result lines by kind and counts by name. Every line must be one or the other."""
    results = {"pass": [], "fail": [], "note": []}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{what} line {number}"
        if RESULT.match(line):
            kind, message = line.split(": ", 1)
            results[kind].append(message)
            continue
        match = COUNT.match(line)
        if not match:
            raise MeasureError(f"{where} is not a result or a count: '{line.strip()}'")
        name, value = match.group(1), int(match.group(2))
        if name in counts:
            raise MeasureError(f"{where}: {name} printed twice")
        counts[name] = value
    return results, counts


def require(counts, names, what):
    missing = [name for name in names if name not in counts]
    if missing:
        raise MeasureError(f"{what} printed no {', '.join(missing)}")


def bench_figures(text, planned=BENCH_CHECKS):
    results, counts = parse(text, "sequencer bench")
    require(counts, ("checks", "failures"), "sequencer bench")

    ran = len(results["pass"]) + len(results["fail"])
    if counts["checks"] != ran or counts["failures"] != len(results["fail"]):
        raise MeasureError(
            f"sequencer bench counts {counts['checks']} checks and {counts['failures']} failures,"
            f" but printed {ran} results and {len(results['fail'])} failures")
    if counts["checks"] < planned:
        raise MeasureError(f"sequencer bench ran {counts['checks']} checks of {planned}")
    return {"failures": counts["failures"], "checks": counts["checks"]}, results["fail"]


def reset_figures(text, planned=RESET_CHECKS, cases=RESET_CASES):
    results, counts = parse(text, "reset test")
    probes = [f"probe_{output}_unknowns" for output in RESET_OUTPUTS]
    require(counts, ("cases", "checks", "unknown_outputs", *probes, "start_misses"), "reset test")

    if counts["cases"] < cases:
        raise MeasureError(f"reset test ran {counts['cases']} cases of {cases}")
    if counts["checks"] < planned:
        raise MeasureError(f"reset test sampled the outputs {counts['checks']} times of {planned}")

    # a start state that never reached the outputs, or a checker blind to X, proves nothing
    if counts["start_misses"]:
        raise MeasureError(f"reset test: {counts['start_misses']} cases did not start from their flop state")
    for output, pin in RESET_OUTPUTS.items():
        if counts[f"probe_{output}_unknowns"] < 1:
            raise MeasureError(f"reset test: the check did not see the X put on the probe's {pin}")

    # one result line for each output of each case, failing where that output was unknown
    expected = counts["cases"] * len(RESET_OUTPUTS)
    if len(results["pass"]) + len(results["fail"]) != expected:
        raise MeasureError(
            f"reset test has {counts['cases']} cases of {len(RESET_OUTPUTS)} outputs but printed"
            f" {len(results['pass']) + len(results['fail'])} results")
    if len(results["fail"]) != counts["unknown_outputs"]:
        raise MeasureError(
            f"reset test counts {counts['unknown_outputs']} unknown outputs but printed {len(results['fail'])}")
    return {"unknown_outputs": counts["unknown_outputs"], "reset_checks": counts["checks"]}, results["fail"]


def measure(folder):
    bench, bench_fails = bench_figures(
        simulate(folder, "sequencer_bench", "wake_sequencer_tb", (BENCH, MODEL, SEQUENCER)))
    reset, reset_fails = reset_figures(
        simulate(folder, "sequencer_reset", "wake_sequencer_reset_tb", (RESET_BENCH, SEQUENCER)))

    for message in bench_fails + reset_fails:
        print(f"fail: {message}", file=sys.stderr)
    return {**bench, **reset}


if __name__ == "__main__":
    sys.exit(main(measure, "measure.logic"))
