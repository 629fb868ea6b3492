"""VDD current in power-down, entered from power-up and after 40 us of operation.

Each reading is the VDD current averaged over ten whole clock periods. The figure
idd_pd_na is the worse of the two entries. The run stands only if its stimulus is there:
PD high over the first reading, low through at least 40 us of operation in which every
output reaches f*C*Vref, and high again with every output off over the second reading.
A power-down current that still falls is an upper bound of what follows, so a reading
stands unless its second half is above its first, which would leave the row understated.
"""

import sys

from measure.common import OUTPUTS, MeasureError, main, positive, read_log, read_wave, window_average

READING_PERIODS = 10
# the second reading, 30 to 40 us into power-down
AFTER_START = 30e-6
AFTER_END = 40e-6
MIN_RUN = 40e-6
# in operation each output is within this fraction of f*C*Vref; in power-down below this fraction of it
RUN_TOLERANCE = 0.1
OFF_FRACTION = 0.01
# PD counts as high above and as low below these fractions of its supply
PD_HIGH = 0.9
PD_LOW = 0.1
# the second half of a reading may exceed its first half by this fraction
RISE_TOLERANCE = 0.05


def window(time, values, start, end):
    return window_average(time, values, end, end - start)[0]


def samples_in(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"the record has no sample from {start * 1e6:g} to {end * 1e6:g} us")
    return values[inside]


def check_pd(time, pd, start, end, high, level, what):
    inside = samples_in(time, pd, start, end)
    if high and inside.min() < PD_HIGH * level:
        raise MeasureError(f"PD falls to {inside.min():.3g} V {what}, below {PD_HIGH:.0%} of {level:g} V")
    if not high and inside.max() > PD_LOW * level:
        raise MeasureError(f"PD rises to {inside.max():.3g} V {what}, above {PD_LOW:.0%} of {level:g} V")


def reading(time, idd, start, end, what):
    """Mean VDD current over [start, end], refused if its second half is above its first."""
    middle = (start + end) / 2
    first, second = window(time, idd, start, middle), window(time, idd, middle, end)
    positive(first, f"the VDD current in the first half of {what}")
    if second > first * (1 + RISE_TOLERANCE):
        raise MeasureError(
            f"{what} still rises: {second * 1e9:.4g} nA in its second half against {first * 1e9:.4g} nA"
            f" in its first, beyond {RISE_TOLERANCE:.0%}")
    return positive((first + second) / 2, what)


def measure(folder):
    log = read_log(folder, ("iideal", "t_period", "t_release", "t_pd", "pd_high"))
    wave = read_wave(folder, ("time", "idd", *OUTPUTS, "pd"))
    time = wave["time"]
    period = positive(log["t_period"], "t_period")
    iideal = positive(log["iideal"], "iideal")
    level = positive(log["pd_high"], "pd_high")
    release, entry = log["t_release"], log["t_pd"]
    span = READING_PERIODS * period

    if entry - release < MIN_RUN * (1 - 1e-9):
        raise MeasureError(
            f"the macro runs {(entry - release) * 1e6:g} us between release and power-down, less than {MIN_RUN * 1e6:g} us")
    if AFTER_END - AFTER_START < span * (1 - 1e-9):
        raise MeasureError("the second reading is shorter than ten clock periods")

    # first entry: ten periods ending one period before the release
    first_start, first_end = release - period - span, release - period
    # second entry: 30 to 40 us after PD rises again
    after_start, after_end = entry + AFTER_START, entry + AFTER_END
    if first_start < time[0] or after_end > time[-1] * (1 + 1e-9):
        raise MeasureError(
            f"the readings ({first_start * 1e6:g} to {after_end * 1e6:g} us) leave the record"
            f" ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")

    check_pd(time, wave["pd"], first_start, first_end, True, level, "over the reading entered from power-up")
    check_pd(time, wave["pd"], release + period, entry, False, level, "while the macro runs")
    check_pd(time, wave["pd"], entry + period, after_end, True, level, "after the macro has run")

    for name in OUTPUTS:
        running = window(time, wave[name], entry - span, entry)
        if abs(running / iideal - 1) > RUN_TOLERANCE:
            raise MeasureError(
                f"{name} reads {running * 1e6:.4g} uA in the last ten periods of operation, not within"
                f" {RUN_TOLERANCE:.0%} of f*C*Vref ({iideal * 1e6:.4g} uA), so the macro did not run")
        off = window(time, wave[name], after_start, after_end)
        if abs(off) > OFF_FRACTION * iideal:
            raise MeasureError(
                f"{name} still carries {off * 1e9:.4g} nA over the reading after operation, so power-down did not act")

    powerup = reading(time, wave["idd"], first_start, first_end, "the reading entered from power-up")
    after = reading(time, wave["idd"], after_start, after_end, "the reading after operation")
    return {
        "idd_pd_na": 1e9 * max(powerup, after),
        "idd_pd_powerup_na": 1e9 * powerup,
        "idd_pd_after_na": 1e9 * after,
        "idd_run_ua": 1e6 * window(time, wave["idd"], entry - span, entry),
    }


if __name__ == "__main__":
    sys.exit(main(measure, "measure.pd"))
