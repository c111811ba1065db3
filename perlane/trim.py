"""Trim code from a test-mode read of the decision threshold."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

ZERO_CODE = 32
CODES = 64
NOMINAL_LSB_UA = 0.12
NOMINAL_TEMP_C = 27.0
TRIM_TO_TEST_LSB = 5.0 / 3.0
SECOND_READ_SHIFT = 16
KELVIN = 273.15

EXIT_FAILURE = 1
EXIT_SECOND_READ = 3


class TrimError(Exception):
    pass


@dataclass
class Result:
    code50: float | None
    lsb_ua: float
    nominal_lsb: bool
    threshold_ua: float | None = None
    trim: int | None = None
    second_read_trim: int | None = None


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from error

    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise TrimError(f"{path} is empty")
    header = [cell.strip().lower() for cell in rows[0]]
    if header != ["code", "ones"]:
        raise TrimError(f"{path}: header must be 'code,ones', found {','.join(rows[0])!r}")

    codes, fractions = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise TrimError(f"{path} line {number}: expected two fields, found {len(row)}")
        try:
            code_value = float(row[0])
            fraction = float(row[1])
        except ValueError as error:
            raise TrimError(f"{path} line {number}: not a number: {','.join(row)!r}") from error
        codes.append(code_value)
        fractions.append(fraction)
    return codes, fractions


def check_table(codes, fractions):
    if len(codes) != len(fractions):
        raise TrimError("codes and fractions differ in length")
    if len(codes) < 2:
        raise TrimError("the table needs at least two codes")
    for code_value, fraction in zip(codes, fractions):
        if not math.isfinite(code_value) or code_value != int(code_value) or not 0 <= code_value < CODES:
            raise TrimError(f"code {code_value} is not an integer in 0..{CODES - 1}")
        if not math.isfinite(fraction) or not 0.0 <= fraction <= 1.0:
            raise TrimError(f"ones fraction {fraction} at code {int(code_value)} is outside 0..1")

    pairs = sorted((int(code_value), fraction) for code_value, fraction in zip(codes, fractions))
    for (first, _), (second, _) in zip(pairs, pairs[1:]):
        if first == second:
            raise TrimError(f"code {first} appears twice")
    for (first, low), (second, high) in zip(pairs, pairs[1:]):
        if high < low:
            raise TrimError(f"ones fraction falls from {low} at code {first} to {high} at code {second}; "
                            "the read is not monotonic")
    return pairs


def crossing(pairs):
    """Code of the 50 % point by linear interpolation, or None outside the table."""
    if pairs[0][1] > 0.5 or pairs[-1][1] < 0.5:
        return None
    for (first, low), (second, high) in zip(pairs, pairs[1:]):
        if low == 0.5:
            return float(first)
        if low < 0.5 <= high:
            return first + (0.5 - low) / (high - low) * (second - first)
    return float(pairs[-1][0])


def test_lsb(temp_c, lsb_ua=None, lsb_temp_c=None):
    """Test DAC LSB at the die temperature, scaled as PTAT from its reference."""
    if lsb_ua is None:
        reference_ua, reference_c = NOMINAL_LSB_UA, NOMINAL_TEMP_C
    else:
        if lsb_temp_c is None:
            raise TrimError("a measured LSB needs the temperature it was measured at")
        if not math.isfinite(lsb_ua) or lsb_ua <= 0:
            raise TrimError(f"measured LSB {lsb_ua} uA must be positive")
        reference_ua, reference_c = lsb_ua, lsb_temp_c
    for value in (temp_c, reference_c):
        if not math.isfinite(value) or value <= -KELVIN:
            raise TrimError(f"temperature {value} C is not physical")
    return reference_ua * (temp_c + KELVIN) / (reference_c + KELVIN)


def round_half_up(value):
    return math.floor(value + 0.5)


def analyse(codes, fractions, trim_read, temp_c, lsb_ua=None, lsb_temp_c=None):
    if trim_read != int(trim_read) or not 0 <= trim_read < CODES:
        raise TrimError(f"TRIM in force {trim_read} is not a code in 0..{CODES - 1}")
    trim_read = int(trim_read)
    pairs = check_table(codes, fractions)
    lsb = test_lsb(temp_c, lsb_ua, lsb_temp_c)
    result = Result(code50=crossing(pairs), lsb_ua=lsb, nominal_lsb=lsb_ua is None)

    if result.code50 is None:
        # no toggle inside the test range, so move the threshold into it with TRIM
        shift = -SECOND_READ_SHIFT if pairs[-1][1] < 0.5 else SECOND_READ_SHIFT
        second = trim_read + shift
        if not 0 <= second < CODES:
            raise TrimError(f"threshold outside the test range and TRIM {trim_read} leaves no room "
                            f"for a second read at {second}")
        result.second_read_trim = second
        return result

    result.threshold_ua = (result.code50 - ZERO_CODE) * lsb
    trim = trim_read - round_half_up(result.threshold_ua / (lsb * TRIM_TO_TEST_LSB))
    if not 0 <= trim < CODES:
        raise TrimError(f"threshold {result.threshold_ua:.3f} uA needs TRIM {trim}, outside 0..{CODES - 1}")
    result.trim = trim
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m perlane.trim",
        description="Trim code from a test-mode read (CSV table with the header code,ones).",
        epilog="Exit status: 0 with a trim code, 3 when a second read is needed, "
               "1 on a missing, garbled or non-monotonic table or a code outside 0..63.")
    parser.add_argument("table", help="CSV file with header code,ones")
    parser.add_argument("--trim-read", type=int, required=True, help="TRIM code in force during the reads")
    parser.add_argument("--temp", type=float, required=True, help="die temperature during the reads, C")
    parser.add_argument("--lsb", type=float, help="measured test DAC LSB, uA")
    parser.add_argument("--lsb-temp", type=float, help="temperature of the LSB measurement, C")
    args = parser.parse_args(argv)

    try:
        codes, fractions = read_table(args.table)
        result = analyse(codes, fractions, args.trim_read, args.temp, args.lsb, args.lsb_temp)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_FAILURE

    if result.nominal_lsb:
        print(f"note: no measured LSB, using the nominal {NOMINAL_LSB_UA} uA at {NOMINAL_TEMP_C:g} C "
              f"scaled to {args.temp:g} C")
    print(f"lsb_ua = {result.lsb_ua:.5f}")
    if result.second_read_trim is not None:
        side = "above" if result.second_read_trim < args.trim_read else "below"
        print(f"threshold {side} the test range: read again with TRIM {result.second_read_trim}")
        print(f"second_read_trim = {result.second_read_trim}")
        return EXIT_SECOND_READ
    print(f"code50 = {result.code50:.3f}")
    print(f"threshold_ua = {result.threshold_ua:.4f}")
    print(f"trim = {result.trim}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
