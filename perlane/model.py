"""Error-and-noise model of the receiver channel.

The input noise density is the sum of the TIA's sources, each referred to the photocurrent:

    S_Rf  = 4kT / Rf
    S_pd  = 4kT R_pd (w C_pd)^2
    S_rb  = 4kT (rb + re) |1/Rf + jw (C_T - C_Q1)|^2          (outside Q1's base resistance)
    S_ib  = 2q I_B
    S_ic  = 2q I_C |1/Rf + g_in + jw C_T|^2 / gm^2
    S_Rc  = 4kT / Rc |1/Rf + g_in + jw C_T|^2 / gm_ext^2,  gm_ext = gm / (1 + gm re)
    S_rep = (S_Rf + S_rb + S_ib + S_ic + S_Rc) / (1 + (f/f_ref)^2)
    S_cmp = e_cmp^2 / Zt^2

The replica TIA adds its own noise below the reference filter corner f_ref, and the comparator's
input noise voltage is referred through the transimpedance. The integral from 1 MHz to 3.5 GHz
gives sigma, and the BER at peak-to-peak photocurrent I follows from the Gaussian tail at both
levels, with the threshold offset I_os and the eye closure k at the decision input:

    BER = 1/4 erfc((k I/2 - I_os) / (sqrt(2) sigma)) + 1/4 erfc((k I/2 + I_os) / (sqrt(2) sigma))
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields

import numpy as np
from scipy import integrate, optimize, special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

BAND_HZ = (1e6, 3.5e9)
POINTS_PER_DECADE = 200
TARGET_BER = 1e-12


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units."""

    temp_c: float
    rf: float          # feedback resistor
    rc: float          # collector load
    ic: float          # Q1 collector current, all instances
    ib: float          # Q1 base current
    gm: float          # Q1 intrinsic transconductance
    rb: float          # Q1 base resistance
    re: float          # Q1 emitter resistance
    c_t: float         # capacitance at IN, Rf excluded
    c_q1: float        # Q1 junction and diffusion capacitance behind rb
    g_in: float        # conductance at IN, Rf excluded
    c_pd: float        # photodiode capacitance
    r_pd: float        # photodiode series resistance
    f_ref: float       # reference filter corner
    zt: float          # transimpedance X - XF, low frequency
    e_cmp: float       # comparator input noise density, V/rtHz
    eye_closure: float  # vertical eye of X - XF over peak-to-peak current times zt

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
            if field.name != "temp_c" and value <= 0:
                raise ModelError(f"parameter {field.name} must be positive: {value!r}")
        if self.c_q1 >= self.c_t:
            raise ModelError(f"c_q1 {self.c_q1:.4g} F is not below c_t {self.c_t:.4g} F")
        if self.eye_closure > 1.5:
            raise ModelError(f"eye_closure {self.eye_closure:.4g} is not a fraction of the full swing")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        missing = sorted(names - values.keys())
        unknown = sorted(values.keys() - names)
        if missing:
            raise ModelError("missing parameter " + ", ".join(missing))
        if unknown:
            raise ModelError("unknown parameter " + ", ".join(unknown))
        return cls(**values)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror}") from error
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from error
        if not isinstance(values, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls.from_dict(values)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump({field.name: getattr(self, field.name) for field in fields(self)}, handle, indent=1)
            handle.write("\n")


def thermal(p):
    return 4 * BOLTZMANN * (p.temp_c + KELVIN)


def tia_terms(p, frequency):
    """Noise current densities (A^2/Hz) of one TIA, referred to a current at its input."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    outside = np.abs(1 / p.rf + 1j * w * (p.c_t - p.c_q1)) ** 2
    total = np.abs(1 / p.rf + p.g_in + 1j * w * p.c_t) ** 2
    gm_ext = p.gm / (1 + p.gm * p.re)
    flat = np.ones_like(w)
    return {
        "rf": thermal(p) / p.rf * flat,
        "rb": thermal(p) * (p.rb + p.re) * outside,
        "ib": 2 * CHARGE * p.ib * flat,
        "ic": 2 * CHARGE * p.ic * total / p.gm ** 2,
        "rc": thermal(p) / p.rc * total / gm_ext ** 2,
    }


def noise_terms(p, frequency):
    """Every source of the channel, A^2/Hz referred to the photocurrent."""
    frequency = np.asarray(frequency, dtype=float)
    w = 2 * np.pi * frequency
    tia = tia_terms(p, frequency)
    # current injected at IN, against the photocurrent behind the photodiode's series resistance
    into_in = np.abs(1 + 1j * w * p.r_pd * p.c_pd) ** 2
    terms = {name: value * into_in for name, value in tia.items()}
    terms["photodiode"] = thermal(p) * p.r_pd * (w * p.c_pd) ** 2
    terms["replica"] = sum(tia.values()) / (1 + (frequency / p.f_ref) ** 2)
    terms["comparator"] = (p.e_cmp / p.zt) ** 2 * np.ones_like(w)
    return terms


def density(p, frequency):
    return sum(noise_terms(p, frequency).values())


def band_grid(band=BAND_HZ):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(decades * POINTS_PER_DECADE) + 1)


def integrated(p, band=BAND_HZ):
    """rms noise current over the band, with each source's share of the power."""
    frequency = band_grid(band)
    terms = noise_terms(p, frequency)
    powers = {name: integrate.trapezoid(value, frequency) for name, value in terms.items()}
    return math.sqrt(sum(powers.values())), powers


def ber(current_pp, sigma, offset=0.0, closure=1.0):
    """Bit error ratio at peak-to-peak photocurrent current_pp, Gaussian noise sigma (same unit)."""
    if sigma <= 0:
        raise ModelError(f"noise sigma must be positive: {sigma!r}")
    half = closure * np.asarray(current_pp, dtype=float) / 2
    scale = math.sqrt(2) * sigma
    return 0.25 * special.erfc((half - abs(offset)) / scale) + 0.25 * special.erfc((half + abs(offset)) / scale)


def sensitivity(sigma, offset=0.0, closure=1.0, target=TARGET_BER):
    """Peak-to-peak photocurrent at which the BER falls to target."""
    if not 0 < target < 0.25:
        raise ModelError(f"target BER out of range: {target!r}")
    if closure <= 0:
        raise ModelError(f"eye closure must be positive: {closure!r}")
    upper = 2 * (abs(offset) + 30 * sigma) / closure
    return optimize.brentq(lambda current: math.log(ber(current, sigma, offset, closure)) - math.log(target),
                           0.0, upper, xtol=1e-9 * upper, rtol=1e-12)


def pattern_coefficients(frequency, response, bits, tbit, tedge, amplitude):
    """Fourier coefficients, at the harmonics m/T, of a periodic NRZ photocurrent through a response.

    The photocurrent swings between -amplitude and +amplitude with linear edges of tedge centred on
    the bit boundaries, so its mean is left out. frequency must hold the harmonics m/T (m = 1, 2, ...)
    of the pattern period T = len(bits) tbit."""
    bits = np.asarray(bits, dtype=bool)
    count = bits.size
    period = count * tbit
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    harmonics = np.arange(1, frequency.size + 1)
    if frequency.size == 0 or response.shape != frequency.shape:
        raise ModelError("the response needs one value at each harmonic")
    if not np.allclose(frequency, harmonics / period, rtol=1e-6):
        raise ModelError("the response is not sampled at the harmonics of the pattern period")
    if bits.all() or not bits.any():
        raise ModelError("the pattern needs both levels")
    if not np.all(np.isfinite(response)):
        raise ModelError("the response holds a value that is not finite")

    levels = np.where(bits, amplitude, -amplitude)
    spectrum = np.fft.fft(levels)[harmonics % count]
    shape = tbit * np.sinc(frequency * tbit) * np.sinc(frequency * tedge) * np.exp(-1j * np.pi * frequency * tbit)
    return spectrum / period * shape * response


def periodic_wave(frequency, response, bits, tbit, tedge, amplitude, points_per_bit=100):
    """One period of a periodic NRZ photocurrent through a linear response, sampled evenly.

    Takes the same arguments as pattern_coefficients, and returns the samples from the start of the
    first bit, without the mean of the pattern."""
    coefficients = pattern_coefficients(frequency, response, bits, tbit, tedge, amplitude)
    frequency = np.asarray(frequency, dtype=float)
    count = len(bits) * points_per_bit
    times = np.arange(count) * tbit / points_per_bit
    wave = np.zeros(count)
    for start in range(0, frequency.size, 64):
        phases = np.exp(2j * np.pi * np.outer(times, frequency[start:start + 64]))
        wave += 2 * np.real(phases @ coefficients[start:start + 64])
    return wave


def prbs7_eye(frequency, response, bits, tbit, tedge, amplitude):
    """Vertical eye of a periodic NRZ pattern through a linear response.

    frequency must hold the harmonics m/T (m = 1, 2, ...) of the pattern period T = len(bits) tbit,
    and response the complex transfer at each. The photocurrent swings between -amplitude and
    +amplitude with linear edges of tedge centred on the bit boundaries. The mean of the pattern
    moves both levels alike and is left out."""
    bits = np.asarray(bits, dtype=bool)
    count = bits.size
    frequency = np.asarray(frequency, dtype=float)
    coefficients = pattern_coefficients(frequency, response, bits, tbit, tedge, amplitude)

    steps = 50
    offsets = np.arange(steps) * tbit / steps
    best = -np.inf
    for offset in offsets:
        times = (np.arange(count) + 0.5) * tbit + offset
        phases = np.exp(2j * np.pi * np.outer(times, frequency))
        wave = 2 * np.real(phases @ coefficients)
        best = max(best, wave[bits].min() - wave[~bits].max())
    return best


def report(p, offset_ua):
    sigma, powers = integrated(p)
    total = sum(powers.values())
    lines = [f"{name:<11} {math.sqrt(power) * 1e6:8.4f} uA  {100 * power / total:5.1f} %"
             for name, power in sorted(powers.items(), key=lambda item: -item[1])]
    sense = sensitivity(sigma * 1e6, offset_ua, p.eye_closure)
    return sigma, sense, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise and sensitivity of the channel from its block figures")
    parser.add_argument("parameters", help="JSON file written by the model testbench")
    parser.add_argument("--offset", type=float, default=0.5, help="threshold offset after trim, uA")
    args = parser.parse_args(argv)
    try:
        p = Parameters.load(args.parameters)
        sigma, sense, lines = report(p, args.offset)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"inoise_ua = {sigma * 1e6:.5f}")
    print(f"sensitivity_ua = {sense:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
