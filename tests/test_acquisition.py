import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perlane import acquisition
from perlane.eye import DataError
from perlane.prbs import PERIOD

ROOT = Path(__file__).resolve().parents[1]
TBIT = 200e-12
P = PERIOD * TBIT
TON = 0.2e-6
RAMP = 5e-6
END = 13e-6


def samples(step=0.2e-9, seed=1):
    """Uneven time steps between step/2 and 3 step/2, as a simulator takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step / 2, 3 * step / 2, int(END / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= END]


def ripple(time, amplitude):
    """A ripple with zero mean over every window one PRBS7 period long."""
    return amplitude * np.sin(2 * np.pi * 5 * time / P)


def ramp(time, final):
    return final * np.clip((time - TON) / RAMP, 0.0, 1.0)


@pytest.mark.parametrize("final, band", [(100e-6, 2e-6), (10e-6, 0.5e-6)])
def test_ramp_settles_when_its_average_enters_the_band(final, band):
    # the one-period average of the ramp lags it by half a period, and reaches final - band
    # at a fraction 1 - band/final of the ramp
    time = samples()
    current = ramp(time, final) + ripple(time, 3e-6)
    settle, settled, drift = acquisition.settle_time(time, current, P, TON)
    assert settled == pytest.approx(final, rel=1e-4)
    assert abs(drift) < 1e-9
    assert acquisition.tolerance(settled) == pytest.approx(band, rel=1e-4)
    assert settle == pytest.approx(RAMP * (1 - band / final) + P / 2, rel=1e-3)


def excursion(time, start, width, height):
    return np.where((time >= start) & (time < start + width), height, 0.0)


@pytest.mark.parametrize("above_at, below_at", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_the_later_excursion_sets_the_settle_time(above_at, below_at):
    # a pulse of three tolerances and 100 ns leaves the band until its trailing edge is two thirds
    # of a period inside the averaging window
    final, width = 100e-6, 100e-9
    band = acquisition.tolerance(final)
    time = samples()
    current = (np.where(time >= TON, final, 0.0) + excursion(time, above_at, width, 3 * band)
               + excursion(time, below_at, width, -3 * band) + ripple(time, 1e-6))
    settle, settled, _ = acquisition.settle_time(time, current, P, TON)
    assert settled == pytest.approx(final, rel=1e-4)
    later = max(above_at, below_at)
    assert settle == pytest.approx(later + width + 2 * P / 3 - TON, abs=0.5e-9)


def test_a_light_that_needs_no_settling_gives_one_period():
    time = samples()
    settle, _, _ = acquisition.settle_time(time, np.where(time >= TON, 50e-6, 0.0) + 50e-6, P, TON)
    assert settle == pytest.approx(P, abs=0.5e-9)


def test_a_settled_point_that_still_moves_is_refused():
    time = samples()
    current = 100e-6 * (time / END)
    with pytest.raises(DataError, match="not flat"):
        acquisition.settle_time(time, current, P, TON)


def test_a_run_that_ends_outside_the_band_is_refused():
    time = samples()
    current = np.full_like(time, 100e-6) + excursion(time, END - 30e-9, 100e-9, 20e-6)
    with pytest.raises(DataError, match="end of the run"):
        acquisition.settle_time(time, current, P, TON)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "start", "lengths"])
def test_garbled_input_is_refused(change):
    time = samples()
    current = ramp(time, 100e-6)
    start = TON
    if change == "short":
        time, current = time[time < 3e-6], current[time < 3e-6]
    elif change == "nan":
        current[len(current) // 2] = np.nan
    elif change == "backwards":
        time[100], time[101] = time[101], time[100]
    elif change == "start":
        start = END + 1e-6
    elif change == "lengths":
        current = current[:-1]
    with pytest.raises(DataError):
        acquisition.settle_time(time, current, P, start)


def write_run(folder, info="tbit 2e-10\nton 2e-07\nmean 0.0001\namplitude 0.0001\n"):
    time = samples(step=1e-9)
    sink = ramp(time, 100e-6)
    rows = np.column_stack([time, -sink, np.full_like(time, 0.7)])
    np.savetxt(folder / "acquisition_data.txt", rows, header="time i(vsink) v(MINT)", comments="")
    if info is not None:
        (folder / "acquisition_info.txt").write_text(info)


def run(folder):
    return subprocess.run([sys.executable, "-m", "perlane.acquisition", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_time_us"]) == pytest.approx(4.9 + P / 2 * 1e6, rel=2e-3)
    assert float(figures["settled_sink_ua"]) == pytest.approx(100, rel=1e-4)
    assert float(figures["tolerance_ua"]) == pytest.approx(2, rel=1e-4)


@pytest.mark.parametrize("damage", ["no info", "no data", "garbled info", "missing amplitude",
                                    "garbled data", "no sink column"])
def test_command_fails_on_missing_or_garbled_files(tmp_path, damage):
    write_run(tmp_path, info=None if damage == "no info" else "tbit 2e-10\nton 2e-07\nmean 0.0001\namplitude 0.0001\n")
    data = tmp_path / "acquisition_data.txt"
    if damage == "no data":
        data.unlink()
    elif damage == "garbled info":
        (tmp_path / "acquisition_info.txt").write_text("tbit two hundred ps\n")
    elif damage == "missing amplitude":
        (tmp_path / "acquisition_info.txt").write_text("tbit 2e-10\nton 2e-07\nmean 0.0001\n")
    elif damage == "garbled data":
        lines = data.read_text().splitlines()
        lines[len(lines) // 2] = "1.0e-6 oops 0.7"
        data.write_text("\n".join(lines) + "\n")
    elif damage == "no sink column":
        data.write_text(data.read_text().replace("i(vsink)", "i(vother)", 1))
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "acquisition:" in result.stderr


def table_points(text):
    """Time and level pairs of the table source's lines."""
    start = text.index("),", text.index("floor(")) + 2
    body = text[start:text.rindex(")")]
    numbers = [float(word) for word in body.replace("+", " ").replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def period_points(text, tbit, tedge):
    """Time and level pairs of perlane.prbs's period source, with its expressions evaluated."""
    body = text[text.index("pwl(") + 4:text.rindex(")")]
    words = re.findall(r"\{[^}]*\}|-?[0-9.]+", body)
    values = [eval(word.strip("{}"), {"tbit": tbit, "tedge": tedge}) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


def test_the_table_is_the_period_source_without_breakpoints():
    table = (ROOT / "benches/acquisition_data_prbs7.inc").read_text()
    assert table == acquisition.table_text()
    time, level = table_points(table)
    period_time, period_level = period_points((ROOT / "benches/prbs7_period.inc").read_text(), TBIT, 25e-12)
    probe = np.linspace(0, P, 20001)
    assert np.allclose(np.interp(probe, time, level), np.interp(probe, period_time, period_level), atol=1e-9)
    assert time[-1] == pytest.approx(P)
    assert np.count_nonzero(np.diff(level)) == 64


def test_the_guard_marks_the_start_of_every_edge():
    guard = (ROOT / "benches/acquisition_data_guard.inc").read_text()
    assert guard == acquisition.guard_text()
    marks = np.array([float(line.split()[1]) for line in guard.splitlines()
                      if line.startswith("+ ") and len(line.split()) == 3 and ")" not in line])[1:-1]
    time, level = table_points((ROOT / "benches/acquisition_data_prbs7.inc").read_text())
    starts = time[1:-1:2]
    assert len(marks) == 64
    assert np.allclose(marks, starts, rtol=0, atol=1e-15)
    assert np.all(np.diff(level)[1::2] != 0)
