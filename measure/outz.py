"""Output current change across the compliance range."""

import sys

from measure.common import OUTPUTS, deviation_pct, main, read_log, worst_signed

ENDS = ("lo", "hi")


def measure(folder):
    log = read_log(folder, [f"{name}_{level}" for name in OUTPUTS for level in ("lo", "mid", "hi")])
    return {
        "iout_change_pct": worst_signed(
            deviation_pct(log[f"{name}_{end}"], log[f"{name}_mid"], f"{name}_mid")
            for name in OUTPUTS for end in ENDS),
    }


if __name__ == "__main__":
    sys.exit(main(measure, "measure.outz"))
