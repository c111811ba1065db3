"""Largest collector-emitter voltage of every npn13G2 in a simulated netlist."""

import os
import re
import sys
from pathlib import Path

import numpy as np

BIPOLAR_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
GROUND = {"0", "gnd"}


class DataError(Exception):
    pass


def logical_lines(path, root, seen=None):
    """Lines of a netlist with continuations joined and .include files read in place; .lib is not followed."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from error

    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())

    lines = []
    for line in joined:
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            lines += logical_lines(find_include(match[1], path.parent, root), root, seen)
        else:
            lines.append(line)
    return lines


def find_include(name, folder, root):
    for base in (folder, root):
        candidate = Path(base, name)
        if candidate.is_file():
            return candidate
    raise DataError(f"included file {name} not found beside {folder} or in {root}")


def split_instance(line):
    """Nodes and cell name of an x line; parameters (name=value) are dropped."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    words = [word for word in words[1:] if "=" not in word]
    if len(words) < 2:
        raise DataError(f"unreadable instance line {line!r}")
    return words[:-1], words[-1].lower()


def read_netlist(path, root):
    """Subcircuit definitions and the top-level instance lines."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(path, root):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise DataError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            (current[2] if current else top).append(line)
        elif keyword == ".endc" or keyword == ".end":
            continue
    if current is not None:
        raise DataError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top


def bipolars(subcircuits, top):
    """(instance path, collector net, emitter net) of every bipolar, nets named as the simulator names them."""
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            nodes, cell = split_instance(line)
            name = line.split()[0].lower()
            path = prefix + name
            nets = [mapping.get(node.lower(), resolve(node.lower(), prefix)) for node in nodes]
            if cell in BIPOLAR_MODELS:
                if len(nodes) < 3:
                    raise DataError(f"{path} has fewer than three nodes")
                found.append((path, nets[0], nets[2]))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(nets):
                    raise DataError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {cell}")
                walk(body, path + ".", dict(zip(ports, nets)))

    def resolve(node, prefix):
        if not prefix and node in GROUND:
            return "0"
        return prefix + node

    walk(top, "", {})
    return found


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name without v()."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()

    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("Flags:") and "complex" in line:
            raise DataError(f"{path} holds complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[number + 1:] if entry.strip()]
    if count is None or points is None or len(names) != count:
        raise DataError(f"{path}: unreadable header")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < count * points * 8:
        raise DataError(f"{path} is cut short")
    values = np.frombuffer(body[: count * points * 8], dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        key = name.lower()
        match = re.fullmatch(r"v\((.*)\)", key)
        vectors[match[1] if match else key] = values[:, index]
    return vectors


def worst_vce(devices, vectors):
    """(largest Vce, its instance) over the run; every collector and emitter must be in the data."""
    if not devices:
        raise DataError("the netlist holds no npn13G2")
    missing = sorted({net for _, collector, emitter in devices for net in (collector, emitter)
                      if net != "0" and net not in vectors})
    if missing:
        raise DataError(f"nodes missing from the data: {', '.join(missing[:8])}")

    def volts(net):
        return 0.0 if net == "0" else vectors[net]

    worst = None
    for path, collector, emitter in devices:
        vce = np.max(volts(collector) - volts(emitter))
        if not np.isfinite(vce):
            raise DataError(f"{path}: Vce is not finite")
        if worst is None or vce > worst[0]:
            worst = (float(vce), path)
    return worst


RUNS = ((("soa.raw",), "vce_max_v", "the prbs run"),
        (("soa_dc_pos.raw", "soa_dc_neg.raw", "soa_dc_mean_pos.raw", "soa_dc_mean_neg.raw"),
         "vce_overload_v", "the overload sweeps in both modes"),
        (("soa_startup.raw", "soa_mean.raw"), "vce_transient_v",
         "the start-up with light and the mean-mode run under light"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if not folder:
        print("vce: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    figures = []
    try:
        subcircuits, top = read_netlist(folder / "run.sp", Path.cwd())
        devices = bipolars(subcircuits, top)
        for raws, name, label in RUNS:
            vce, path = max(worst_vce(devices, read_raw(folder / raw)) for raw in raws)
            print(f"largest Vce over {label} at {path} among {len(devices)} npn13G2 instances")
            figures.append((name, vce))
    except DataError as error:
        print(f"vce: {error}", file=sys.stderr)
        return 1
    for name, vce in figures:
        print(f"{name} = {vce:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
