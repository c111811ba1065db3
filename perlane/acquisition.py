"""Settle time of the mean-cancellation loop's acquisition with data, from a transient of the sink current.

The data's own settled point is the sink current averaged over the whole PRBS7 periods that fit into
the last WINDOW_S of the run. It counts only if it is flat: the averages over the two halves of that
window may differ by at most FLAT_FRACTION of the tolerance. The tolerance is 0.5 uA or 2 % of the
settled point, whichever is larger. The settle time runs from the light's arrival to the end of the
last PRBS7 period, taken as a sliding window one period long, whose average lies outside the
tolerance; the sliding average's last exit from the band is interpolated between samples.
"""

import os
import sys
from pathlib import Path

import numpy as np

from perlane.eye import DataError, read_numbers, read_wave
from perlane.prbs import PERIOD, prbs7

# the bit time and edge of the acquisition testbenches' table source, which takes literal points
TBIT_S = 200e-12
TEDGE_S = 25e-12
WINDOW_S = 4e-6
FLAT_FRACTION = 0.25
ABSOLUTE_TOLERANCE_A = 0.5e-6
RELATIVE_TOLERANCE = 0.02


def tolerance(settled):
    """Half width of the settling band about a settled sink current, in A."""
    return max(ABSOLUTE_TOLERANCE_A, RELATIVE_TOLERANCE * abs(settled))


def _check(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise DataError("time and current must be one-dimensional and of one length")
    if len(time) < 2:
        raise DataError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise DataError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not rise at every sample")
    return time, current


def _integral(time, current):
    """Running trapezoidal integral of current over time, zero at the first sample."""
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def sliding_average(time, current, period):
    """Average of current over [t - period, t] at every sample t at least one period after the first.

    Returns the window ends and the averages."""
    time, current = _check(time, current)
    if period <= 0:
        raise DataError("the averaging period must be positive")
    ends = time[time >= time[0] + period]
    if len(ends) == 0:
        raise DataError("the run is shorter than one averaging period")
    integral = _integral(time, current)
    return ends, (np.interp(ends, time, integral) - np.interp(ends - period, time, integral)) / period


def settled_point(time, current, period, window=WINDOW_S):
    """Sink current averaged over the whole periods in the last window of the run, and the drift
    between the averages of the window's two halves (later minus earlier)."""
    time, current = _check(time, current)
    halves = int(window / period) // 2
    if halves < 1:
        raise DataError("the settling window holds fewer than two periods")
    start = time[-1] - 2 * halves * period
    if start < time[0]:
        raise DataError("the run is shorter than the settling window")
    integral = _integral(time, current)
    edges = np.interp([start, start + halves * period, time[-1]], time, integral)
    early, late = np.diff(edges) / (halves * period)
    return (early + late) / 2, late - early


def settle_time(time, current, period, start, window=WINDOW_S):
    """Time from start until the one-period average of current stays within the tolerance of the
    data's own settled point. Returns the settle time, the settled point and its drift.

    A settled point that is not flat, a run that never reaches the band or a start outside the run
    raises DataError."""
    time, current = _check(time, current)
    if not time[0] <= start < time[-1]:
        raise DataError(f"start {start:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if time[-1] - start < window + period:
        raise DataError("the run after the start is shorter than the settling window and one period")
    settled, drift = settled_point(time, current, period, window)
    band = tolerance(settled)
    if abs(drift) > FLAT_FRACTION * band:
        raise DataError(f"the settled point {settled * 1e6:.4g} uA is not flat: its halves differ by "
                        f"{drift * 1e6:.3g} uA, more than {FLAT_FRACTION:g} of the {band * 1e6:.3g} uA tolerance")
    after = time >= start
    ends, averages = sliding_average(time[after], current[after], period)
    error = np.abs(averages - settled) - band
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return ends[0] - start, settled, drift
    last = outside[-1]
    if last == len(ends) - 1:
        raise DataError("the one-period average is outside the band at the end of the run")
    # the sliding average returns into the band between the last sample outside and the next one
    fraction = error[last] / (error[last] - error[last + 1])
    return ends[last] + fraction * (ends[last + 1] - ends[last]) - start, settled, drift


def table_source(name, plus, minus, tbit=TBIT_S, tedge=TEDGE_S):
    """SPICE lines of a behavioural voltage source of one PRBS7 period, -1 for a zero and +1 for a
    one, repeated, with linear edges.

    It gives the same wave as the period source of perlane.prbs, but as a table of time folded into
    one period, which sets no breakpoint at the edges: after each breakpoint ngspice cuts its step
    to a tenth of the distance to the next one, which cost about ten steps a bit even in the dark.
    Time zero is the centre of the first bit."""
    bits = prbs7(PERIOD)
    period = PERIOD * tbit
    level = {1: "1", 0: "-1"}
    points = [f"0 {level[bits[0]]}"]
    for k in range(1, PERIOD + 1):
        before, after = bits[k - 1], bits[k % PERIOD]
        if before != after:
            centre = (k - 0.5) * tbit
            points.append(f"{centre - tedge / 2:.6g} {level[before]} {centre + tedge / 2:.6g} {level[after]}")
    points.append(f"{period:.6g} {level[bits[0]]}")
    lines = [f"{name} {plus} {minus} v = pwl(time - {period:.6g}*floor(time/{period:.6g}),"]
    lines += [f"+ {point.replace(' ', ', ')}," for point in points[:-1]]
    lines.append(f"+ {points[-1].replace(' ', ', ')})")
    return lines


def table_text():
    lines = [
        "* generated by perlane/acquisition.py (python3 -m perlane.acquisition --table), do not edit",
        f"* one prbs7 period at {TBIT_S * 1e12:g} ps a bit with {TEDGE_S * 1e12:g} ps edges, -1 for a zero and +1 for",
        "* a one, repeated, as a table that sets no breakpoints",
    ]
    lines += table_source("bprbs", "PRBS", "GND")
    return "\n".join(lines) + "\n"


def guard_source(name, plus, minus, tbit=TBIT_S, tedge=TEDGE_S):
    """SPICE lines of a voltage source that drives nothing and sets one breakpoint at the start of
    every edge of the table source, repeated.

    ngspice lands a step on each breakpoint and cuts the next one to a tenth of the step before,
    so each rise and fall of the light reaches the channel over several small steps."""
    bits = prbs7(PERIOD)
    points = ["0 0"]
    level = 0
    for k in range(1, PERIOD + 1):
        if bits[k - 1] != bits[k % PERIOD]:
            level = 1 - level
            points.append(f"{(k - 0.5) * tbit - tedge / 2:.6g} {level}")
    if level != 0:
        raise ValueError("the guard must end a period at its starting level")
    points.append(f"{PERIOD * tbit:.6g} 0")
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ ) r=0")
    return lines


def guard_text():
    lines = [
        "* generated by perlane/acquisition.py (python3 -m perlane.acquisition --guard), do not edit",
        "* a source that drives only its load and sets a breakpoint at the start of every edge of the",
        "* prbs7 table, repeated",
    ]
    lines += guard_source("vguard", "GUARD", "GND")
    lines.append("rguard GUARD GND 1k")
    return "\n".join(lines) + "\n"


def read_info(path):
    """tbit, ton, mean and amplitude as the acquisition deck echoed them."""
    found = read_numbers(path, ("tbit", "ton", "mean", "amplitude"))
    if found["tbit"] <= 0 or found["ton"] < 0:
        raise DataError(f"{path}: tbit must be positive and ton not negative")
    return found


def measure(folder):
    """Figures of one acquisition run folder, currents in uA and times in us."""
    folder = Path(folder)
    info = read_info(folder / "acquisition_info.txt")
    columns = read_wave(folder / "acquisition_data.txt")
    if "i(vsink)" not in columns:
        raise DataError(f"{folder / 'acquisition_data.txt'} has no i(vsink) column")
    # the sink takes current out of IN, which flows into vsink's negative node
    sink = -columns["i(vsink)"]
    period = PERIOD * info["tbit"]
    settle, settled, drift = settle_time(columns["time"], sink, period, info["ton"])
    return {
        "settle_time_us": settle * 1e6,
        "settled_sink_ua": settled * 1e6,
        "settled_drift_ua": drift * 1e6,
        "tolerance_ua": tolerance(settled) * 1e6,
        "mean_light_ua": info["mean"] * 1e6,
        "run_us": (columns["time"][-1] - info["ton"]) * 1e6,
    }


def main():
    writers = {"--table": table_text, "--guard": guard_text}
    if sys.argv[1:2] and sys.argv[1] in writers:
        if len(sys.argv) != 3:
            print(f"acquisition: {sys.argv[1]} takes the output file", file=sys.stderr)
            return 2
        Path(sys.argv[2]).write_text(writers[sys.argv[1]]())
        return 0
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("acquisition: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except DataError as error:
        print(f"acquisition: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
