import json
import math
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal, special

from perlane import model
from perlane.prbs import PERIOD, prbs7

ROOT = Path(__file__).parent.parent
FOUR_KT = 4 * model.BOLTZMANN * 300.15
BAND = model.BAND_HZ[1] - model.BAND_HZ[0]

# figures of the model testbench at tt, rounded
TYPICAL = model.Parameters(
    temp_c=27.0, rf=1405.0, rc=143.0, ic=3.30e-3, ib=4.24e-6, gm=0.113, rb=7.46, re=2.38,
    c_t=380e-15, c_q1=62e-15, g_in=1.13e-4, c_pd=0.25e-12, r_pd=20.0, f_ref=94.6e6,
    zt=1305.0, e_cmp=1.08e-9, eye_closure=1.0)


def band_power(p, name):
    frequency = model.band_grid()
    return np.trapezoid(model.noise_terms(p, frequency)[name], frequency)


def cubes(f1, f2):
    return (f2 ** 3 - f1 ** 3) / 3


# noise terms

def test_rf_alone_integrates_to_its_white_density():
    assert math.sqrt(band_power(TYPICAL, "rf")) == pytest.approx(math.sqrt(FOUR_KT / 1405.0 * BAND), rel=0.01)


def test_rf_noise_halves_in_power_when_rf_doubles():
    doubled = replace(TYPICAL, rf=2 * TYPICAL.rf)
    assert band_power(doubled, "rf") == pytest.approx(band_power(TYPICAL, "rf") / 2, rel=0.01)


def test_photodiode_resistance_rises_with_frequency_squared():
    expected = FOUR_KT * 20.0 * (2 * math.pi * 0.25e-12) ** 2 * cubes(*model.BAND_HZ)
    assert band_power(TYPICAL, "photodiode") == pytest.approx(expected, rel=0.01)


def test_base_shot_noise_is_white():
    expected = 2 * model.CHARGE * 4.24e-6 * BAND
    # the photodiode's series resistance lifts every current injected at IN a little near 3.5 GHz
    assert band_power(TYPICAL, "ib") == pytest.approx(expected, rel=0.02)
    assert band_power(TYPICAL, "ib") > expected


def test_collector_shot_noise_follows_the_input_capacitance():
    p = replace(TYPICAL, r_pd=1e-9)
    real = 1 / p.rf + p.g_in
    expected = 2 * model.CHARGE * p.ic / p.gm ** 2 * (real ** 2 * BAND + (2 * math.pi * p.c_t) ** 2 * cubes(*model.BAND_HZ))
    assert band_power(p, "ic") == pytest.approx(expected, rel=0.01)


def test_base_resistance_sees_only_the_capacitance_outside_q1():
    p = replace(TYPICAL, r_pd=1e-9)
    outside = p.c_t - p.c_q1
    expected = FOUR_KT * (p.rb + p.re) * (BAND / p.rf ** 2 + (2 * math.pi * outside) ** 2 * cubes(*model.BAND_HZ))
    assert band_power(p, "rb") == pytest.approx(expected, rel=0.01)


def test_collector_load_is_referred_through_the_degenerated_transconductance():
    p = replace(TYPICAL, r_pd=1e-9)
    plain = band_power(replace(p, re=1e-9), "rc")
    # rb + re is held, so that only the degeneration moves
    degenerated = band_power(replace(p, re=2.0, rb=p.rb + p.re - 2.0), "rc")
    assert degenerated / plain == pytest.approx((1 + p.gm * 2.0) ** 2, rel=1e-6)


def test_replica_noise_stops_at_the_reference_filter():
    p = replace(TYPICAL, f_ref=10e6)
    low = replace(p, f_ref=100e6)
    # a first-order corner passes about pi/2 f_ref of white noise
    white = FOUR_KT / p.rf
    assert band_power(p, "replica") > white * math.pi / 2 * 10e6 * 0.9
    assert band_power(low, "replica") > 5 * band_power(p, "replica")


def test_comparator_is_referred_through_the_transimpedance():
    expected = (1.08e-9 / 1305.0) ** 2 * BAND
    assert band_power(TYPICAL, "comparator") == pytest.approx(expected, rel=0.01)


def test_total_is_the_root_sum_of_the_terms():
    sigma, powers = model.integrated(TYPICAL)
    assert sigma == pytest.approx(math.sqrt(sum(powers.values())))
    assert set(powers) == {"rf", "photodiode", "rb", "ib", "ic", "rc", "replica", "comparator"}
    assert 0.2e-6 < sigma < 0.4e-6


def test_noise_scales_with_temperature_where_thermal():
    hot = replace(TYPICAL, temp_c=105.0)
    ratio = (105.0 + model.KELVIN) / (27.0 + model.KELVIN)
    assert band_power(hot, "rf") / band_power(TYPICAL, "rf") == pytest.approx(ratio, rel=1e-9)
    assert band_power(hot, "ib") == pytest.approx(band_power(TYPICAL, "ib"), rel=1e-9)


# bit error ratio

def test_ber_at_q_of_7_is_1e_minus_12():
    q = 7.034
    assert model.ber(2 * q, 1.0) == pytest.approx(0.5 * special.erfc(q / math.sqrt(2)), rel=1e-9)
    assert model.ber(2 * q, 1.0) == pytest.approx(1e-12, rel=0.02)


def test_sensitivity_without_offset_is_2q_sigma():
    assert model.sensitivity(0.3) == pytest.approx(2 * 7.0345 * 0.3, rel=1e-3)


def test_offset_and_closure_cost_sensitivity():
    plain = model.sensitivity(0.3)
    with_offset = model.sensitivity(0.3, offset=0.5)
    closed = model.sensitivity(0.3, closure=0.5)
    # the near level alone sets the BER, so its tail carries a quarter, not half, of erfc
    near_q = math.sqrt(2) * special.erfcinv(4e-12)
    assert with_offset == pytest.approx(2 * (near_q * 0.3 + 0.5), rel=1e-4)
    assert with_offset > plain + 0.8
    assert closed == pytest.approx(2 * plain, rel=1e-6)
    assert model.sensitivity(0.3, offset=-0.5) == pytest.approx(with_offset, rel=1e-9)


def test_ber_falls_with_current():
    currents = np.array([2.0, 4.0, 6.0])
    values = model.ber(currents, 0.3, offset=0.5)
    assert values[0] > values[1] > values[2]
    assert model.ber(0.0, 0.3) == pytest.approx(0.5)


def test_ber_rejects_zero_noise():
    with pytest.raises(model.ModelError):
        model.ber(5.0, 0.0)


# eye of a periodic pattern through a linear response

def harmonics():
    period = PERIOD * 200e-12
    return np.arange(1, 1017) / period


def time_domain_eye(pole_hz):
    """Reference eye from a time-step run of a first-order low pass, judged in the sixth of seven periods."""
    bits = np.array(prbs7(PERIOD) * 7, dtype=bool)
    step = 1e-12
    per_bit = 200
    nrz = np.repeat(np.where(bits, 10e-6, -10e-6), per_bit)
    # a 25 ps moving average gives linear edges centred on the bit boundaries
    wave = np.convolve(np.concatenate([nrz[-12:], nrz, nrz[:12]]), np.ones(25) / 25, mode="valid")
    decay = math.exp(-2 * math.pi * pole_hz * step)
    response = signal.lfilter([1 - decay], [1, -decay], wave)
    last = bits[:PERIOD]
    start = 5 * PERIOD * per_bit
    best = -np.inf
    for delay in range(0, per_bit, 4):
        samples = response[start + np.arange(PERIOD) * per_bit + per_bit // 2 + delay]
        best = max(best, samples[last].min() - samples[~last].max())
    return best


def test_flat_response_gives_the_full_swing():
    frequency = harmonics()
    eye = model.prbs7_eye(frequency, np.ones(frequency.size), prbs7(PERIOD), 200e-12, 25e-12, 10e-6)
    assert eye == pytest.approx(20e-6, rel=1e-3)


def test_first_order_eye_agrees_with_a_time_step_simulation():
    frequency = harmonics()
    pole = 2e9
    response = 1 / (1 + 1j * frequency / pole)
    eye = model.prbs7_eye(frequency, response, prbs7(PERIOD), 200e-12, 25e-12, 10e-6)
    assert eye == pytest.approx(time_domain_eye(pole), rel=0.02)
    assert eye < 0.95 * 20e-6


def test_delay_is_found_by_the_phase_search():
    frequency = harmonics()
    delayed = np.exp(-2j * np.pi * frequency * 130e-12)
    eye = model.prbs7_eye(frequency, delayed, prbs7(PERIOD), 200e-12, 25e-12, 10e-6)
    assert eye == pytest.approx(20e-6, rel=1e-3)


def test_inverted_response_closes_the_eye():
    frequency = harmonics()
    eye = model.prbs7_eye(frequency, -np.ones(frequency.size), prbs7(PERIOD), 200e-12, 25e-12, 10e-6)
    assert eye < 0


def test_response_off_the_harmonics_is_refused():
    frequency = harmonics() * 1.01
    with pytest.raises(model.ModelError):
        model.prbs7_eye(frequency, np.ones(frequency.size), prbs7(PERIOD), 200e-12, 25e-12, 10e-6)


# one period of the waveform, for the mean-cancellation threshold

def balanced_harmonics():
    return np.arange(1, 1025) / (128 * 200e-12)


def test_periodic_wave_of_a_flat_response_holds_both_levels_at_the_bit_centres():
    bits = prbs7(PERIOD) + [0]
    wave = model.periodic_wave(balanced_harmonics(), np.ones(1024), bits, 200e-12, 25e-12, 10e-6)
    centres = wave[50::100]
    assert wave.size == 128 * 100
    assert np.allclose(centres[np.array(bits, dtype=bool)], 10e-6, rtol=0.01)
    assert np.allclose(centres[~np.array(bits, dtype=bool)], -10e-6, rtol=0.01)
    assert abs(wave.mean()) < 1e-9


def test_periodic_wave_follows_gain_and_sign():
    bits = prbs7(PERIOD) + [0]
    flat = model.periodic_wave(balanced_harmonics(), np.ones(1024), bits, 200e-12, 25e-12, 10e-6)
    double = model.periodic_wave(balanced_harmonics(), 2 * np.ones(1024), bits, 200e-12, 25e-12, 10e-6)
    inverted = model.periodic_wave(balanced_harmonics(), -np.ones(1024), bits, 200e-12, 25e-12, 10e-6)
    assert np.allclose(double, 2 * flat)
    assert np.allclose(inverted, -flat)


def test_periodic_wave_of_a_delay_is_shifted():
    bits = prbs7(PERIOD) + [0]
    frequency = balanced_harmonics()
    flat = model.periodic_wave(frequency, np.ones(1024), bits, 200e-12, 25e-12, 10e-6)
    delayed = model.periodic_wave(frequency, np.exp(-2j * np.pi * frequency * 300e-12), bits, 200e-12, 25e-12,
                                  10e-6)
    assert np.allclose(delayed, np.roll(flat, 150), atol=2e-7)


@pytest.mark.parametrize("scale, size", [(1.01, 1024), (1.0, 1000)])
def test_periodic_wave_refuses_a_response_off_the_harmonics(scale, size):
    frequency = balanced_harmonics()[:size] * scale
    with pytest.raises(model.ModelError):
        model.periodic_wave(frequency, np.ones(1024), prbs7(PERIOD) + [0], 200e-12, 25e-12, 10e-6)


# parameters

def test_missing_parameter_fails():
    values = asdict(TYPICAL)
    del values["rb"]
    with pytest.raises(model.ModelError, match="missing parameter rb"):
        model.Parameters.from_dict(values)


@pytest.mark.parametrize("value", [float("nan"), "1.2k", None, -5.0, 0.0, True])
def test_garbled_parameter_fails(value):
    values = asdict(TYPICAL)
    values["rf"] = value
    with pytest.raises(model.ModelError):
        model.Parameters.from_dict(values)


def test_unknown_parameter_fails():
    values = asdict(TYPICAL)
    values["rff"] = 1400.0
    with pytest.raises(model.ModelError, match="unknown"):
        model.Parameters.from_dict(values)


def test_q1_capacitance_must_lie_inside_c_t():
    with pytest.raises(model.ModelError):
        replace(TYPICAL, c_q1=400e-15)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "perlane.model", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_noise_and_sensitivity(tmp_path):
    path = tmp_path / "parameters.json"
    TYPICAL.save(path)
    run = run_cli(path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    sigma = float(printed["inoise_ua"])
    assert 0.2 < sigma < 0.4
    assert float(printed["sensitivity_ua"]) == pytest.approx(model.sensitivity(sigma, 0.5), rel=1e-3)


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"rf": 1405.0, "rc": ')
    run = run_cli(path)
    assert run.returncode == 1
    assert "not JSON" in run.stderr
    assert "inoise_ua" not in run.stdout


def test_command_fails_on_missing_file(tmp_path):
    run = run_cli(tmp_path / "absent.json")
    assert run.returncode == 1
    assert "cannot read" in run.stderr


def test_command_fails_on_a_missing_parameter(tmp_path):
    values = asdict(TYPICAL)
    del values["e_cmp"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    run = run_cli(path)
    assert run.returncode == 1
    assert "e_cmp" in run.stderr
