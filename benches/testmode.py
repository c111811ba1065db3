"""Test-mode prediction of the decision threshold against the photocurrent sweep."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from session import Session, SimulationError, corner_header, report_fallbacks, zero_crossing

ROOT = Path(__file__).resolve().parent.parent
LSB_TEMP_C = 27.0
# 15 trim codes move the threshold by about 3 uA at 27 C
TRIM_SHIFT = 15
SWEEP_UA = 14.0
COARSE_STEP_UA = 0.25
FINE_SPAN_UA = 0.3
FINE_STEP_UA = 0.01
MAX_READS = 3
READ_STEP = "1n"
READ_TIME = "300n"
READ_MAX_STEP = "5n"

DECK = """\
test mode of the channel, driven by a tester script
.include {header}
.include {netlist}
.include {root}/netlist/receiver.spice

vcc VCC GND {{vdd}}

* photodiode, 0.25 pf with 20 ohm in series
cpd PDA VPD 0.25p
rpd PDA IN 20
ipd VPD PDA dc 0 ac 0

* the test dac feeds the tia through an ammeter, for the full-scale read at wafer test
vforce TOUT IN 0

* pins through 1 kohm, codes set from one source each
* a read sets its code 5 ns in and raises test mode 20 ns in, from the parked state that its
* operating point solves
vtest TESTS GND dc 0 pwl(0 0 20n 0 25n {{vdd}})
rtest TESTS TEST 1k
vmean MEANS GND 0
rmean MEANS MEAN 1k
{pins}

.include {root}/benches/cdr_load.inc

{mean_parts}

xdut VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR TOUT INR INR MOUT MINT MGATE channel selfheat=0

.save v(DOUTP) v(DOUTN) v(IN) v(VT) i(vforce)
.end
"""


# the sink on in and the integrator joined as in the receiver, RSSI into its board resistor
MEAN_PARTS = """\
vsink MOUT IN 0
vlink MINT MGATE 0
rrssi RSSI GND 60k"""


def pin_sources(pin, code, wave=False):
    """One source and 1 kOhm a bit; a source with a wave takes its transient levels from alter_wave."""
    lines = []
    for bit in range(5, -1, -1):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v{pin.lower()}{bit} {pin}S{bit} GND dc {level}" + (f" pwl(0 {level})" if wave else ""))
        lines.append(f"r{pin.lower()}{bit} {pin}S{bit} {pin}{bit} 1k")
    return "\n".join(lines)


class Channel(Session):
    """The channel under a tester script, at the corner's temperature or at temp_c."""

    def __init__(self, folder, name, temp_c=None, mean_parts=MEAN_PARTS):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        header, self.temp_c = corner_header(folder, name, temp_c)
        deck = DECK.format(header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                           pins=pin_sources("TDAC", 32, wave=True) + "\n" + pin_sources("TRIM", 32, wave=True),
                           mean_parts=mean_parts)
        super().__init__(folder, name, deck)
        self.trim = 32
        self.solve("op")

    def set_pins(self, test=None, tdac=None, trim=None, mean=None):
        if test is not None:
            self.alter("vtest", self.vdd if test else 0)
        if mean is not None:
            self.alter("vmean", self.vdd if mean else 0)
        for pin, code in (("tdac", tdac), ("trim", trim)):
            if code is not None:
                for bit in range(6):
                    self.alter(f"v{pin}{bit}", self.vdd if int(code) >> bit & 1 else 0)
        if trim is not None:
            self.hold_trim(int(trim))

    def hold_trim(self, code):
        """TRIM flat at code in a transient too, because with a read's step left in its sources the
        dc sweeps that followed lost their continuation at every point at slow_cold."""
        self.trim = code
        for bit in range(6):
            self.alter_wave(f"vtrim{bit}", f"0 {self.vdd if code >> bit & 1 else 0}")

    # tester operations

    def true_threshold_ua(self, trim):
        """Photocurrent at which DOUTP - DOUTN changes sign, with TEST low."""
        self.set_pins(test=False, tdac=32, trim=trim)

        # every sweep runs out from the dark, because operating points from scratch at -14 uA, and
        # near the threshold at -3 uA, failed every stepping method at fast_cold with TRIM 17 while
        # the dark one solved at once
        centre = zero_crossing(*self.sweep_out(-SWEEP_UA, SWEEP_UA, COARSE_STEP_UA))
        low = min(centre * 1e6, 0) - FINE_SPAN_UA
        high = max(centre * 1e6, 0) + FINE_SPAN_UA
        threshold = zero_crossing(*self.sweep_out(low, high, FINE_STEP_UA))
        self.alter("ipd", 0)
        return threshold * 1e6

    def sweep_out(self, low_ua, high_ua, step_ua):
        """DOUTP - DOUTN from low to high, in two DC sweeps of the light out from the dark."""
        below = self.sweep("ipd", 0, low_ua * 1e-6, -step_ua * 1e-6, "v(DOUTP)-v(DOUTN)")
        above = self.sweep("ipd", 0, high_ua * 1e-6, step_ua * 1e-6, "v(DOUTP)-v(DOUTN)")
        return (np.concatenate([below[0][::-1], above[0][1:]]),
                np.concatenate([below[1][::-1], above[1][1:]]))

    def raise_test(self, code, *expressions):
        """The expressions at the end of a transient in which TEST rises with the test DAC at code.

        A fresh operating point with the test DAC sourcing into IN failed every stepping method at
        high codes, and a DC sweep of TEST lost its continuation where the enable inverter switches,
        while the same code with TEST low, the DAC output parked, solved at once. So each read starts
        parked at code 32, the state that every threshold sweep starts from, and sets the code while
        it raises the pin, as a tester does, so the time step follows the switching. In a
        replay at tt the current at code 63 stayed within 0.15 % of its DC value from 300 ns to 2 us.

        TRIM steps from 32 to its code with the test DAC, so every read starts from the session's
        first state. An operating point from scratch with TRIM at 17 or below at slow_cold failed
        Newton and every stepping method, and found its solution only by ngspice's transient op."""
        self.set_pins(test=False, tdac=32)
        for bit in range(6):
            for pin, target in (("tdac", code), ("trim", self.trim)):
                start = self.vdd if 32 >> bit & 1 else 0
                end = self.vdd if target >> bit & 1 else 0
                self.alter_wave(f"v{pin}{bit}", f"0 {start} 5n {start} 10n {end}")
        self.solve(f"tran {READ_STEP} {READ_TIME} 0 {READ_MAX_STEP}", settled=True)
        self.command(f"let last = length({self.probe}) - 1")
        values = [self.value(f"({expression})[last]") for expression in expressions]
        self.hold_trim(self.trim)
        return values

    def read_code(self, code):
        return int(self.raise_test(code, "v(DOUTP)-v(DOUTN)")[0] > 0)

    def read_test_mode(self, trim):
        """Successive-approximation search of the toggle code with TEST high, TRIM held and no light.

        A read costs about as much as an operating point of the full channel, so the search visits
        eight codes rather than all 64."""
        self.set_pins(test=False, trim=trim)
        reads = {0: self.read_code(0), 63: self.read_code(63)}
        low, high = 0, 63
        if reads[0] == 0 and reads[63] == 1:
            while high - low > 1:
                middle = (low + high) // 2
                reads[middle] = self.read_code(middle)
                if reads[middle]:
                    high = middle
                else:
                    low = middle
        self.set_pins(test=False, tdac=32)
        codes = sorted(reads)
        return codes, [reads[code] for code in codes]

    def measure_lsb_ua(self):
        """Test DAC full scale, codes 0 and 63 with TEST high, from the ammeter at the TIA input."""
        bottom, operating = self.raise_test(0, "i(vforce)", "v(IN)")
        top, _ = self.raise_test(63, "i(vforce)", "v(IN)")
        self.set_pins(test=False, tdac=32)
        return (top - bottom) / 63 * 1e6, operating


def run_trim_script(folder, name, codes, ones, trim_read, temp_c, lsb=None):
    table = Path(folder) / f"{name}.csv"
    table.write_text("code,ones\n" + "".join(f"{code},{one}\n" for code, one in zip(codes, ones)))
    command = [sys.executable, "-m", "perlane.trim", str(table), "--trim-read", str(trim_read),
               "--temp", str(temp_c)]
    if lsb is not None:
        command += ["--lsb", f"{lsb:.6f}", "--lsb-temp", str(LSB_TEMP_C)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key.strip()] = float(value)
    return run.returncode, values, run.stdout + run.stderr


def tester_procedure(channel, folder, name, trim_read, lsb=None):
    """Read, and read again at the TRIM the script asks for, until it gives a threshold."""
    for attempt in range(MAX_READS):
        codes, ones = channel.read_test_mode(trim_read)
        status, values, text = run_trim_script(folder, f"{name}_{attempt}", codes, ones, trim_read,
                                               channel.temp_c, lsb)
        print(f"{name}: read at TRIM {trim_read}: " + " ".join(text.split()))
        if status == 3:
            trim_read = int(values["second_read_trim"])
            continue
        if status != 0:
            return None, trim_read, None
        return values["threshold_ua"], trim_read, int(values["trim"])
    return None, trim_read, None


def production_read(channel, folder):
    """Wafer-test LSB, threshold at TRIM 32 and test-mode read of one die, all at the wafer-test temperature.

    Returns the threshold at TRIM 32, the predicted threshold (None when the script could not read
    the die), the TRIM of the last read and the new TRIM, which stays at 32 for an untrimmable die."""
    if channel.temp_c != LSB_TEMP_C:
        raise SimulationError(f"the production trim runs at {channel.temp_c:g} C, not at the wafer-test {LSB_TEMP_C:g} C")
    lsb, operating = channel.measure_lsb_ua()
    print(f"wafer-test LSB {lsb:.5f} uA, IN held at {operating:.4f} V")

    untrimmed = channel.true_threshold_ua(32)
    print(f"threshold at TRIM 32: {untrimmed:.4f} uA")

    predicted, trim_read, trim = tester_procedure(channel, folder, "read", 32, lsb)
    if trim is None:
        print("the trim script gave no code, TRIM stays at 32")
        trim = 32
    return untrimmed, predicted, trim_read, trim


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    channels = []
    try:
        # wafer test: full scale of the test dac at 27 C on the same process corner
        wafer = Channel(folder, "wafer", LSB_TEMP_C)
        channels.append(wafer)
        lsb, operating = wafer.measure_lsb_ua()
        wafer.close()
        print(f"measured test DAC LSB {lsb:.5f} uA at {LSB_TEMP_C:g} C, IN held at {operating:.4f} V")

        channel = Channel(folder, "testmode")
        channels.append(channel)
        errors = []
        for label, trim_read, measured in (("natural", 32, None),
                                            ("plus", 32 + TRIM_SHIFT, lsb),
                                            ("minus", 32 - TRIM_SHIFT, lsb)):
            predicted, trim_used, _ = tester_procedure(channel, folder, label, trim_read, measured)
            true = channel.true_threshold_ua(trim_used)
            if predicted is None:
                print(f"{label}: the trim script gave no threshold, true threshold {true:.4f} uA")
                return 1
            errors.append(abs(predicted - true))
            print(f"{label}: TRIM {trim_used}, predicted {predicted:.4f} uA, true {true:.4f} uA, "
                  f"error {predicted - true:+.4f} uA")
        print(f"error_ua = {max(errors):.5f}")
        return 0
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    finally:
        for channel in channels:
            channel.close()
        report_fallbacks(channels)


if __name__ == "__main__":
    sys.exit(main())
