"""One ngspice process in pipe mode, kept open so that the kit is read once a session."""

import os
import subprocess
import time
from pathlib import Path

import numpy as np

RELTOL = "1e-4"
# the fallback's tolerance: it changes Newton's path from scratch, while the solution itself moves by
# less than 1e-10 V between the two, because Newton converges quadratically near it
FALLBACK_RELTOL = "1e-3"
# 1 TOhm from every node to ground leaks at most a fraction of a nanoamp
SHUNT = "1e12"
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

    Every op and every first dc point starts from scratch, but not from a clean circuit: a replay of
    the testmode session at tt, whose threshold sweep after eight test-mode reads settled with VT at
    2.29 V, gave the same false state, and with a reset of the circuit before the sweep it gave VT
    at 2.0877 V as a new process does. So every analysis starts from a reset circuit with the
    sources set again. The one fallback is a new process at a looser tolerance: an analysis that
    fails, or lands in a false state with VT off the session's first solution, is run once more
    there, and the session counts those analyses."""

    def __init__(self, folder, name, deck, probe="v(VT)"):
        self.folder = Path(folder)
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.data = self.folder / f"{name}.data"
        self.probe = probe
        self.sources = {}
        self.ac_sources = {}
        self.resistors = {}
        self.waves = {}
        self.process = None
        self.vt = None
        self.analyses = 0
        self.fallbacks = []
        self.start()

    def start(self, reltol=RELTOL):
        """A new ngspice session on the same deck, with the sources as they were last set."""
        self.stop()
        self.reltol = reltol
        self.log.write(f"# new session, reltol {reltol}\n")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.settings()

    def reset(self):
        """The circuit as parsed, with the options and the sources as they were last set."""
        self.command("reset")
        self.settings()

    def settings(self):
        # gear, because trapezoidal steps stopped a test-mode read at fast_hot with timestep too small
        # at the edge of TEST, where gear passed with a 5 ns and a 100 ns edge alike
        self.command("option method=gear")
        self.command(f"option reltol={self.reltol}")
        self.command(f"option rshunt={SHUNT}")
        for source, value in self.sources.items():
            self.command(f"alter {source} dc={value}")
        for source, value in self.ac_sources.items():
            self.command(f"alter {source} ac={value}")
        for resistor, value in self.resistors.items():
            self.command(f"alter {resistor} = {value}")
        for source, points in self.waves.items():
            self.command(f"alter @{source}[pwl] = [ {points} ]")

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
            # the echoed title line is the deck's own text
            if lowered.startswith("circuit:"):
                continue
            if "error" in lowered or "aborted" in lowered or "too small" in lowered:
                raise SimulationError(f"ngspice: {line} (during '{text}')")
        return lines

    def check_vt(self, low, high):
        if self.vt is None:
            if not (VT_RANGE[0] < low and high < VT_RANGE[1]):
                return f"VT from {low:.4f} to {high:.4f} V against {VT_RANGE[0]} to {VT_RANGE[1]} V"
            self.vt = low
        elif abs(low - self.vt) > VT_TOLERANCE or abs(high - self.vt) > VT_TOLERANCE:
            return f"VT from {low:.4f} to {high:.4f} V against {self.vt:.4f} V"
        return None

    def attempt(self, analysis, op_first, check_after, settled=False):
        """One try of the analysis, with VT checked after an op put first or after the analysis, over
        the whole analysis or at its last point."""
        try:
            if op_first:
                self.command("op")
                fault = self.check_vt(self.value(f"vecmin({self.probe})"), self.value(f"vecmax({self.probe})"))
                if fault:
                    return fault
            self.command(analysis)
            if check_after and settled:
                self.command(f"let last = length({self.probe}) - 1")
                end = self.value(f"{self.probe}[last]")
                return self.check_vt(end, end)
            if check_after:
                return self.check_vt(self.value(f"vecmin({self.probe})"), self.value(f"vecmax({self.probe})"))
        except SimulationError as error:
            return str(error)
        return None

    def run(self, analysis, own_op, settled=False):
        self.analyses += 1
        if self.reltol != RELTOL:
            self.start()
        self.reset()
        fault = self.attempt(analysis, False, not own_op, settled)
        if fault is None:
            return
        self.fallbacks.append(analysis)
        self.start(FALLBACK_RELTOL)
        second = self.attempt(analysis, own_op, not own_op, settled)
        if second is not None:
            raise SimulationError(f"'{analysis}' found no valid solution: {fault}; in a new session at reltol {FALLBACK_RELTOL}: {second}")
        print(f"'{analysis}' needed the fallback, a new session at reltol {FALLBACK_RELTOL}: {fault}")

    def solve(self, analysis, settled=False):
        """An op, dc or tran analysis, whose solution must hold VT where the session found it first,
        at its last point where settled."""
        self.run(analysis, own_op=False, settled=settled)

    def analyse(self, analysis):
        """An ac or noise analysis, which solves its own operating point; on the fallback an op
        checks that point first."""
        self.run(analysis, own_op=True)

    def alter(self, source, value):
        self.sources[source] = value
        self.command(f"alter {source} dc={value}")

    def alter_resistor(self, resistor, value):
        self.resistors[resistor] = value
        self.command(f"alter {resistor} = {value}")

    def alter_wave(self, source, points):
        """The transient waveform of a pwl source, as time and value pairs."""
        self.waves[source] = points
        self.command(f"alter @{source}[pwl] = [ {points} ]")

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


def report_fallbacks(sessions):
    """How many analyses of the testbench needed the fallback, as a figure of its own."""
    analyses = sum(session.analyses for session in sessions)
    fallbacks = sum(len(session.fallbacks) for session in sessions)
    print(f"{fallbacks} of {analyses} analyses needed the fallback")
    print(f"fallbacks = {fallbacks}")


def zero_crossing(x, y):
    above = y > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise SimulationError(f"DOUTP - DOUTN does not change sign between {x[0]:.3g} and {x[-1]:.3g}")
    if changes.size > 1:
        raise SimulationError(f"DOUTP - DOUTN changes sign {changes.size} times")
    index = changes[0]
    return x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
