"""Peak-to-peak output ripple with a tone on the supply."""

import sys

import numpy as np

from measure.common import (MIN_ROWS, OUTPUTS, MeasureError, check_settled, main, positive, read_log, read_wave,
                            window_average)

# supply tone of the specification
TONE_HZ = 200e3
TONE_PP = 50e-3
TONE_TOLERANCE = 0.1

FREQUENCY_TOLERANCE = 0.01

# uniform samples for the supply's spectrum
SPECTRUM_POINTS = 4096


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


def check_supply(time, vdd, start, end):
    """The supply must carry the specification's tone, or the figure is clock ripple alone.

    The window holds whole tone periods, so the tone falls on one bin of the spectrum. That bin
    must be the largest, and both it and the raw peak to peak must give 50 mV within 10%. The
    bins are 25 kHz apart in a 40 us window, so the frequency is also taken from the spacing of
    the rising crossings of the mean.
    """
    periods = (end - start) * TONE_HZ
    if not abs(periods - round(periods)) < 1e-6 or round(periods) < 2:
        raise MeasureError(f"the window holds {periods:.4g} periods of {TONE_HZ / 1e3:g} kHz, not a whole number")

    low, high = TONE_PP * (1 - TONE_TOLERANCE), TONE_PP * (1 + TONE_TOLERANCE)
    samples = window_samples(time, vdd, start, end)
    raw_pp = samples.max() - samples.min()
    if not low <= raw_pp <= high:
        raise MeasureError(f"vdd swings {raw_pp * 1e3:.3g} mV peak to peak, not {TONE_PP * 1e3:g} mV within"
                           f" {TONE_TOLERANCE:.0%}")

    grid = start + (end - start) * np.arange(SPECTRUM_POINTS) / SPECTRUM_POINTS
    uniform = np.interp(grid, time, vdd)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean())) * 2 / SPECTRUM_POINTS
    tone_bin = int(round(periods))
    largest = int(np.argmax(spectrum[1:])) + 1
    if largest != tone_bin:
        raise MeasureError(f"the largest tone on vdd is at {largest / (end - start) / 1e3:.4g} kHz,"
                           f" not {TONE_HZ / 1e3:g} kHz")
    centred = uniform - uniform.mean()
    rising = np.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    if rising.size < 2:
        raise MeasureError(f"vdd crosses its mean rising {rising.size} times in the window")
    crossings = grid[rising] + (grid[1] - grid[0]) * centred[rising] / (centred[rising] - centred[rising + 1])
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    if not abs(frequency / TONE_HZ - 1) <= FREQUENCY_TOLERANCE:
        raise MeasureError(f"the tone on vdd repeats at {frequency / 1e3:.4g} kHz, not {TONE_HZ / 1e3:g} kHz")

    tone_pp = 2 * spectrum[tone_bin]
    if not low <= tone_pp <= high:
        raise MeasureError(f"the {TONE_HZ / 1e3:g} kHz tone on vdd is {tone_pp * 1e3:.3g} mV peak to peak, not"
                           f" {TONE_PP * 1e3:g} mV within {TONE_TOLERANCE:.0%}")


def measure(folder):
    log = read_log(folder, ("t_from", "t_to"))
    wave = read_wave(folder, ("time", *OUTPUTS, "vdd"))
    time = wave["time"]
    start, end = log["t_from"], log["t_to"]

    if not end > start:
        raise MeasureError(f"t_to ({end * 1e6:g} us) is not after t_from ({start * 1e6:g} us)")
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"the window {start * 1e6:g} to {end * 1e6:g} us leaves the record"
            f" ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")
    inside = np.count_nonzero((time > start) & (time < end)) + 2
    if inside < MIN_ROWS:
        raise MeasureError(f"only {inside} samples in the window")
    check_supply(time, wave["vdd"], start, end)

    # both halves of the window hold whole tone and clock periods, so they must agree once settled
    middle = (start + end) / 2
    for name in OUTPUTS:
        first, second = window_average(time, wave[name], [middle, end], middle - start)
        check_settled(second, first, f"{name} over {middle * 1e6:g} to {end * 1e6:g} us")

    # the raw waveform, so clock feedthrough counts
    return {"ripple_pp_pct": max(ripple_pp_pct(time, wave[name], start, end, name) for name in OUTPUTS)}


if __name__ == "__main__":
    sys.exit(main(measure, "measure.ripple"))
