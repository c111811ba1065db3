"""Threshold of the mean-cancellation loop under data, and the error of the RSSI output."""

import numpy as np

from perlane.prbs import PERIOD, prbs7

RSSI_RATIO = 10
RSSI_RELATIVE = 0.05
RSSI_ABSOLUTE = 0.1e-6
BISECTIONS = 60


class DataError(Exception):
    pass


def balanced_prbs7():
    """One PRBS7 period with a zero added, so that it holds 64 ones and 64 zeros."""
    return prbs7(PERIOD) + [0]


def checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise DataError("the columns need one dimension and equal lengths")
    if arrays[0].size < 3:
        raise DataError("fewer than three points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise DataError("a value is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise DataError("the swept current does not rise")
    return arrays


def crossing(x, y, what):
    """The one place where y changes sign, interpolated."""
    x, y = checked(x, y)
    above = y > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise DataError(f"{what} changes sign {changes.size} times between {x[0]:.4g} and {x[-1]:.4g}")
    k = changes[0]
    return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def balance(current, output, wave):
    """Mean photocurrent at which the loop's output current, averaged over the data, is zero.

    current and output are the open-loop static transfer: the integrator current against the DC
    photocurrent with the sink held. wave is the data photocurrent about its mean over one period,
    as the TIA passes it. The loop settles where the average is zero."""
    current, output = checked(current, output)
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size == 0 or not np.all(np.isfinite(wave)):
        raise DataError("the data waveform is empty or not finite")
    low, high = current[0] - wave.min(), current[-1] - wave.max()
    if low >= high:
        raise DataError("the sweep is narrower than the data waveform")

    def average(mean):
        return np.mean(np.interp(mean + wave, current, output))

    grid = current[(current >= low) & (current <= high)]
    grid = np.concatenate(([low], grid, [high]))
    values = np.array([average(mean) for mean in grid])
    above = values > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise DataError(f"the averaged output changes sign {changes.size} times within the sweep")
    left, right = grid[changes[0]], grid[changes[0] + 1]
    rising = values[changes[0] + 1] > values[changes[0]]
    for _ in range(BISECTIONS):
        middle = (left + right) / 2
        if (average(middle) > 0) == rising:
            right = middle
        else:
            left = middle
    return (left + right) / 2


def threshold_error(current, output, decision, wave):
    """Decision threshold minus the mean photocurrent that the loop settles at under the data."""
    return crossing(current, decision, "the decision") - balance(current, output, wave)


def rssi_error(light, rssi, ratio=RSSI_RATIO, relative=RSSI_RELATIVE, absolute=RSSI_ABSOLUTE):
    """Largest RSSI error as a fraction of the allowed error, with its light and error.

    The allowed error is relative times light/ratio, plus absolute; a fraction above 1 misses."""
    light, rssi = checked(light, rssi)
    if light[0] <= 0:
        raise DataError("the light must be positive")
    expected = light / ratio
    error = rssi - expected
    fraction = np.abs(error) / (relative * expected + absolute)
    worst = int(np.argmax(fraction))
    return float(fraction[worst]), float(light[worst]), float(error[worst])
