import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perlane import vce

ROOT = Path(__file__).resolve().parents[1]

# the stand-in npn13G2 is a resistor, so every Vce is known without the PDK
CELLS = (ROOT / "tests/cases/vce_cells.spice").read_text()

DECK = (ROOT / "tests/cases/vce_run.sp").read_text()


def write_deck(folder, top_volts):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK.replace("{top_volts}", str(top_volts)))


def simulate(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_netlist_walk_finds_every_instance(tmp_path):
    write_deck(tmp_path, 2.0)
    subcircuits, top = vce.read_netlist(tmp_path / "run.sp", ROOT)
    found = vce.bipolars(subcircuits, top)
    assert sorted(found) == [
        ("xdut.xa.xq1", "vcc", "xdut.xa.mid"),
        ("xdut.xa.xq2", "xdut.xa.mid", "0"),
        ("xdut.xsingle", "xdut.tap", "0"),
    ]


def test_ngspice_run_gives_the_known_largest_vce(tmp_path):
    write_deck(tmp_path, 2.0)
    simulate(tmp_path)
    subcircuits, top = vce.read_netlist(tmp_path / "run.sp", ROOT)
    worst, path = vce.worst_vce(vce.bipolars(subcircuits, top), vce.read_raw(tmp_path / "soa.raw"))
    # xq1 takes two thirds of the supply, xq2 one third and the single device a quarter
    assert worst == pytest.approx(2.0 * 2 / 3, rel=1e-3)
    assert path == "xdut.xa.xq1"


@pytest.mark.parametrize("swapped", [False, True])
def test_main_prints_the_figure(tmp_path, swapped):
    write_deck(tmp_path, 3.0)
    if swapped:
        deck = tmp_path / "run.sp"
        text = deck.read_text().replace("dc vvcc 0 4.5", "dc vvcc 0 @@").replace("dc vvcc 0 5.25", "dc vvcc 0 4.5")
        deck.write_text(text.replace("dc vvcc 0 @@", "dc vvcc 0 5.25"))
    simulate(tmp_path)
    done = subprocess.run([sys.executable, "-m", "perlane.vce", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = [line.split(" = ") for line in done.stdout.splitlines() if " = " in line]
    # the largest dc sweep reaches 5.25 V, in the first or the third of the four raws, and the
    # second of the two ramps stops at 3.3 V
    assert [name for name, _ in figures] == ["vce_max_v", "vce_overload_v", "vce_transient_v"]
    assert float(figures[0][1]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures[1][1]) == pytest.approx(3.5, rel=1e-3)
    assert float(figures[2][1]) == pytest.approx(2.2, rel=1e-3)


@pytest.mark.parametrize("raw", ["soa_dc_neg.raw", "soa_dc_mean_pos.raw", "soa_dc_mean_neg.raw",
                                 "soa_startup.raw", "soa_mean.raw"])
def test_missing_run_exits_nonzero(tmp_path, raw):
    write_deck(tmp_path, 3.0)
    simulate(tmp_path)
    (tmp_path / raw).unlink()
    done = subprocess.run([sys.executable, "-m", "perlane.vce", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def vectors(**columns):
    return {name: np.asarray(values, dtype=float) for name, values in columns.items()}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_taken_in_either_order(order):
    devices = [("xa", "c1", "e1"), ("xb", "c2", "0")]
    if order:
        devices.reverse()
    data = vectors(c1=[1.0, 1.4, 1.2], e1=[0.1, 0.2, 0.1], c2=[0.9, 1.3, 1.25])
    worst, path = vce.worst_vce(devices, data)
    assert path == "xb"
    assert worst == pytest.approx(1.3)


def test_negative_vce_is_not_hidden():
    devices = [("xa", "c1", "e1")]
    data = vectors(c1=[0.2, 0.3], e1=[0.5, 0.4])
    worst, _ = vce.worst_vce(devices, data)
    assert worst == pytest.approx(-0.1)


def test_missing_node_fails():
    devices = [("xa", "c1", "e1"), ("xb", "c2", "0")]
    with pytest.raises(vce.DataError, match="c2"):
        vce.worst_vce(devices, vectors(c1=[1.0], e1=[0.1]))


def test_empty_netlist_fails():
    with pytest.raises(vce.DataError):
        vce.worst_vce([], vectors(c1=[1.0]))


def test_port_count_mismatch_fails(tmp_path):
    write_deck(tmp_path, 2.0)
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("xa VCC GND VCC OUT1 pair", "xa VCC GND VCC pair"))
    subcircuits, top = vce.read_netlist(deck, ROOT)
    with pytest.raises(vce.DataError, match="ports"):
        vce.bipolars(subcircuits, top)


def test_garbled_raw_fails(tmp_path):
    write_deck(tmp_path, 2.0)
    simulate(tmp_path)
    raw = tmp_path / "soa.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(vce.DataError, match="short"):
        vce.read_raw(raw)
    raw.write_text("not a raw file\n")
    with pytest.raises(vce.DataError):
        vce.read_raw(raw)


def test_missing_data_exits_nonzero(tmp_path):
    write_deck(tmp_path, 2.0)
    done = subprocess.run([sys.executable, "-m", "perlane.vce", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
