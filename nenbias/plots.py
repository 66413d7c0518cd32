"""Plots for the README from the folder of a whole signoff run.

    python3 -m nenbias.plots [build/signoff/nenbias/spec] [doc/plots]
"""

import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nenbias import phase  # noqa: E402

LIMITS = Path("signoff/nenbias.limits.toml")


def corner_supplies():
    """Corner name -> supply, in the order of the limits file."""
    with LIMITS.open("rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


def states_plot(run, out):
    figure, (constellation, errors) = plt.subplots(1, 2, figsize=(8, 3.6))
    for corner, vdd in corner_supplies().items():
        rows = phase.read_table(run / "states" / corner / "states.dat", extra=("idd_ua",))
        states = phase.states_from(rows, vdd)
        figures = phase.summary(states)
        points = [phase.vector(*states[k]) for k in range(16)]
        constellation.plot([x for x, _ in points], [y for _, y in points], "o", ms=4, label=corner)
        errors.plot(range(16), [figures["errors"][k] for k in range(16)], "o-", ms=3, label=corner)
    for k in range(16):
        angle = math.radians(phase.ideal_phase(k))
        constellation.plot([0, 11 * math.cos(angle)], [0, 11 * math.sin(angle)], color="0.85", lw=0.6, zorder=0)
    constellation.set_aspect("equal")
    constellation.set_xlabel("I (uA, signed)")
    constellation.set_ylabel("Q (uA, signed)")
    constellation.legend(fontsize=7, loc="center")
    errors.axhline(0, color="0.6", lw=0.6)
    errors.set_xlabel("phase word k")
    errors.set_ylabel("phase error (deg)")
    errors.set_xticks(range(0, 16, 3))
    figure.tight_layout()
    figure.savefig(out / "states.png", dpi=90)


def tracking_curve(temp, current):
    """Temperatures in rising order, and the full scale's deviation from T/300 there in percent.

    The reference is the full scale at 27 C, interpolated between sweep points as the tempco bench
    takes it. The bench sweeps down from 85 C, and np.interp needs rising points, so the sweep is
    sorted first.
    """
    order = np.argsort(temp)
    temp, current = np.asarray(temp, dtype=float)[order], np.asarray(current, dtype=float)[order]
    reference = np.interp(27.0, temp, current)
    return temp, (current / (reference * (temp + 273.15) / 300.15) - 1) * 100


def printed_figure(log, name):
    """The last value that a bench printed as 'name = number'."""
    values = [line.split("=", 1)[1] for line in Path(log).read_text().splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if not values:
        raise ValueError(f"{log} prints no {name}")
    return float(values[-1].split()[0])


def tempco_plot(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in corner_supplies():
        folder = run / "tempco" / corner
        data = np.loadtxt(folder / "tempco.dat", skiprows=1)
        temp, error = tracking_curve(data[:, 0], data[:, 1])
        # The curve must agree with the bench's own figure, or the picture shows something else.
        # The bench runs through nenbias.settled, whose second pass logs to bench.log.
        bench = printed_figure(folder / "bench.log", "tracking_i_pct")
        if abs(np.max(np.abs(error)) - bench) > 0.005:
            raise ValueError(f"{corner}: the plotted tracking peaks at {np.max(np.abs(error)):.4f}%, "
                             f"the bench printed {bench}%")
        axis.plot(temp, error, label=corner)
    axis.axhline(0, color="0.6", lw=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("I full scale against T/300 (%)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "tempco.png", dpi=90)


def wake_axes(time, currents, final_at, window):
    """Both delivered currents against time with the 1% bands of their final values."""
    figure, axis = plt.subplots(figsize=(5, 3.2))
    finals = []
    for current, name in zip(currents, ("iout_i", "iout_q")):
        final = np.interp(final_at, time, current)
        finals.append(final)
        line, = axis.plot(time[window], current[window], label=name)
        axis.axhspan(0.99 * final, 1.01 * final, color=line.get_color(), alpha=0.15, lw=0)
    axis.axvline(0, color="0.6", lw=0.6)
    axis.set_ylim(0, 1.25 * max(finals))
    axis.set_ylabel("delivered current (uA)")
    return figure, axis


def settle_plot(run, out, corner="typical"):
    """The first strobe of the settle bench, word 0 to word 3, with the 1% bands of the final values."""
    data = np.loadtxt(run / "settle" / corner / "settle.dat", skiprows=1)
    time_ns, current_i, current_q = (data[:, 0] - 4e-6) * 1e9, data[:, 1] * 1e6, data[:, 3] * 1e6
    # The switch gates' edge feedthrough reaches tens of uA for under a nanosecond, so the axis is
    # clipped to the currents themselves.
    figure, axis = wake_axes(time_ns, (current_i, current_q), 1400.0, (time_ns > -50) & (time_ns < 400))
    axis.set_xlabel("time from the strobe edge (ns)")
    axis.set_title(f"word 0 to word 3, {corner} (edge feedthrough clipped)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "settle.png", dpi=90)


def powerdown_plot(run, out, corner="typical", temp=-40):
    """The last wake of the power-down bench, pd falling at 84 us with word 2 latched in power-down."""
    folder = run / "powerdown" / f"{corner}_temp_{temp}"
    data = np.loadtxt(folder / "powerdown.dat", skiprows=1)
    time_us, current_i, current_q = data[:, 0] * 1e6 - 84.0, data[:, 1] * 1e6, data[:, 3] * 1e6
    figure, axis = wake_axes(time_us, (current_i, current_q), 22.5, (time_us > -1) & (time_us < 8))
    wake = printed_figure(folder / "run.log", "wake_us")
    axis.axvline(wake, color="0.3", lw=0.6, ls="--")
    axis.set_xlabel("time from pd falling (us)")
    axis.set_title(f"wake at word 2, {corner} {temp} C, wake {wake:.2f} us (dashed)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "powerdown.png", dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0] if argv else "build/signoff/nenbias/spec")
    out = Path(argv[1] if len(argv) > 1 else "doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    states_plot(run, out)
    tempco_plot(run, out)
    settle_plot(run, out)
    powerdown_plot(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
