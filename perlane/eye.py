"""Bit errors, vertical eye and supply power of a PRBS transient."""

import os
import sys
from pathlib import Path

import numpy as np

from perlane.prbs import pattern

DELAY_STEPS_PER_BIT = 50
MAX_DELAY_BITS = 4


class DataError(Exception):
    pass


def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise DataError(f"{path}: unreadable number ({error})") from error
    if not header or rows.size == 0:
        raise DataError(f"{path} holds no data")
    if rows.shape[1] != len(header):
        raise DataError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a value is not finite")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    time = columns.get("time")
    if time is None or np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: no rising time column")
    return columns


def read_numbers(path, required):
    """The name and number pairs that a deck echoed, one a line, with every required name present."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from error
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise DataError(f"{path}: unreadable line {line!r}")
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError:
            raise DataError(f"{path}: unreadable number in {line!r}") from None
    missing = set(required) - found.keys()
    if missing:
        raise DataError(f"{path}: missing {', '.join(sorted(missing))}")
    return found


def read_info(path):
    """tbit, lead and bits as the deck echoed them."""
    found = read_numbers(path, ("tbit", "lead", "bits"))
    if found["tbit"] <= 0 or found["lead"] < 0 or found["bits"] < 1:
        raise DataError(f"{path}: tbit, lead or bits out of range")
    for name in ("lead", "bits"):
        if found[name] != int(found[name]):
            raise DataError(f"{path}: {name} is not a whole number")
    return found["tbit"], int(found["lead"]), int(found["bits"])


def decide(time, signal, sent, tbit, lead):
    """Errors and vertical eye (volts) at the sampling delay that opens the eye most.

    sent holds every transmitted bit from the start of the run; the bits from index lead on are judged.
    """
    judged = np.asarray(sent[lead:], dtype=bool)
    if judged.all() or not judged.any():
        raise DataError("the judged bits need both levels")
    centres = (lead + np.arange(judged.size) + 0.5) * tbit
    latest = min(MAX_DELAY_BITS * tbit, time[-1] - centres[-1])
    if latest < 0:
        raise DataError(f"the run ends at {time[-1]:.4g} s, before the last bit centre at {centres[-1]:.4g} s")

    step = tbit / DELAY_STEPS_PER_BIT
    best = None
    for delay in step * np.arange(int(latest / step) + 1):
        samples = np.interp(centres + delay, time, signal)
        eye = samples[judged].min() - samples[~judged].max()
        if best is None or eye > best[0]:
            errors = int(np.count_nonzero((samples > 0) != judged))
            best = (eye, errors, delay)
    return best[1], best[0], best[2]


def mean_power(time, volts, amps):
    """Mean supply power over the run; amps is the source's branch current, negative when it delivers."""
    span = time[-1] - time[0]
    if span <= 0:
        raise DataError("the run has no length")
    return -np.trapezoid(volts * amps, time) / span


def column(columns, name):
    if name not in columns:
        raise DataError(f"no column {name}; found {', '.join(columns)}")
    return columns[name]


def measure(folder, channel="xdut.xch."):
    """Figures of a run whose channel instance is named by channel, the receiver's by default."""
    folder = Path(folder)
    columns = read_wave(folder / "prbs_wave.txt")
    tbit, lead, bits = read_info(folder / "prbs_info.txt")
    sent = pattern(lead, bits)[: lead + bits]
    time = columns["time"]

    comparator = column(columns, f"v({channel}l2p)") - column(columns, f"v({channel}l2n)")
    output = column(columns, "v(doutp)") - column(columns, "v(doutn)")
    errors, eye, _ = decide(time, comparator, sent, tbit, lead)
    dout_errors, _, _ = decide(time, output, sent, tbit, lead)
    power = mean_power(time, column(columns, "v(vcc)"), column(columns, "i(vvcc)"))
    return {"errors": errors, "eye_mv": eye * 1e3, "dout_errors": dout_errors, "power_mw": power * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if not folder:
        print("eye: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except DataError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
