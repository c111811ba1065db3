from pathlib import Path

import numpy as np
import pytest

from perlane import meanloop, meanstart

ROOT = Path(__file__).resolve().parents[1]
CURRENT = np.linspace(-30e-6, 50e-6, 801)
TBIT = 200e-12
LEAD = 24
PERIOD = 127


def test_linear_loop_starts_at_the_pattern_mean():
    # three ones in four bits put the data's mean half the amplitude above the midpoint
    amplitude = 4e-6
    output = 2e-3 * (CURRENT - 10e-6)
    wave = np.array([0.5, 0.5, 0.5, -1.5]) * amplitude
    offset = meanstart.start_offset(CURRENT, output, wave, [1, 1, 1, 0], amplitude)
    assert offset == pytest.approx(0.5 * amplitude, abs=1e-11)
    offset = meanstart.start_offset(CURRENT, output, -wave, [0, 0, 0, 1], amplitude)
    assert offset == pytest.approx(-0.5 * amplitude, abs=1e-11)


def test_saturating_loop_starts_above_a_mean_that_spends_longer_high():
    # 60 % of the time at +10 uA: the data settles its mean at two thirds of the span above zero,
    # while dc light settles at the 10 uA crossing, so the dc light must sit higher by the difference
    span = 1e-6
    output = np.clip((CURRENT - 10e-6) / span, -1, 1) * 20e-6
    wave = np.array([10e-6] * 6 + [-10e-6] * 4)
    expected = 10e-6 - span * 0.4 / 0.6
    assert meanstart.start_offset(CURRENT, output, wave, [1, 0], 10e-6) == pytest.approx(expected, abs=2e-9)
    assert meanstart.start_offset(CURRENT, -output, wave, [1, 0], 10e-6) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("bits, amplitude", [([1, 1, 1], 1e-6), ([0, 0], 1e-6), ([], 1e-6), ([1, 0], 0.0),
                                             ([1, 0], -1e-6)])
def test_start_offset_refuses_a_bad_pattern(bits, amplitude):
    output = CURRENT - 10e-6
    with pytest.raises(meanloop.DataError):
        meanstart.start_offset(CURRENT, output, np.array([-1e-6, 1e-6]), bits, amplitude)


def test_start_offset_refuses_a_sweep_narrower_than_the_data():
    with pytest.raises(meanloop.DataError):
        meanstart.start_offset(CURRENT, CURRENT - 10e-6, np.array([-60e-6, 60e-6]), [1, 0], 60e-6)


def test_sweep_span_covers_an_uneven_wave_on_the_grid():
    wave = np.array([-3e-6, 1e-6, 5e-6])
    low, high = meanstart.sweep_span(10e-6, wave, 4e-6, 0.5e-6)
    assert low == pytest.approx(6.5e-6, abs=1e-12)
    assert high == pytest.approx(15.5e-6, abs=1e-12)
    low, high = meanstart.sweep_span(10e-6, -wave, 4e-6, 0.5e-6)
    assert low == pytest.approx(4.5e-6, abs=1e-12)
    assert high == pytest.approx(13.5e-6, abs=1e-12)


@pytest.mark.parametrize("wave, step", [(np.array([]), 1e-6), (np.array([np.nan, 1e-6]), 1e-6),
                                        (np.array([-1e-6, 1e-6]), 0.0)])
def test_sweep_span_refuses_garbled_input(wave, step):
    with pytest.raises(meanloop.DataError):
        meanstart.sweep_span(10e-6, wave, 1e-6, step)


def test_sweeps_in_both_directions_merge_rising():
    rising = np.array([[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]])
    falling = np.array([[0.0, 9.0], [-1.0, 0.0], [-2.0, -1.0]])
    merged = meanstart.merged_sweep(rising, falling)
    assert merged[:, 0].tolist() == [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert merged[:, 1].tolist() == [-1.0, 0.0, 1.0, 2.0, 3.0]


def test_merge_keeps_one_of_two_nearly_equal_points():
    first = np.array([[0.0, 1.0], [1.0, 2.0]])
    second = np.array([[1.0 + 1e-12, 7.0], [2.0, 3.0]])
    for tables, value in (((first, second), 2.0), ((second, first), 7.0)):
        merged = meanstart.merged_sweep(*tables)
        assert merged[:, 0].tolist() == pytest.approx([0.0, 1.0, 2.0])
        assert merged[1, 1] == value


@pytest.mark.parametrize("tables", [(), (np.array([1.0, 2.0]),), (np.ones((3, 2)), np.ones((3, 3))),
                                    (np.array([[0.0, np.nan], [1.0, 2.0]]),)])
def test_merge_refuses_garbled_sweeps(tables):
    with pytest.raises(meanloop.DataError):
        meanstart.merged_sweep(*tables)


def ramp_run(slope, bits=PERIOD, ripple=0.0):
    time = np.arange(0.0, (LEAD + bits + 6) * TBIT + 1e-15, 5e-12)
    sink = 10e-6 + slope * time + ripple * np.sin(2 * np.pi * time / (PERIOD * TBIT))
    return time, sink


@pytest.mark.parametrize("slope", [2e-6 / 1e-6, -3e-6 / 1e-6])
def test_drift_of_a_ramp_is_its_slope_over_one_period(slope):
    time, sink = ramp_run(slope, ripple=0.5e-6)
    first, last, drift = meanstart.sink_drift(time, sink, TBIT, 4, PERIOD)
    assert drift == pytest.approx(slope * PERIOD * TBIT, rel=1e-4)
    assert first == pytest.approx(10e-6 + slope * (4 + PERIOD / 2) * TBIT, rel=1e-4)
    assert last == pytest.approx(10e-6 + slope * (LEAD + 6 + PERIOD / 2) * TBIT, rel=1e-4)


def test_drift_of_a_longer_run_is_still_per_period():
    time, sink = ramp_run(1.0, bits=3 * PERIOD + 10)
    first, last, drift = meanstart.sink_drift(time, sink, TBIT, LEAD, PERIOD)
    assert last - first == pytest.approx((2 * PERIOD + 16) * TBIT, rel=1e-4)
    assert drift == pytest.approx(PERIOD * TBIT, rel=1e-4)


def test_drift_refuses_a_short_or_garbled_run():
    time, sink = ramp_run(1.0)
    with pytest.raises(meanloop.DataError):
        meanstart.sink_drift(time[: time.size // 2], sink[: time.size // 2], TBIT, 4, PERIOD)
    with pytest.raises(meanloop.DataError):
        meanstart.sink_drift(time, sink, TBIT, LEAD + 6, PERIOD)
    with pytest.raises(meanloop.DataError):
        meanstart.sink_drift(time[::-1], sink, TBIT, 4, PERIOD)
    with pytest.raises(meanloop.DataError):
        meanstart.sink_drift(time, sink[:-1], TBIT, 4, PERIOD)
    with pytest.raises(meanloop.DataError):
        meanstart.sink_drift(time, sink, 0.0, 4, PERIOD)


def test_scanned_nets_of_the_case_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text((ROOT / "tests/cases/vce_cells.spice").read_text())
    (tmp_path / "run.sp").write_text((ROOT / "tests/cases/vce_run.sp").read_text().replace("{top_volts}", "2.0"))
    assert meanstart.scanned_nets(tmp_path / "run.sp", ROOT) == ["vcc", "xdut.tap", "xdut.xa.mid"]


def test_scanned_nets_need_a_netlist(tmp_path):
    (tmp_path / "run.sp").write_text("* nothing\nr1 a 0 1k\n.end\n")
    with pytest.raises(meanloop.DataError):
        meanstart.scanned_nets(tmp_path / "run.sp", ROOT)
    with pytest.raises(meanloop.DataError):
        meanstart.scanned_nets(tmp_path / "missing.sp", ROOT)
