import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perlane import eye, mean_overload
from perlane.prbs import pattern

ROOT = Path(__file__).resolve().parents[1]
TBIT = 200e-12
LEAD = 24
BITS = 254


def square(sent, swing, step=5e-12):
    time = np.arange(0.0, (len(sent) + 4) * TBIT, step)
    index = np.clip(np.floor((time - 60e-12) / TBIT).astype(int), 0, len(sent) - 1)
    return time, np.where(np.asarray(sent, dtype=bool)[index], swing / 2, -swing / 2)


def write_run(folder, helper="-12.5"):
    sent = pattern(LEAD, BITS)
    time, comparator = square(sent, 0.6)
    header = "time v(xdut.l2p) v(xdut.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)"
    rows = np.column_stack([time, comparator / 2, -comparator / 2, comparator / 4, -comparator / 4,
                            np.full_like(time, 3.3), np.full_like(time, -0.016)])
    np.savetxt(folder / "prbs_wave.txt", rows, header=header, comments="")
    (folder / "prbs_info.txt").write_text(f"tbit {TBIT:g}\nlead {LEAD}\nbits {BITS}\n")
    if helper is not None:
        (folder / "helper.txt").write_text(f"helper {helper}\n")

    # the vce check's netlist, whose stand-in npn13G2 gives a known Vce of two thirds of 2 V
    (folder / "cells.spice").write_text((ROOT / "tests/cases/vce_cells.spice").read_text())
    deck = (ROOT / "tests/cases/vce_run.sp").read_text().replace("{top_volts}", "2.0")
    (folder / "run.sp").write_text(deck.replace("write soa.raw", "write overload.raw"))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_figures_of_a_clean_run(tmp_path):
    write_run(tmp_path)
    figures = mean_overload.measure(tmp_path, ROOT)
    assert figures["dout_errors"] == 0
    assert figures["errors"] == 0
    assert figures["eye_mv"] == pytest.approx(600, rel=0.01)
    assert figures["vce_max_v"] == pytest.approx(2.0 * 2 / 3, rel=1e-3)


def test_command_prints_the_figures(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "perlane.mean_overload", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vce_max_v = 1.33" in done.stdout
    assert "dout_errors = 0" in done.stdout


def test_a_helper_that_carried_current_fails(tmp_path):
    write_run(tmp_path, helper="0.8")
    with pytest.raises(eye.DataError):
        mean_overload.measure(tmp_path, ROOT)
    done = subprocess.run([sys.executable, "-m", "perlane.mean_overload", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1


@pytest.mark.parametrize("helper", [None, "x", "1 2"])
def test_a_missing_or_garbled_helper_line_fails(tmp_path, helper):
    write_run(tmp_path, helper=helper)
    if helper == "1 2":
        (tmp_path / "helper.txt").write_text("sink 1 2\n")
    with pytest.raises(eye.DataError):
        mean_overload.measure(tmp_path, ROOT)


def test_a_missing_raw_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "overload.raw").unlink()
    with pytest.raises(eye.DataError):
        mean_overload.measure(tmp_path, ROOT)
