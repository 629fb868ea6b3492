"""Crossover and phase margin of the servo loop in both gears, from the loop-break bench."""

import math
import sys

import numpy as np

from measure.common import MeasureError, main, positive, read_log, read_wave

REFERENCE_TOLERANCE = 0.02
START_PHASE = (-180.0, 45.0)
GEARS = (("", "wave.txt", "iref_dc"), ("_fast", "wave_fast.txt", "iref_fast_dc"))


def check_reference(iref_dc, iideal, what="iref_dc"):
    """The bench resistor must stand for 1/(f*C), or the loop is broken at the wrong bias."""
    error = iref_dc / positive(iideal, "iideal") - 1
    if not abs(error) <= REFERENCE_TOLERANCE:
        raise MeasureError(
            f"{what} is {100 * error:+.2f}% off iideal, beyond {REFERENCE_TOLERANCE:.0%},"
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


def sampled_pole(cz_units, c2_units, period):
    """Poles in Hz of C2 with Rz: the bench's resistor 1/(f*Cz), and the switched Cz it stands for.

    Cz meets C2 once a period and leaves C2/(C2 + Cz) of their difference, which decays
    as a pole at f*ln(1 + Cz/C2)/(2*pi), below the resistor's f*(Cz/C2)/(2*pi). Cc's own
    share of Cz's charge is left out of both, which keeps the correction about half a
    degree on the safe side at 30 kHz.
    """
    ratio = positive(cz_units, "cz_units") / positive(c2_units, "c2_units")
    return ratio / (2 * math.pi * period), math.log1p(ratio) / (2 * math.pi * period)


def gear(frequency, gain, period, poles):
    """Crossover in Hz, phase margin and the two corrections in degrees, for one gear."""
    resistor_pole, switched_pole = poles

    # the switched Cz's pole in place of the resistor's
    jf = 1j * frequency
    corrected = gain * (1 + jf / resistor_pole) / (1 + jf / switched_pole)
    at, phase = crossover(frequency, corrected)
    pole_deg = math.degrees(math.atan(at / switched_pole) - math.atan(at / resistor_pole))

    # The bench stands a resistor in for the switched capacitor, and a resistor has no
    # sampling delay. The switched capacitor acts on the mean of a period, half a period
    # late, so that delay's phase at crossover comes off the margin.
    delay = sampling_delay(at, period)
    return at, 180 + phase - delay, delay, pole_deg


def measure(folder):
    names = ["iideal", "t_period", "cz_units", "c2_units"] + [current for _, _, current in GEARS]
    log = read_log(folder, names)
    for _, _, current in GEARS:
        check_reference(log[current], log["iideal"], current)
    period = positive(log["t_period"], "t_period")
    poles = sampled_pole(log["cz_units"], log["c2_units"], period)

    figures = {}
    for suffix, file_name, _ in GEARS:
        wave = read_wave(folder, ("frequency", "tre", "tim"), file_name=file_name)
        try:
            positive(wave["frequency"][0], "the lowest frequency")
            at, margin, delay, pole_deg = gear(wave["frequency"], wave["tre"] + 1j * wave["tim"], period, poles)
        except MeasureError as error:
            raise MeasureError(f"{file_name}: {error}") from None
        figures[f"crossover{suffix}_khz"] = at / 1e3
        figures[f"phase_margin{suffix}_deg"] = margin
        figures[f"sampling_delay{suffix}_deg"] = delay
        figures[f"sampled_cz{suffix}_deg"] = pole_deg
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "measure.loop"))
