"""Datasheet curves from the run folders of a signoff run: python3 -m measure.plots SPEC_FOLDER "RUN" OUT_FOLDER"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import steady
from measure.common import MeasureError, read_log, read_wave

CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
OUTPUTS = ("isrc1", "isrc2", "isnk1", "isnk2")


def figure(title, run):
    fig, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.set_title(f"{title}\n{run}", fontsize=9)
    axis.grid(True, alpha=0.3)
    return fig, axis


def stop_time(folder):
    """The time at which ngspice stopped the run with "timestep too small", in us, or None."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if "timestep too small" in line.lower() and "time =" in line:
            return 1e6 * float(line.split("time =")[1].split(",")[0])
    return None


def no_value(folder):
    """Why a run folder gives no value, in a few words for a plot."""
    stop = stop_time(folder)
    return f"stopped at {stop:.2f} us, no value" if stop is not None else "not settled, no value"


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def temperature(spec, run, out):
    fig, axis = figure("Output against f·C·Vref over temperature, worst of four outputs", run)
    for row, corner in enumerate(CORNERS):
        points = []
        for temp in (-40, 27, 125):
            try:
                points.append((temp, steady.measure(spec / "steady" / f"{corner}_temp_{temp}")["iout_error_pct"]))
            except MeasureError:
                reason = no_value(spec / "steady" / f"{corner}_temp_{temp}")
                axis.plot(temp, -0.6 - 0.5 * row, "x", color=COLOURS[corner])
                axis.annotate(f" {corner}: {reason}", (temp, -0.6 - 0.5 * row), color=COLOURS[corner],
                              fontsize=7, ha="right" if temp > 100 else "left", va="center")
        if points:
            axis.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axis.axhspan(-3, 3, color="0.9", zorder=0, label="limit, within 3%")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error (%)")
    axis.legend(fontsize=8)
    save(fig, out / "plot_temperature.png")


def supply(spec, run, out):
    fig, axis = figure("Output change over supply, against the reading at 3.0 V", run)
    for corner in CORNERS:
        found = read_log(spec / "line" / corner, ("vdd_lo", "vdd_hi", "isrc1_lo", "isrc1_hi", "isnk1_lo", "isnk1_hi"))
        for name, style in (("isrc1", "o-"), ("isnk1", "s--")):
            low, high = found[f"{name}_lo"], found[f"{name}_hi"]
            axis.plot([found["vdd_lo"], found["vdd_hi"]], [0, 100 * (high / low - 1)], style, color=COLOURS[corner],
                      label=f"{corner} {name}")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("change (%)")
    axis.legend(fontsize=8)
    save(fig, out / "plot_supply.png")


def compliance(spec, run, out, supplies={"ss_cold": 3.0, "tt": 3.3, "ff_hot": 3.6}):
    fig, axis = figure("Output change over output voltage, against the reading at 1.5 V", run)
    for row, corner in enumerate(CORNERS):
        try:
            found = read_log(spec / "outz" / corner,
                             [f"{name}_{end}" for name in ("isrc1", "isnk1") for end in ("lo", "mid", "hi")])
        except MeasureError:
            reason = no_value(spec / "outz" / corner)
            axis.annotate(f"{corner}: {reason}", (0.02, 0.05 + 0.07 * row), xycoords="axes fraction",
                          color=COLOURS[corner], fontsize=7)
            continue
        for name, style in (("isrc1", "o-"), ("isnk1", "s--")):
            middle = found[f"{name}_mid"]
            voltages = [0.6, 1.5, supplies[corner] - 0.6]
            changes = [100 * (found[f"{name}_{end}"] / middle - 1) for end in ("lo", "mid", "hi")]
            axis.plot(voltages, changes, style, color=COLOURS[corner], label=f"{corner} {name}")
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("change (%)")
    axis.legend(fontsize=8)
    save(fig, out / "plot_compliance.png")


def wakeup(spec, run, out):
    """Case 1 of the wake-up bench at tt, or at the first other corner whose case 1 ran through."""
    skipped = []
    for corner in ("tt", "ff_hot", "ss_cold"):
        folder = spec / "wakeup" / corner
        try:
            found = read_log(folder, ("t_release1",))
            wave = read_wave(folder, ("time", *OUTPUTS, "ready"), file_name="wave1.txt")
        except MeasureError:
            skipped.append(f"{corner}: " + ("stopped by ngspice" if stop_time(folder) is not None else "no record"))
            continue
        # the case's record runs to 170 us; a shorter one is where ngspice stopped it
        if wave["time"][-1] < 169e-6:
            skipped.append(f"{corner}: stopped by ngspice")
            continue
        break
    else:
        raise MeasureError("no corner of the wake-up bench ran its case 1 through")
    time = 1e6 * (wave["time"] - found["t_release1"])
    title = f"Wake-up at {corner}, released 10.25 us into the run (case 1 of the wake-up bench)"
    if skipped:
        title += f"\n{'; '.join(skipped)}"
    fig, axis = figure(title, run)
    for name in OUTPUTS:
        axis.plot(time, 1e6 * np.abs(wave[name]), label=name, linewidth=0.8)
    axis.set_xlabel("time after PD release (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_ylim(0, 1.6)
    ready = axis.twinx()
    ready.plot(time, wave["ready"], color="k", linewidth=0.8, label="READY")
    ready.set_ylabel("READY (V)")
    axis.legend(loc="lower right", fontsize=8)
    ready.legend(loc="upper right", fontsize=8)
    save(fig, out / "plot_wakeup.png")


def loop_gain(spec, run, out):
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    gain_axis.set_title(f"Servo loop gain from the loop break\n{run}", fontsize=9)
    for corner in CORNERS:
        wave = read_wave(spec / "loop" / corner, ("frequency", "tre", "tim"))
        gain = wave["tre"] + 1j * wave["tim"]
        gain_axis.semilogx(wave["frequency"], 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
        phase_axis.semilogx(wave["frequency"], np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
    gain_axis.axhline(0, color="k", linewidth=0.5)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    save(fig, out / "plot_loop.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, run, out = Path(argv[0]), argv[1], Path(argv[2])
    try:
        for plot in (temperature, supply, compliance, wakeup, loop_gain):
            plot(spec, run, out)
    except MeasureError as error:
        print(f"measure.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
