"""Final current, settling and READY timing after power-down release or a supply ramp."""

import math
import sys

import numpy as np

from measure.common import (OUTPUTS, MeasureError, deviation_pct, main, positive, read_log, read_wave,
                            uniform_grid, window_average, worst_signed)

SAMPLES_PER_PERIOD = 200
FINAL_PERIODS = 10
SETTLE_DELAY = 100e-6
SETTLE_BAND = 0.01
TAIL_PERIODS = 20

# worst over the cases
WORST = {
    "iout_error_pct": worst_signed,
    "settle_error_pct": worst_signed,
    "settle_us": max,
    "ready_margin_us": min,
    "overshoot_pct": max,
}


def period_average(time, values, ends, period):
    """avg(t): the mean over the one clock period that ends at t, which removes the clock ripple."""
    return window_average(time, values, ends, period)


def settle_time(grid, average, final, name):
    """Time at which the averaged output last enters final*(1 +- band) and then stays."""
    error = average / final - 1
    outside = np.abs(error) > SETTLE_BAND
    if not outside[0]:
        raise MeasureError(f"{name} is already within {SETTLE_BAND:.0%} of its final value at release")
    if outside[-1]:
        raise MeasureError(f"{name} ends outside {SETTLE_BAND:.0%} of its final value")

    last = np.flatnonzero(outside)[-1]
    edge = math.copysign(SETTLE_BAND, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return grid[last] + fraction * (grid[last + 1] - grid[last])


def overshoot_pct(time, values, final, period, release):
    """Largest excess of the period average over final after release, in percent, or 0 where there is none.

    The average has its corners where a window end or start meets a sample, so it is evaluated
    at exactly those ends, and a peak between grid points cannot be missed. Windows end at
    release or later, which leaves out the supply ramp in power-down that comes before it.
    """
    ends = np.concatenate((time, time + period, [release]))
    ends = ends[(ends >= max(release, time[0] + period)) & (ends <= time[-1])]
    peak = period_average(time, values, ends, period).max()
    return max(0.0, 100 * (peak / final - 1))


def first_rise(time, values, level, after):
    """First time after 'after' at which the record rises through level."""
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after))
    if not rises.size:
        return None
    k = rises[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def case_labels(folder):
    """Case numbers as suffixes of wave file, release time and figure names, or one empty suffix without 'cases'."""
    count = read_log(folder, (), optional=("cases",)).get("cases")
    if count is None:
        return [""]
    if not (count >= 1 and count == int(count)):
        raise MeasureError(f"cases is {count:g}, not a positive integer")
    return [str(case) for case in range(1, int(count) + 1)]


def measure(folder):
    labels = case_labels(folder)
    log = read_log(folder, ("iideal", "t_period", "ready_threshold", *(f"t_release{label}" for label in labels)))
    results = []
    for label in labels:
        try:
            wave = read_wave(folder, ("time", *OUTPUTS, "ready"), file_name=f"wave{label}.txt")
            results.append(measure_case(wave, log, f"t_release{label}"))
        except MeasureError as error:
            if label:
                raise MeasureError(f"case {label}: {error}") from None
            raise
    if labels == [""]:
        return results[0]

    figures = {f"{name}_{label}": value for label, result in zip(labels, results) for name, value in result.items()}
    figures.update({name: worst(result[name] for result in results) for name, worst in WORST.items()})
    return figures


def measure_case(wave, log, release_name):
    time = wave["time"]
    release = log[release_name]
    period = positive(log["t_period"], "t_period")
    end = time[-1]

    if not time[0] <= release < end:
        raise MeasureError(
            f"{release_name} ({release * 1e6:g} us) is outside the record ({time[0] * 1e6:g} to {end * 1e6:g} us)")
    if end < release + SETTLE_DELAY:
        raise MeasureError(
            f"the record ends {(end - release) * 1e6:g} us after release, before {SETTLE_DELAY * 1e6:g} us")

    # final values
    final = {name: period_average(time, wave[name], end, FINAL_PERIODS * period)[0] for name in OUTPUTS}
    for name in OUTPUTS:
        positive(final[name], f"final {name}")

    # settling of the period average
    grid = uniform_grid(max(release, time[0] + period), end, period / SAMPLES_PER_PERIOD)
    settled = max(
        settle_time(grid, period_average(time, wave[name], grid, period), final[name], name) for name in OUTPUTS)
    if end < settled + TAIL_PERIODS * period:
        raise MeasureError(
            f"the record ends {(end - settled) / period:.1f} periods after settling, fewer than {TAIL_PERIODS}")

    # READY
    ready = first_rise(time, wave["ready"], log["ready_threshold"], release)
    if ready is None:
        raise MeasureError(f"ready never rises through {log['ready_threshold']:g} V after release")

    delayed = {name: period_average(time, wave[name], release + SETTLE_DELAY, period)[0] for name in OUTPUTS}
    return {
        "iout_error_pct": worst_signed(deviation_pct(final[name], log["iideal"], "iideal") for name in OUTPUTS),
        "settle_error_pct": worst_signed(
            deviation_pct(delayed[name], final[name], f"final {name}") for name in OUTPUTS),
        "settle_us": (settled - release) * 1e6,
        "ready_margin_us": (ready - settled) * 1e6,
        "overshoot_pct": max(overshoot_pct(time, wave[name], final[name], period, release) for name in OUTPUTS),
    }


if __name__ == "__main__":
    sys.exit(main(measure, "measure.wakeup"))
