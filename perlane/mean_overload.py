"""Errors, eye and largest npn13G2 Vce of the mean-mode overload run, which drives the channel itself."""

import os
import sys
from pathlib import Path

from perlane import eye, vce

CHANNEL = "xdut."
# the operating-point helper may carry nothing once the loop holds the mean
HELPER_LIMIT_UA = 0.0


def helper_current(path):
    """Largest current that the operating-point helper would have carried during the run, in uA."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise eye.DataError(f"cannot read {path}: {error.strerror}") from error
    if len(words) != 2 or words[0] != "helper":
        raise eye.DataError(f"{path}: unreadable helper line")
    try:
        return float(words[1])
    except ValueError:
        raise eye.DataError(f"{path}: unreadable number {words[1]!r}") from None


def measure(folder, root):
    folder = Path(folder)
    helper = helper_current(folder / "helper.txt")
    if helper > HELPER_LIMIT_UA:
        raise eye.DataError(f"the operating-point helper would have carried {helper:.4g} uA during the run, "
                            "so the light was not what the deck sets")
    figures = eye.measure(folder, CHANNEL)
    try:
        subcircuits, top = vce.read_netlist(folder / "run.sp", root)
        devices = vce.bipolars(subcircuits, top)
        worst, path = vce.worst_vce(devices, vce.read_raw(folder / "overload.raw"))
    except vce.DataError as error:
        raise eye.DataError(str(error)) from error
    print(f"largest Vce over the run at {path} among {len(devices)} npn13G2 instances")
    figures["vce_max_v"] = worst
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if not folder:
        print("mean_overload: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, Path.cwd())
    except eye.DataError as error:
        print(f"mean_overload: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
