"""Crossover and phase margin of the servo loop from the loop-break bench."""

import sys

import numpy as np

from measure.common import MeasureError, main, positive, read_log, read_wave

REFERENCE_TOLERANCE = 0.02
START_PHASE = (-180.0, 45.0)


def check_reference(iref_dc, iideal):
    """The bench resistor must stand for 1/(f*C), or the loop is broken at the wrong bias."""
    error = iref_dc / positive(iideal, "iideal") - 1
    if not abs(error) <= REFERENCE_TOLERANCE:
        raise MeasureError(
            f"iref_dc is {100 * error:+.2f}% off iideal, beyond {REFERENCE_TOLERANCE:.0%},"
            " so the bench resistor does not stand for 1/(f*C)")


def crossover(frequency, gain):
    """Frequency at which |T| falls through 1, and the unwrapped phase there in degrees.

    Both are interpolated linearly in log frequency.
    """
    if not np.abs(gain).min() > 0:
        raise MeasureError(f"T is zero at {frequency[np.argmin(np.abs(gain))]:g} Hz")
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # A sign slip in the bench turns the phase by 180 degrees and would read as a large
    # margin, so we refuse a loop that does not start between an integrator and the real axis.
    if not START_PHASE[0] < phase[0] < START_PHASE[1]:
        raise MeasureError(f"the phase of T is {phase[0]:.1f} deg at {frequency[0]:g} Hz; is the loop sign right?")
    if not level[0] > 0:
        raise MeasureError(f"|T| is {np.exp(level[0]):.3g} at the lowest frequency, {frequency[0]:g} Hz")

    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not crossings.size:
        raise MeasureError(f"|T| never falls to 1 up to {frequency[-1]:g} Hz")
    if crossings.size > 1:
        where = ", ".join(f"{frequency[k] / 1e3:.3g}" for k in crossings)
        raise MeasureError(f"|T| crosses 1 {crossings.size} times (near {where} kHz)")

    k = crossings[0]
    fraction = level[k] / (level[k] - level[k + 1])
    log_frequency = np.log(frequency)
    at = np.exp(log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
    return at, phase[k] + fraction * (phase[k + 1] - phase[k])


def sampling_delay(frequency, period):
    """Phase in degrees of a half-period delay at frequency."""
    return 360 * frequency * period / 2


def measure(folder):
    log = read_log(folder, ("iideal", "iref_dc", "t_period"))
    check_reference(log["iref_dc"], log["iideal"])
    period = positive(log["t_period"], "t_period")

    wave = read_wave(folder, ("frequency", "tre", "tim"))
    positive(wave["frequency"][0], "the lowest frequency")
    frequency, phase = crossover(wave["frequency"], wave["tre"] + 1j * wave["tim"])

    # The bench stands a resistor in for the switched capacitor, and a resistor has no
    # sampling delay. The switched capacitor acts on the mean of a period, half a period
    # late, so that delay's phase at crossover comes off the margin.
    delay = sampling_delay(frequency, period)
    return {"crossover_khz": frequency / 1e3, "phase_margin_deg": 180 + phase - delay, "sampling_delay_deg": delay}


if __name__ == "__main__":
    sys.exit(main(measure, "measure.loop"))
