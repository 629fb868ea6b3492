"""Output current accuracy, mismatch, settling time and overshoot from the steady-state bench."""

import sys

from measure.common import (OUTPUTS, MeasureError, check_settled, deviation_pct, main, positive, read_log,
                            read_wave, uniform_grid, worst_signed)
from measure.wakeup import SAMPLES_PER_PERIOD, overshoot_pct, period_average, settle_time


def mismatch_pct(first, second, what):
    return 100 * (first - second) / positive((first + second) / 2, what)


def wakeup_figures(folder, final):
    """Settling time after release and the largest period-averaged excess over the final readings."""
    log = read_log(folder, ("t_release", "t_period"))
    wave = read_wave(folder, ("time", *OUTPUTS))
    time, release = wave["time"], log["t_release"]
    period = positive(log["t_period"], "t_period")
    if not time[0] + period <= release < time[-1]:
        raise MeasureError(
            f"t_release ({release * 1e6:g} us) is not inside the record ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)"
            " a period after its start")

    grid = uniform_grid(release, time[-1], period / SAMPLES_PER_PERIOD)
    settled = max(settle_time(grid, period_average(time, wave[name], grid, period), final[name], name)
                  for name in OUTPUTS)
    excess = max(overshoot_pct(time, wave[name], final[name], period, release) for name in OUTPUTS)
    return {"settle_us": (settled - release) * 1e6, "overshoot_pct": excess}


def measure(folder):
    log = read_log(folder, ("iideal", *OUTPUTS, *(f"{name}_before" for name in OUTPUTS)))
    figures = {
        "iout_error_pct": worst_signed(deviation_pct(log[name], log["iideal"], "iideal") for name in OUTPUTS),
        "mismatch_source_pct": mismatch_pct(log["isrc1"], log["isrc2"], "mean of isrc1 and isrc2"),
        "mismatch_sink_pct": mismatch_pct(log["isnk1"], log["isnk2"], "mean of isnk1 and isnk2"),
    }
    for name in OUTPUTS:
        check_settled(log[name], log[f"{name}_before"], name)
    figures.update(wakeup_figures(folder, {name: positive(log[name], name) for name in OUTPUTS}))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "measure.steady"))
