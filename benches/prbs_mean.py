"""Mean-mode PRBS7 transient of the channel, started with the loop where the data settles it."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mean import CLOSED, HARMONICS, MEAN_PARTS, OPEN, TBIT, TEDGE
from session import SimulationError, report_fallbacks
from testmode import Channel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perlane import eye, mean_overload, meanloop, meanstart, model  # noqa: E402
from perlane.prbs import PERIOD, prbs7  # noqa: E402

# static sweep steps: fine across the decision, whose integrator current turns over within about
# 2 uA of the mean, and a fraction of the peak-to-peak amplitude beyond
FINE_SPAN = 8e-6
FINE_STEP = 0.25e-6
FINE_FRACTION = 0.02
COARSE_FRACTION = 0.04
# the coarse sweeps step a quarter of their grid and keep the grid's points alone, because at
# fast_cold a whole coarse step into overload lost the held loop in every stepping method
COARSE_SUBSTEPS = 4
# sink gate sweep with the light following the sink, and the span about the mean in which the
# held integrator current is found to cross zero
GATE_SWEEP = (0.3, 2.0, 0.025)
RESIDUAL_SPAN = 4e-6
# the transimpedance is fitted over this fraction of the half amplitude about the mean
SLOPE_FRACTION = 0.1
# the sink's drift is compared from this bit on, because the data's ripple on the sink starts from
# the operating point's dc value in the first bit
DRIFT_FIRST_BIT = 4


# a light source that follows the sink current while vtrack is at 1, so that the tia stays balanced
# whatever the held gate; at 0 it carries nothing and has no small-signal gain
PARTS = MEAN_PARTS + """
vtrack TRACK GND dc 0
btrack VPD PDA i = v(TRACK)*max(-i(vsink), 0)"""


def settled_gate(channel, mean):
    """Sink gate voltage at which the closed loop settles with DC light at the data's mean, found with the loop held.

    Raising the light from the dark with the loop closed failed at fast_hot. In the dark the sink
    carries no current and the comparator chain and transconductor are steered to one side, so no
    device defines MINT, and the point at 50 uA was found neither from there nor from scratch. Here
    MINT and the gate are held throughout. A sweep of the held gate, with the light following the
    sink so that the TIA stays balanced, gives the sink against its gate. A light sweep at the gate
    that sinks the mean then gives the small residual light at which the integrator current is zero,
    and the loop settles where the sink takes the mean less that residual."""
    hold_loop(channel, 0, GATE_SWEEP[0])
    channel.alter("vtrack", 1)
    channel.solve("dc vhold {} {} {}".format(*GATE_SWEEP))
    gate, sink = channel.table("-i(vsink)").T
    channel.alter("vtrack", 0)

    hold_loop(channel, mean, gate_for(gate, sink, mean))
    channel.solve(f"dc ipd {mean - RESIDUAL_SPAN} {mean + RESIDUAL_SPAN} {FINE_STEP}")
    light, output = channel.table("i(vint)").T
    residual = meanloop.crossing(light, output, "the integrator current") - mean
    settled = gate_for(gate, sink, mean - residual)
    print(f"residual light {residual * 1e6:+.4f} uA; sink gate held at {settled:.5f} V, where the loop settles "
          f"with the sink at {(mean - residual) * 1e6:.4f} uA")
    return settled


def gate_for(gate, sink, current):
    """Gate voltage at which the sink takes current, from the tracked sweep."""
    above = np.nonzero(sink >= current)[0]
    if above.size == 0 or above[0] == 0 or sink[above[0] - 1] <= 0:
        raise SimulationError(f"the sink takes {sink.max() * 1e6:.4g} uA at most from {gate[0]:g} to {gate[-1]:g} V, "
                              f"not {current * 1e6:.4g} uA")
    index = above[0]
    # log interpolation, because the small means put the sink below threshold
    fraction = np.log(current / sink[index - 1]) / np.log(sink[index] / sink[index - 1])
    return gate[index - 1] + fraction * (gate[index] - gate[index - 1])


def hold_loop(channel, mean, gate):
    """Hold the sink gate and the integrator at gate, with the light at the data's mean."""
    channel.alter("ipd", mean)
    channel.alter("vhold", gate)
    channel.alter_resistor("rlink", OPEN)
    channel.alter_resistor("rgate", CLOSED)
    channel.alter_resistor("rint", CLOSED)


def data_wave(channel, mean, amplitude, bits):
    """The data about its mean as the TIA passes it, from the ac response of XF - X at the pattern's harmonics."""
    half = SLOPE_FRACTION * amplitude
    channel.solve(f"dc ipd {mean - half} {mean + half} {half}")
    table = channel.table("v(xdut.xf)-v(xdut.x)")
    transimpedance = np.polyfit(table[:, 0], table[:, 1], 1)[0]
    if transimpedance <= 0:
        raise SimulationError(f"XF - X falls with the photocurrent ({transimpedance:.4g} Ohm)")

    fundamental = 1 / (len(bits) * TBIT)
    channel.alter_ac("ipd", 1)
    channel.analyse(f"ac lin {HARMONICS} {fundamental} {HARMONICS * fundamental}")
    response = channel.table("real(v(xdut.xf)-v(xdut.x))", "imag(v(xdut.xf)-v(xdut.x))")
    channel.alter_ac("ipd", 0)
    transfer = (response[:, 1] + 1j * response[:, 2]) / transimpedance
    wave = model.periodic_wave(response[:, 0], transfer, bits, TBIT, TEDGE, amplitude)
    np.savetxt(Path(channel.folder) / "wave.txt", wave, header="light", comments="")
    print(f"transimpedance {transimpedance:.2f} Ohm, data at the TIA from {wave.min() * 1e6:+.3f} to "
          f"{wave.max() * 1e6:+.3f} uA about its mean")
    return wave


def sweep_plan(mean, wave, amplitude):
    """DC sweeps of the light that together cover the whole waveform: fine across the decision, then
    coarse from the mean up and from the mean down.

    A coarse sweep is left out where the fine one already covers it on the same grid, as at small
    amplitudes, because the merge would keep none of its points."""
    coarse = COARSE_FRACTION * 2 * amplitude
    fine = min(FINE_STEP, FINE_FRACTION * 2 * amplitude)
    low, high = meanstart.sweep_span(mean, wave, amplitude, coarse)
    below = np.floor(min(FINE_SPAN, mean - low) / fine + 1e-9)
    above = np.floor(min(FINE_SPAN, high - mean) / fine + 1e-9)
    plan = [(mean - below * fine, mean + above * fine, fine, 1)]
    ratio = coarse / fine
    same_grid = abs(ratio - round(ratio)) < 1e-6
    for end, step in ((high, coarse), (low, -coarse)):
        if not (same_grid and mean - below * fine <= end + 1e-6 * fine and end <= mean + above * fine + 1e-6 * fine):
            plan.append((mean, end, step / COARSE_SUBSTEPS, COARSE_SUBSTEPS))
    return plan


def held_channel(folder, name, mean, channels, gate=None):
    channel = Channel(folder, name, None, PARTS)
    channels.append(channel)
    channel.set_pins(mean=True)
    if gate is None:
        gate = settled_gate(channel, mean)
    hold_loop(channel, mean, gate)
    return channel, gate


def start_light(folder, midpoint, amplitude):
    """Light at the operating point, less the levels' midpoint, that starts the loop where the data settles it.

    The held channel's operating point at the mean is not unique at slow_cold: after the sweep up to
    the top end, a fresh point at the mean found VT 7 mV higher, with every TIA transistor cooler by
    a sixth of its rise. So the sweep down starts in a session of its own, held at the same gate."""
    bits = prbs7(PERIOD)
    mean = midpoint + amplitude * (2 * np.mean(bits) - 1)
    expressions = ("i(vint)", "v(DOUTP)-v(DOUTN)")
    channels, tables = [], []
    try:
        channel, gate = held_channel(folder, "static", mean, channels)
        wave = data_wave(channel, mean, amplitude, bits)
        plan = sweep_plan(mean, wave, amplitude)
        for start, stop, step, stride in plan:
            if step < 0:
                channel.close()
                channel, _ = held_channel(folder, "static_down", mean, channels, gate)
            channel.solve(f"dc ipd {start} {stop} {step}")
            table = channel.table(*expressions)[::stride]
            if abs(table[-1, 0] - stop) > 1e-3 * abs(step):
                raise SimulationError(f"the sweep from {start:.4g} to {stop:.4g} A ends its kept points at {table[-1, 0]:.4g} A")
            tables.append(table)
    finally:
        for channel in channels:
            channel.close()
        report_fallbacks(channels)

    table = meanstart.merged_sweep(*tables)
    np.savetxt(Path(folder) / "static.txt", table, header="light integrator decision", comments="")
    current, output, decision = table.T
    print(f"static sweep from {current[0] * 1e6:.3f} to {current[-1] * 1e6:.3f} uA in {current.size} points, "
          f"{plan[0][2] * 1e6:.3g} uA apart within {FINE_SPAN * 1e6:g} uA of the mean")
    offset = meanstart.start_offset(current, output, wave, bits, amplitude)
    threshold = meanloop.crossing(current, decision, "DOUTP - DOUTN") - meanloop.balance(current, output, wave)
    print(f"plain PRBS7 settles the threshold {threshold * 1e6:+.4f} uA from the data's mean; "
          f"start light {offset * 1e6:+.4f} uA from the levels' midpoint")
    return offset


def run_deck(folder, template, midpoint, amplitude, offset, vce_scan):
    """The transient deck in the run folder, with the corner's header and the start light."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = Path(template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}", f".param tbit={TBIT:g} tedge={TEDGE:g}",
            f".param ipk={amplitude:.6e} imean={midpoint:.6e} istart={offset:.6e}"]
    path = Path(folder) / "run.sp"
    path.write_text("\n".join(head + body) + "\n")
    if vce_scan:
        nets = meanstart.scanned_nets(path, ROOT)
        saves = [f".save v({net})" for net in nets]
        path.write_text("\n".join(head + saves + body) + "\n")
        print(f"{len(nets)} collector and emitter nets saved for the Vce scan")
    return path


def transient(folder, deck):
    log = Path(folder) / "transient.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("circuit:"):
            continue
        if "error" in lowered or "aborted" in lowered or "too small" in lowered:
            raise SimulationError(f"ngspice: {line} (see {log.name})")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} (see {log.name})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="transient deck, which takes tbit, tedge, ipk, imean and istart")
    parser.add_argument("peak_to_peak", type=float, help="unipolar light from 0 to this, in A")
    parser.add_argument("--vce", action="store_true", help="keep every npn13G2 terminal for the Vce scan")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    amplitude = midpoint = args.peak_to_peak / 2
    try:
        offset = start_light(folder, midpoint, amplitude)
        deck = run_deck(folder, ROOT / args.deck, midpoint, amplitude, offset, args.vce)
        transient(folder, deck)
        if args.vce:
            figures = mean_overload.measure(folder, ROOT)
        else:
            figures = eye.measure(folder, "xdut.")
        columns = eye.read_wave(folder / "prbs_wave.txt")
        tbit, _, _ = eye.read_info(folder / "prbs_info.txt")
        first, last, drift = meanstart.sink_drift(columns["time"], -eye.column(columns, "i(vsink)"), tbit,
                                                  DRIFT_FIRST_BIT, PERIOD)
    except (SimulationError, meanloop.DataError, model.ModelError, eye.DataError) as error:
        print(f"prbs_mean: {error}", file=sys.stderr)
        return 1
    print(f"sink over the period from bit {DRIFT_FIRST_BIT} {first * 1e6:.4f} uA, over the last whole period "
          f"{last * 1e6:.4f} uA")
    print(f"start_ua = {offset * 1e6:.5f}")
    print(f"sink_drift_ua = {drift * 1e6:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
