"""One ngspice process in pipe mode, kept open so that the kit is read once a session."""

import os
import subprocess
import time
from pathlib import Path

import numpy as np

# shunt from every node to ground, Newton's relative tolerance, and for the last ones a slow ramp of
# the supplies (tstep, tstop, ramp time) in place of gmin and source stepping, for each attempt at a
# solution, the later ones in a new session. Whether gmin stepping reaches the bias point of the
# channel from scratch changes from one pin setting to the next and from one tolerance to the next
# as if by chance: in scratch runs of the model testbench's operating point at tt, 9 of 21 settings
# of a standalone input failed at 1e-4, and each looser tolerance solved a different part of them.
# The solution itself moves by less than 1e-10 V between 1e-4 and 1e-3, because Newton converges
# quadratically near it, and the session returns to 1e-4 after a looser attempt.
RELTOL = "1e-4"
ATTEMPTS = (("1e12", None, RELTOL), ("1e12", None, RELTOL), ("1e12", None, "1e-3"),
            ("1e12", None, "3e-4"), ("1e10", None, "1.5e-4"), ("1e11", None, "5e-4"),
            ("1e12", None, "2e-3"), ("1e12", None, "7e-4"), ("1e10", None, "2e-4"),
            ("1e10", "50n 50u 40u", RELTOL), ("1e10", "100n 20u 15u", RELTOL),
            ("1e10", "10n 200u 150u", RELTOL))
VT_RANGE = (1.9, 2.3)
VT_TOLERANCE = 0.01
MARKER = "@@done@@"


class SimulationError(Exception):
    pass


def corner_header(folder, name, temp_c=None):
    """The corner's header, or a copy of it at another temperature.

    A temperature change inside one ngspice session lost the operating point at the slow corners,
    so another temperature gets its own process with the corner's models."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    if temp_c is None:
        return header, float(os.environ["SIGNOFF_TEMP"])
    lines = header.read_text().splitlines()
    if not any(line.lower().startswith(".temp") for line in lines):
        raise SimulationError(f"{header} sets no temperature")
    copy = Path(folder) / f"{name}_header.spice"
    copy.write_text("\n".join(f".temp {temp_c}" if line.lower().startswith(".temp") else line
                              for line in lines) + "\n")
    return copy, float(temp_c)


class Session:
    """A deck in one ngspice process, with its DC sources kept across restarts.

    Every op and every first dc point starts from scratch, and whether gmin and source stepping
    find the bias point depends on what the session solved before. Some mismatch samples lost the
    bias core's self-heating node there, and one fast_cold sweep settled in a false state with VT
    near 2.9 V. A new session with the same sources solved both, so a failed or false solution is
    tried again there, and the later attempts change the shunt or the tolerance, which changes the
    path of gmin stepping. The shunt of 1 TOhm (10 GOhm at some later attempts) from every node leaks
    at most a fraction of a nanoamp. One mismatch sample with the test DAC at codes 41 and 63 failed
    every stepping method and solved only with the supplies ramped slowly, at a ramp time that
    differed between the codes, which the last attempts try in turn."""

    def __init__(self, folder, name, deck, probe="v(VT)"):
        self.folder = Path(folder)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.data = self.folder / f"{name}.data"
        self.probe = probe
        self.sources = {}
        self.ac_sources = {}
        self.resistors = {}
        self.process = None
        self.vt = None
        self.lead = 0
        self.start(*ATTEMPTS[0])

    def start(self, shunt, ramp=None, reltol=RELTOL):
        """A new ngspice session on the same deck, with the sources as they were last set."""
        self.stop()
        self.settings = (shunt, ramp, reltol)
        self.log.write(f"# new session, rshunt={shunt}, reltol={reltol}, ramp={ramp}\n")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command(f"option reltol={reltol}")
        self.command(f"option rshunt={shunt}")
        if ramp:
            self.command(f"optran 1 0 0 {ramp}")
        for source, value in self.sources.items():
            self.command(f"alter {source} dc={value}")
        for source, value in self.ac_sources.items():
            self.command(f"alter {source} ac={value}")
        for resistor, value in self.resistors.items():
            self.command(f"alter {resistor} = {value}")

    def command(self, text):
        start = time.monotonic()
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended during '{text}', see {self.log.name}")
            line = line.rstrip()
            if line == MARKER:
                break
            self.log.write(line + "\n")
            lines.append(line)
        self.log.write(f"  ({time.monotonic() - start:.2f} s)\n")
        self.log.flush()
        for line in lines:
            lowered = line.lower()
            # the echoed title line is the deck's own text, and a singular-matrix warning is left
            # out because gmin stepping recovers from it
            if lowered.startswith("circuit:"):
                continue
            if "error" in lowered or "aborted" in lowered or "too small" in lowered:
                raise SimulationError(f"ngspice: {line} (during '{text}')")
        return lines

    def attempts(self):
        """The stepping attempts in turn from the one that solved last, then the slow ramps, each
        with whether it needs a new session. An operating point that needed a later attempt tends
        to need it again at the next analysis of the same die, so starting there saves the failed
        attempts before it. A ramp is never the first try, because a ramp that fails costs up to
        three times as long as a stepping attempt."""
        stepping = [index for index, (_, ramp, _) in enumerate(ATTEMPTS) if not ramp]
        ramps = [index for index, (_, ramp, _) in enumerate(ATTEMPTS) if ramp]
        start = stepping.index(self.lead)
        order = stepping[start:] + stepping[:start] + ramps
        for turn, index in enumerate(order):
            yield index, ATTEMPTS[index], turn > 0 or ATTEMPTS[index] != self.settings

    def succeeded(self, index, analysis, failures):
        if not ATTEMPTS[index][1]:
            self.lead = index
        shunt, ramp, reltol = ATTEMPTS[index]
        if reltol != RELTOL:
            self.command(f"option reltol={RELTOL}")
            self.settings = (shunt, ramp, RELTOL)
        if failures:
            print(f"'{analysis}' solved at attempt {index + 1} after: " + "; ".join(failures))

    def solve(self, analysis):
        """Run an op or dc analysis, in a new session if an attempt fails or lands in a false state."""
        failures = []
        for index, settings, new in self.attempts():
            if new:
                self.start(*settings)
            try:
                self.command(analysis)
            except SimulationError as error:
                failures.append(f"attempt {index + 1}: {error}")
                continue
            low, high = self.value(f"vecmin({self.probe})"), self.value(f"vecmax({self.probe})")
            if self.vt is None:
                expected = f"{VT_RANGE[0]} to {VT_RANGE[1]} V"
                valid = VT_RANGE[0] < low and high < VT_RANGE[1]
            else:
                expected = f"{self.vt:.4f} V"
                valid = abs(low - self.vt) < VT_TOLERANCE and abs(high - self.vt) < VT_TOLERANCE
            if valid:
                self.succeeded(index, analysis, failures)
                if self.vt is None:
                    self.vt = low
                return
            failures.append(f"attempt {index + 1}: VT from {low:.4f} to {high:.4f} V against {expected}")
        raise SimulationError(f"'{analysis}' found no valid solution: " + "; ".join(failures))

    def analyse(self, analysis):
        """Run an ac or noise analysis, which solves its own operating point from scratch, with the
        attempts of solve in turn, each in a new session checked for a false state by an op."""
        failures = []
        for index, settings, new in self.attempts():
            if new:
                self.start(*settings)
                try:
                    self.command("op")
                except SimulationError as error:
                    failures.append(f"attempt {index + 1}: {error}")
                    continue
                low = self.value(f"vecmin({self.probe})")
                if self.vt is not None and abs(low - self.vt) > VT_TOLERANCE:
                    failures.append(f"attempt {index + 1}: VT {low:.4f} V against {self.vt:.4f} V")
                    continue
            try:
                self.command(analysis)
            except SimulationError as error:
                failures.append(f"attempt {index + 1}: {error}")
                continue
            self.succeeded(index, analysis, failures)
            return
        raise SimulationError(f"'{analysis}' found no valid solution: " + "; ".join(failures))

    def alter(self, source, value):
        self.sources[source] = value
        self.command(f"alter {source} dc={value}")

    def alter_resistor(self, resistor, value):
        self.resistors[resistor] = value
        self.command(f"alter {resistor} = {value}")

    def alter_ac(self, source, value):
        self.ac_sources[source] = value
        self.command(f"alter {source} ac={value}")

    def stop(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def close(self):
        self.stop()
        if not self.log.closed:
            self.log.close()

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            if " = " in line:
                return float(line.split(" = ")[1])
        raise SimulationError(f"no value printed for {expression}")

    def table(self, *expressions):
        """Columns of the current plot, the scale first, as written by wrdata."""
        self.data.unlink(missing_ok=True)
        self.command(f"wrdata {self.data} " + " ".join(expressions))
        try:
            table = np.loadtxt(self.data, ndmin=2)
        except (OSError, ValueError) as error:
            raise SimulationError(f"unreadable {self.data.name}: {error}") from error
        if table.shape[0] < 2 or not np.all(np.isfinite(table)):
            raise SimulationError(f"{self.data.name} holds {table.shape[0]} rows or a value that is not finite")
        return table

    def sweep(self, source, start, stop, step, expression):
        self.solve(f"dc {source} {start} {stop} {step}")
        table = self.table(expression)
        return table[:, 0], table[:, 1]


def zero_crossing(x, y):
    above = y > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise SimulationError(f"DOUTP - DOUTN does not change sign between {x[0]:.3g} and {x[-1]:.3g}")
    if changes.size > 1:
        raise SimulationError(f"DOUTP - DOUTN changes sign {changes.size} times")
    index = changes[0]
    return x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
