"""Mean-cancellation mode of one die after the production trim: the RSSI output against the mean
photocurrent, and the decision threshold under balanced data."""

import os
import sys
from pathlib import Path

import numpy as np

from session import SimulationError, report_fallbacks
from testmode import LSB_TEMP_C, Channel, production_read

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perlane import meanloop, model  # noqa: E402
from perlane.prbs import PERIOD, prbs7  # noqa: E402

TBIT = 200e-12
TEDGE = 25e-12
AMPLITUDE = 10e-6
DATA_MEAN = 10e-6
# 1 uA steps, because with the loop closed a step from 5 to 10 uA lost the continuation at fast_cold
# and the point then failed from scratch, where 1 uA steps followed the loop to 250 uA
RSSI_SWEEP = (5e-6, 250e-6, 1e-6)
STATIC_SWEEP = (-20e-6, 40e-6, 0.2e-6)
HARMONICS = 512
HOLD_SPAN = 0.03
HOLD_STEP = 2e-4
OPEN = 1e15
CLOSED = 1e-3

# the integrator joins the sink gate through rlink in the receiver's way, or both are held at
# vhold through rgate and rint, with the integrator's output current read by vint
MEAN_PARTS = """\
vsink MOUT IN 0
vhold HOLD GND dc 0
rlink MINT MGATE 1m
rgate MGATE HOLD 1e15
vint MINT MINTH 0
rint MINTH HOLD 1e15
vrssi RSSI RSSIL 0
rrssi RSSIL GND 60k
.save i(vsink) i(vint) i(vrssi) v(MINT) v(xdut.x) v(xdut.xf)"""


def trim_code(folder, temp_c, channels):
    """TRIM of the production trim, in a session at the wafer-test temperature of the same corner."""
    channel = Channel(folder, "trim", LSB_TEMP_C, MEAN_PARTS)
    channels.append(channel)
    untrimmed, _, trim_read, trim = production_read(channel, folder)
    if temp_c == LSB_TEMP_C:
        return trim, channel
    channel.close()
    print(f"last read at TRIM {trim_read}, new TRIM {trim} at {LSB_TEMP_C:g} C")
    return trim, None


def rssi(channel, folder):
    channel.solve("dc ipd {} {} {}".format(*RSSI_SWEEP))
    table = channel.table("i(vrssi)", "i(vsink)", "v(MINT)")
    light, output, sink, gate = table[:, 0], table[:, 1], -table[:, 2], table[:, 3]
    np.savetxt(Path(folder) / "rssi.txt", np.column_stack([light, output, sink]), header="light rssi sink",
               comments="")
    fraction, worst_light, worst_error = meanloop.rssi_error(light, output)
    print(f"RSSI from {light[0] * 1e6:g} to {light[-1] * 1e6:g} uA of light: worst at {worst_light * 1e6:.4g} uA, "
          f"{worst_error * 1e6:+.5f} uA, {fraction:.4f} of the allowed error; sink at the ends "
          f"{sink[0] * 1e6:.4f} and {sink[-1] * 1e6:.4f} uA")
    point = np.argmin(np.abs(light - DATA_MEAN))
    if abs(light[point] - DATA_MEAN) > 1e-3 * DATA_MEAN:
        raise SimulationError(f"the RSSI sweep passes no point at {DATA_MEAN * 1e6:g} uA")
    return fraction, gate[point], sink[point]


def open_loop(channel, gate, sink):
    """Hold the integrator and the sink gate at the voltage that the loop settled at with the data's mean.

    The settled gate comes from the RSSI sweep, whose points follow one another, because an
    operating point from scratch with the loop closed failed at one mismatch sample in both tries."""
    channel.alter("ipd", DATA_MEAN)
    channel.alter("vhold", gate)
    channel.alter_resistor("rlink", OPEN)
    channel.alter_resistor("rgate", CLOSED)
    channel.alter_resistor("rint", CLOSED)

    # the held voltage where the integrator current is zero, found again with the loop open,
    # because an operating point that needed a recovery session may differ slightly
    low, high, step = gate - HOLD_SPAN, gate + HOLD_SPAN, HOLD_STEP
    channel.solve(f"dc vhold {low} {high} {step}")
    table = channel.table("i(vint)")
    held = meanloop.crossing(table[:, 0], table[:, 1], "the integrator current")
    channel.alter("vhold", held)
    channel.solve("op")
    print(f"loop settled with the sink at {sink * 1e6:.4f} uA and its gate at {gate:.5f} V; held at "
          f"{held:.5f} V, the integrator takes {channel.value('i(vint)') * 1e9:.3f} nA")


def threshold(channel):
    """Threshold minus the mean photocurrent for balanced PRBS7 data at 20 uA peak to peak.

    The DC sweep with the loop held gives the integrator current and the decision against the
    photocurrent. The data, as the TIA passes it, comes from the ac response of XF - X at the
    harmonics of the pattern, divided by the DC transimpedance, and the loop settles where the
    integrator current averages to zero over it."""
    # two sweeps out from the data's mean, where the loop was held, rather than one from the far end
    low, high, step = STATIC_SWEEP
    columns = ("i(vint)", "v(DOUTP)-v(DOUTN)", "v(xdut.xf)-v(xdut.x)")
    channel.solve(f"dc ipd {DATA_MEAN} {low} {-step}")
    below = channel.table(*columns)
    channel.solve(f"dc ipd {DATA_MEAN} {high} {step}")
    above = channel.table(*columns)
    table = np.vstack([below[::-1], above[1:]])
    current, output, decision, tia = table.T
    np.savetxt(Path(channel.folder) / "static.txt", table, header="light integrator decision tia", comments="")
    transimpedance = np.polyfit(current, tia, 1)[0]
    if transimpedance <= 0:
        raise SimulationError(f"XF - X falls with the photocurrent ({transimpedance:.4g} Ohm)")
    channel.alter("ipd", DATA_MEAN)

    bits = meanloop.balanced_prbs7()
    fundamental = 1 / (len(bits) * TBIT)
    channel.alter_ac("ipd", 1)
    channel.analyse(f"ac lin {HARMONICS} {fundamental} {HARMONICS * fundamental}")
    response = channel.table("real(v(xdut.xf)-v(xdut.x))", "imag(v(xdut.xf)-v(xdut.x))")
    channel.alter_ac("ipd", 0)
    frequency = response[:, 0]
    transfer = (response[:, 1] + 1j * response[:, 2]) / transimpedance
    wave = model.periodic_wave(frequency, transfer, bits, TBIT, TEDGE, AMPLITUDE)
    error = meanloop.threshold_error(current, output, decision, wave)

    # plain prbs7, for its disparity of one bit, from the same response between the harmonics
    plain = prbs7(PERIOD)
    plain_frequency = np.arange(1, int(frequency[-1] * len(plain) * TBIT) + 1) / (len(plain) * TBIT)
    plain_transfer = np.interp(plain_frequency, frequency, transfer.real) + 1j * np.interp(
        plain_frequency, frequency, transfer.imag)
    plain_wave = model.periodic_wave(plain_frequency, plain_transfer, plain, TBIT, TEDGE, AMPLITUDE)
    plain_error = meanloop.threshold_error(current, output, decision, plain_wave)
    print(f"transimpedance {transimpedance:.2f} Ohm, decision at {meanloop.crossing(current, decision, 'DOUTP - DOUTN') * 1e6:.4f} uA, "
          f"threshold minus mean {error * 1e6:+.4f} uA for balanced data, {plain_error * 1e6:+.4f} uA for plain PRBS7")
    return error, plain_error


# every error that ends a mean-mode testbench with no figure
ERRORS = (SimulationError, meanloop.DataError, model.ModelError)


def mean_mode(channel, folder, trim):
    """The trimmed die with MEAN high: the worst RSSI error, and the threshold minus the mean for
    balanced and for plain PRBS7."""
    channel.set_pins(trim=trim, mean=True)
    fraction, gate, sink = rssi(channel, folder)
    open_loop(channel, gate, sink)
    error, plain_error = threshold(channel)
    return fraction, error, plain_error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    channels = []
    try:
        trim, channel = trim_code(folder, temp_c, channels)
        if channel is None:
            channel = Channel(folder, "mean", None, MEAN_PARTS)
            channels.append(channel)
        fraction, error, plain_error = mean_mode(channel, folder, trim)
    except ERRORS as error:
        print(f"mean: {error}", file=sys.stderr)
        return 1
    finally:
        for channel in channels:
            channel.close()
        report_fallbacks(channels)
    print(f"trim = {trim}")
    print(f"rssi_error = {fraction:.5f}")
    print(f"threshold_ua = {error * 1e6:.5f}")
    print(f"threshold_prbs7_ua = {plain_error * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
