"""Start light of a mean-mode PRBS transient at the data's own settled point, and the sink's drift over the run."""

import numpy as np

from perlane import meanloop, vce

# the static sweep reaches this fraction of the half amplitude beyond the data waveform
SWEEP_MARGIN = 0.05


def start_offset(current, output, wave, bits, amplitude):
    """DC light minus the levels' midpoint that leaves the loop where the data settles it.

    current and output are the integrator current against DC light with the loop held, and wave is
    the data about its own mean as the TIA passes it, for levels of midpoint plus and minus amplitude.
    A DC light settles the loop where output crosses zero, and the data where its average over wave
    is zero, so the DC light must differ from the data's mean by the distance between the two."""
    bits = np.asarray(bits, dtype=bool)
    if bits.size == 0 or bits.all() or not bits.any():
        raise meanloop.DataError("the pattern needs both levels")
    if not amplitude > 0:
        raise meanloop.DataError(f"the amplitude must be positive: {amplitude!r}")
    pattern_mean = amplitude * (2 * bits.mean() - 1)
    dc_point = meanloop.crossing(current, output, "the integrator current")
    return pattern_mean + dc_point - meanloop.balance(current, output, wave)


def sweep_span(centre, wave, amplitude, step):
    """Ends of a DC sweep on a grid of step about centre that covers centre + wave with a margin."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size == 0 or not np.all(np.isfinite(wave)):
        raise meanloop.DataError("the data waveform is empty or not finite")
    if not step > 0 or not amplitude > 0:
        raise meanloop.DataError("the step and the amplitude must be positive")
    margin = SWEEP_MARGIN * amplitude
    below = np.ceil((margin - wave.min()) / step)
    above = np.ceil((margin + wave.max()) / step)
    return centre - below * step, centre + above * step


def merged_sweep(*tables, tolerance=1e-6):
    """Rows of several DC sweeps of one source, in either direction, as one rising sweep.

    Points closer than tolerance times the whole span count as one, and the earlier table's row is kept."""
    if not tables:
        raise meanloop.DataError("no sweep to merge")
    tables = [np.asarray(table, dtype=float) for table in tables]
    if any(table.ndim != 2 or table.shape[1] < 2 or table.shape[1] != tables[0].shape[1] for table in tables):
        raise meanloop.DataError("every sweep needs the same columns, a scale first")
    rows = np.vstack(tables)
    if not np.all(np.isfinite(rows)):
        raise meanloop.DataError("a value is not finite")
    order = np.argsort(rows[:, 0], kind="stable")
    rows = rows[order]
    gap = tolerance * (rows[-1, 0] - rows[0, 0])
    kept = [0]
    for index in range(1, rows.shape[0]):
        if rows[index, 0] - rows[kept[-1], 0] > gap:
            kept.append(index)
        elif order[index] < order[kept[-1]]:
            kept[-1] = index
    return rows[kept]


def sink_drift(time, sink, tbit, first, period):
    """Mean sink current over the whole period from bit first and over the last whole period of the run,
    and the drift between the two scaled to one period.

    The pattern repeats, so the ripple of the data is the same in both windows and only the drift
    differs. A loop that starts where the data settles it keeps both the same."""
    time, sink = np.asarray(time, dtype=float), np.asarray(sink, dtype=float)
    if time.ndim != 1 or time.shape != sink.shape or time.size < 3:
        raise meanloop.DataError("the time and sink columns need one dimension and equal lengths")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(sink)) or np.any(np.diff(time) <= 0):
        raise meanloop.DataError("the time column does not rise, or a value is not finite")
    if period < 1 or first < 0 or not tbit > 0:
        raise meanloop.DataError(f"bad period {period!r}, first bit {first!r} or bit time {tbit!r}")
    end = int(np.floor(time[-1] / tbit + 1e-6))
    gap = end - period - first
    if gap < 1:
        raise meanloop.DataError(f"the run of {end} bits holds no second period of {period} after bit {first}")
    averages = []
    for start_bit in (first, end - period):
        start, stop = start_bit * tbit, min((start_bit + period) * tbit, time[-1])
        if time[0] > start:
            raise meanloop.DataError(f"the run from {time[0]:.4g} s misses {start:.4g} s")
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, sink)
        averages.append(np.trapezoid(values, points) / (stop - start))
    return averages[0], averages[1], (averages[1] - averages[0]) * period / gap


def scanned_nets(deck, root):
    """Every collector and emitter net of the deck's npn13G2 instances, as ngspice names them."""
    try:
        subcircuits, top = vce.read_netlist(deck, root)
        devices = vce.bipolars(subcircuits, top)
    except vce.DataError as error:
        raise meanloop.DataError(str(error)) from error
    if not devices:
        raise meanloop.DataError(f"{deck} holds no npn13G2")
    return sorted({net for _, collector, emitter in devices for net in (collector, emitter) if net != "0"})
