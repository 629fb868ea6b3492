"""Output current change across the compliance range."""

import sys

from measure.common import OUTPUTS, check_settled, deviation_pct, main, read_log, worst_signed

LEVELS = ("lo", "mid", "hi")
ENDS = ("lo", "hi")


def measure(folder):
    log = read_log(folder, [f"{name}_{level}{part}" for name in OUTPUTS for level in LEVELS
                            for part in ("", "_before")])
    for name in OUTPUTS:
        for level in LEVELS:
            check_settled(log[f"{name}_{level}"], log[f"{name}_{level}_before"], f"{name}_{level}")

    return {
        "iout_change_pct": worst_signed(
            deviation_pct(log[f"{name}_{end}"], log[f"{name}_mid"], f"{name}_mid")
            for name in OUTPUTS for end in ENDS),
    }


if __name__ == "__main__":
    sys.exit(main(measure, "measure.outz"))
