import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perlane import eye
from perlane.prbs import pattern

TBIT = 200e-12
LEAD = 24
BITS = 254
ROOT = Path(__file__).resolve().parents[1]


def waveform(sent, delay, swing, edge=40e-12, step=5e-12, weak=None):
    """A limited differential signal: +swing/2 for a one, -swing/2 for a zero, with linear edges.

    The bit at index weak reaches only a quarter of its level.
    """
    time = np.arange(0.0, len(sent) * TBIT + 4 * TBIT, step)
    levels = np.where(np.asarray(sent, dtype=bool), swing / 2, -swing / 2)
    if weak is not None:
        levels[weak] *= 0.25
    index = np.clip(np.floor((time - delay) / TBIT).astype(int), 0, len(sent) - 1)
    previous = levels[np.clip(index - 1, 0, None)]
    into = (time - delay) - index * TBIT
    ramp = np.clip(into / edge, 0, 1)
    return time, np.where(into < 0, levels[0], previous + (levels[index] - previous) * ramp)


def write_run(folder, time, comparator, output, volts=3.3, amps=-0.015):
    header = "time v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)"
    rows = np.column_stack([time, comparator / 2, -comparator / 2, output / 2, -output / 2,
                            np.full_like(time, volts), np.full_like(time, amps)])
    np.savetxt(folder / "prbs_wave.txt", rows, header=header, comments="")
    (folder / "prbs_info.txt").write_text(f"tbit {TBIT:g}\nlead {LEAD}\nbits {BITS}\n")


@pytest.fixture
def sent():
    return pattern(LEAD, BITS)


def test_clean_eye(tmp_path, sent):
    time, comparator = waveform(sent, 70e-12, 0.6)
    _, output = waveform(sent, 110e-12, 0.5)
    write_run(tmp_path, time, comparator, output)
    figures = eye.measure(tmp_path)
    assert figures["errors"] == 0
    assert figures["dout_errors"] == 0
    assert figures["eye_mv"] == pytest.approx(600, rel=0.02)
    assert figures["power_mw"] == pytest.approx(49.5, rel=1e-6)


def test_inverted_output_counts_every_bit(tmp_path, sent):
    time, comparator = waveform(sent, 70e-12, 0.6)
    write_run(tmp_path, time, comparator, -comparator)
    figures = eye.measure(tmp_path)
    assert figures["errors"] == 0
    assert figures["dout_errors"] == BITS


def test_single_wrong_bit(tmp_path, sent):
    wrong = list(sent)
    wrong[LEAD + 100] ^= 1
    time, comparator = waveform(wrong, 70e-12, 0.6)
    write_run(tmp_path, time, comparator, comparator)
    figures = eye.measure(tmp_path)
    assert figures["errors"] == 1
    assert figures["eye_mv"] <= 0


def first_and_last(level):
    judged = range(LEAD + 2, LEAD + BITS - 2)
    places = [k for k in judged if pattern(LEAD, BITS)[k] == level]
    return [places[0], places[-1]]


@pytest.mark.parametrize("weak", first_and_last(1) + first_and_last(0))
def test_weakest_bit_sets_the_eye(tmp_path, sent, weak):
    time, comparator = waveform(sent, 0.0, 0.6, weak=weak)
    write_run(tmp_path, time, comparator, comparator)
    figures = eye.measure(tmp_path)
    assert figures["errors"] == 0
    assert figures["eye_mv"] == pytest.approx(375, rel=0.02)


def test_lead_in_is_not_judged(tmp_path, sent):
    garbage = list(sent)
    for k in range(LEAD - 2):
        garbage[k] ^= 1
    time, comparator = waveform(garbage, 0.0, 0.6)
    write_run(tmp_path, time, comparator, comparator)
    assert eye.measure(tmp_path)["errors"] == 0


def test_short_run_fails(tmp_path, sent):
    time, comparator = waveform(sent[: LEAD + 100], 0.0, 0.6)
    write_run(tmp_path, time, comparator, comparator)
    with pytest.raises(eye.DataError):
        eye.measure(tmp_path)


def test_missing_column_fails(tmp_path, sent):
    time, comparator = waveform(sent, 0.0, 0.6)
    write_run(tmp_path, time, comparator, comparator)
    path = tmp_path / "prbs_wave.txt"
    path.write_text(path.read_text().replace("v(doutn)", "v(other)", 1))
    with pytest.raises(eye.DataError, match="v\\(doutn\\)"):
        eye.measure(tmp_path)


def test_garbled_wave_fails(tmp_path, sent):
    time, comparator = waveform(sent, 0.0, 0.6)
    write_run(tmp_path, time, comparator, comparator)
    path = tmp_path / "prbs_wave.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(eye.DataError):
        eye.measure(tmp_path)


def test_garbled_info_fails(tmp_path, sent):
    time, comparator = waveform(sent, 0.0, 0.6)
    write_run(tmp_path, time, comparator, comparator)
    (tmp_path / "prbs_info.txt").write_text("tbit 2e-10\nlead 24\n")
    with pytest.raises(eye.DataError, match="bits"):
        eye.measure(tmp_path)


def test_missing_files_exit_nonzero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "perlane.eye", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
