"""Line regulation between the low and high supply."""

import sys

from measure.common import OUTPUTS, MeasureError, check_settled, main, positive, read_log, worst_signed

ENDS = ("lo", "hi")


def regulation_pct_per_v(low, high, supply_step, what):
    return 100 * (high - low) / positive((high + low) / 2, what) / supply_step


def measure(folder):
    names = [f"{name}_{end}{part}" for name in OUTPUTS for end in ENDS for part in ("", "_before")]
    log = read_log(folder, ("vdd_lo", "vdd_hi", *names))

    supply_step = log["vdd_hi"] - log["vdd_lo"]
    if not supply_step > 0:
        raise MeasureError(f"vdd_hi ({log['vdd_hi']:g} V) is not above vdd_lo ({log['vdd_lo']:g} V)")
    for name in OUTPUTS:
        for end in ENDS:
            check_settled(log[f"{name}_{end}"], log[f"{name}_{end}_before"], f"{name}_{end}")

    return {
        "line_reg_pct_per_v": worst_signed(
            regulation_pct_per_v(log[f"{name}_lo"], log[f"{name}_hi"], supply_step, f"mean of {name}_lo and {name}_hi")
            for name in OUTPUTS),
    }


if __name__ == "__main__":
    sys.exit(main(measure, "measure.line"))
