"""Output current accuracy and mismatch from the steady-state bench."""

import sys

from measure.common import OUTPUTS, check_settled, deviation_pct, main, positive, read_log, worst_signed


def mismatch_pct(first, second, what):
    return 100 * (first - second) / positive((first + second) / 2, what)


def measure(folder):
    log = read_log(folder, ("iideal", *OUTPUTS, *(f"{name}_before" for name in OUTPUTS)))
    figures = {
        "iout_error_pct": worst_signed(deviation_pct(log[name], log["iideal"], "iideal") for name in OUTPUTS),
        "mismatch_source_pct": mismatch_pct(log["isrc1"], log["isrc2"], "mean of isrc1 and isrc2"),
        "mismatch_sink_pct": mismatch_pct(log["isnk1"], log["isnk2"], "mean of isnk1 and isnk2"),
    }
    for name in OUTPUTS:
        check_settled(log[name], log[f"{name}_before"], name)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "measure.steady"))
