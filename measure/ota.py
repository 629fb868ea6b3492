"""Input offset of the servo OTA in both gears, from the closed loop's DC operating point."""

import sys

from measure.common import MeasureError, main, positive, read_log
from measure.loop import check_reference

VREF_TOLERANCE = 0.01


def measure(folder):
    log = read_log(folder, ("vref", "vref_dc", "vsc_dc", "iideal", "iref_dc", "vsc_fast_dc", "iref_fast_dc"))

    # a missing or unloaded reference, or a loop away from f*C*Vref, reads as no offset at all
    vref = positive(log["vref"], "vref")
    if not abs(log["vref_dc"] / vref - 1) <= VREF_TOLERANCE:
        raise MeasureError(f"VREF is {log['vref_dc']:g} V, not within {VREF_TOLERANCE:.0%} of {vref:g} V")
    check_reference(log["iref_dc"], log["iideal"])
    check_reference(log["iref_fast_dc"], log["iideal"], "iref_fast_dc")

    normal = 1e3 * (log["vsc_dc"] - log["vref_dc"])
    fast = 1e3 * (log["vsc_fast_dc"] - log["vref_dc"])
    return {"offset_mv": normal, "offset_fast_mv": fast, "gear_step_mv": fast - normal}


if __name__ == "__main__":
    sys.exit(main(measure, "measure.ota"))
