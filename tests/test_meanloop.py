import numpy as np
import pytest

from perlane import meanloop

CURRENT = np.linspace(-30e-6, 50e-6, 801)


def test_balanced_pattern_has_equal_levels():
    bits = meanloop.balanced_prbs7()
    assert len(bits) == 128
    assert sum(bits) == 64


def test_crossing_of_a_line():
    assert meanloop.crossing(CURRENT, CURRENT - 3e-6, "line") == pytest.approx(3e-6, abs=1e-12)
    assert meanloop.crossing(CURRENT, 3e-6 - CURRENT, "line") == pytest.approx(3e-6, abs=1e-12)


@pytest.mark.parametrize("values", [np.ones(801), np.cos(CURRENT / 5e-6)])
def test_crossing_needs_exactly_one_sign_change(values):
    with pytest.raises(meanloop.DataError):
        meanloop.crossing(CURRENT, values, "output")


def test_linear_transfer_balances_at_its_zero_less_the_wave_mean():
    output = 2e-3 * (CURRENT - 10e-6)
    wave = np.array([-10e-6, 10e-6, 10e-6, -10e-6])
    assert meanloop.balance(CURRENT, output, wave) == pytest.approx(10e-6, abs=1e-11)
    shifted = wave + 0.5e-6
    assert meanloop.balance(CURRENT, output, shifted) == pytest.approx(9.5e-6, abs=1e-11)


def test_saturating_transfer_balances_on_time_spent_high_and_low():
    # 60 % of the time at +10 uA, so the upper level must sit in the linear range, where 0.6 of
    # its output equals 0.4 of full scale
    span = 1e-6
    output = np.clip((CURRENT - 10e-6) / span, -1, 1) * 20e-6
    wave = np.array([10e-6] * 6 + [-10e-6] * 4)
    expected = 10e-6 - 10e-6 + span * 0.4 / 0.6
    assert meanloop.balance(CURRENT, output, wave) == pytest.approx(expected, abs=2e-9)
    falling = -output
    assert meanloop.balance(CURRENT, falling, wave) == pytest.approx(expected, abs=2e-9)


def test_threshold_error_sign():
    output = np.tanh((CURRENT - 10e-6) / 2e-6) * 20e-6
    wave = np.array([-10e-6, 10e-6])
    decision = CURRENT - 10.3e-6
    assert meanloop.threshold_error(CURRENT, output, decision, wave) == pytest.approx(0.3e-6, abs=1e-9)
    decision = CURRENT - 9.6e-6
    assert meanloop.threshold_error(CURRENT, output, decision, wave) == pytest.approx(-0.4e-6, abs=1e-9)


def test_balance_refuses_a_sweep_narrower_than_the_data():
    output = CURRENT - 10e-6
    with pytest.raises(meanloop.DataError):
        meanloop.balance(CURRENT, output, np.array([-50e-6, 50e-6]))


def test_balance_refuses_an_output_that_never_changes_sign():
    with pytest.raises(meanloop.DataError):
        meanloop.balance(CURRENT, np.full(CURRENT.size, 1e-6), np.array([-1e-6, 1e-6]))


@pytest.mark.parametrize("current, output", [
    (CURRENT[::-1], CURRENT),
    (CURRENT, np.where(CURRENT > 0, np.nan, CURRENT)),
    (CURRENT, CURRENT[:-1]),
    (CURRENT[:2], CURRENT[:2]),
])
def test_garbled_sweeps_fail(current, output):
    with pytest.raises(meanloop.DataError):
        meanloop.balance(current, output, np.array([-1e-6, 1e-6]))


LIGHT = np.linspace(5e-6, 250e-6, 50)


def test_exact_rssi_has_no_error():
    fraction, _, error = meanloop.rssi_error(LIGHT, LIGHT / 10)
    assert fraction == pytest.approx(0, abs=1e-12)
    assert error == pytest.approx(0, abs=1e-18)


def test_rssi_error_at_the_limit_is_one_and_picks_the_worst_point():
    rssi = LIGHT / 10
    rssi[3] += 0.5 * (0.05 * LIGHT[3] / 10 + 0.1e-6)
    rssi[40] -= 0.05 * LIGHT[40] / 10 + 0.1e-6
    fraction, light, error = meanloop.rssi_error(LIGHT, rssi)
    assert fraction == pytest.approx(1.0, rel=1e-9)
    assert light == LIGHT[40]
    assert error < 0
    rssi[3] = LIGHT[3] / 10 + 2 * (0.05 * LIGHT[3] / 10 + 0.1e-6)
    fraction, light, error = meanloop.rssi_error(LIGHT, rssi)
    assert fraction == pytest.approx(2.0, rel=1e-9)
    assert light == LIGHT[3]
    assert error > 0


def test_rssi_twice_too_large_misses():
    fraction, _, _ = meanloop.rssi_error(LIGHT, LIGHT / 5)
    assert fraction > 1


@pytest.mark.parametrize("light, rssi", [
    (np.linspace(0, 250e-6, 50), np.linspace(0, 25e-6, 50)),
    (LIGHT, np.full(LIGHT.size, np.nan)),
    (LIGHT, LIGHT[:10]),
])
def test_rssi_refuses_garbled_input(light, rssi):
    with pytest.raises(meanloop.DataError):
        meanloop.rssi_error(light, rssi)
