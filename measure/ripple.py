"""Peak-to-peak output ripple with a tone on the supply."""

import sys

import numpy as np

from measure.common import (MIN_ROWS, OUTPUTS, MeasureError, main, positive, read_log, read_wave,
                            window_average)


def window_samples(time, values, start, end):
    """Raw samples inside [start, end], with the record interpolated at both ends."""
    inside = (time > start) & (time < end)
    return np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))


def ripple_pp_pct(time, values, start, end, name):
    samples = window_samples(time, values, start, end)
    if samples.size < MIN_ROWS:
        raise MeasureError(f"only {samples.size} samples of {name} in the window")
    mean = window_average(time, values, end, end - start)[0]
    return 100 * (samples.max() - samples.min()) / positive(mean, f"mean of {name}")


def measure(folder):
    log = read_log(folder, ("t_from", "t_to"))
    wave = read_wave(folder, ("time", *OUTPUTS))
    time = wave["time"]
    start, end = log["t_from"], log["t_to"]

    if not end > start:
        raise MeasureError(f"t_to ({end * 1e6:g} us) is not after t_from ({start * 1e6:g} us)")
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"the window {start * 1e6:g} to {end * 1e6:g} us leaves the record"
            f" ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")

    # the raw waveform, so clock feedthrough counts
    return {"ripple_pp_pct": max(ripple_pp_pct(time, wave[name], start, end, name) for name in OUTPUTS)}


if __name__ == "__main__":
    sys.exit(main(measure, "measure.ripple"))
