import subprocess
import sys
from pathlib import Path

import pytest

from perlane import trim

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def nominal_lsb(temp_c):
    return 0.12 * (temp_c + 273.15) / 300.15


def die_reads(natural_ua, trim_read, lsb_ua):
    """Noise-free reads of a die whose threshold at TRIM 32 is natural_ua."""
    threshold = natural_ua + (trim_read - 32) * lsb_ua * 5 / 3
    return list(range(64)), [1.0 if (code - 32) * lsb_ua > threshold else 0.0 for code in range(64)]


def write_table(path, codes, fractions):
    lines = ["code,ones"] + [f"{code},{fraction}" for code, fraction in zip(codes, fractions)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "perlane.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


# known answers

def test_positive_threshold_known_answer():
    run = run_cli(CASES / "trim_plus_1ua.csv", "--trim-read", 32, "--temp", 27)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["code50"] == pytest.approx(40.5)
    assert values["threshold_ua"] == pytest.approx(1.02, abs=1e-4)
    assert values["trim"] == 27
    assert "nominal" in run.stdout


def test_negative_threshold_known_answer():
    codes, fractions = die_reads(-1.0, 32, 0.12)
    result = trim.analyse(codes, fractions, 32, 27.0)
    assert result.code50 == pytest.approx(23.5)
    assert result.threshold_ua == pytest.approx(-1.02)
    assert result.trim == 37


def test_averaged_reads_in_either_order():
    codes, fractions = trim.read_table(CASES / "trim_averaged_descending.csv")
    descending = trim.analyse(codes, fractions, 32, 27.0)
    ascending = trim.analyse(codes[::-1], fractions[::-1], 32, 27.0)
    assert descending.code50 == ascending.code50 == pytest.approx(38.5)
    assert descending.threshold_ua == pytest.approx(0.78)
    assert descending.trim == ascending.trim == 28


def test_trim_code_respects_trim_in_force():
    codes, fractions = die_reads(0.6, 40, 0.12)
    result = trim.analyse(codes, fractions, 40, 27.0)
    # threshold at TRIM 40 is 0.6 + 8 x 0.2 = 2.2 uA
    assert result.threshold_ua == pytest.approx(2.22)
    assert result.trim == 29


# second read beyond the test range

@pytest.mark.parametrize("natural, first_trim, final_trim", [(4.5, 16, 10), (-4.5, 48, 54)])
def test_second_read(tmp_path, natural, first_trim, final_trim):
    lsb = nominal_lsb(27.0)
    first = write_table(tmp_path / "first.csv", *die_reads(natural, 32, lsb))
    run = run_cli(first, "--trim-read", 32, "--temp", 27)
    assert run.returncode == trim.EXIT_SECOND_READ, run.stdout + run.stderr
    values = figures(run.stdout)
    assert values["second_read_trim"] == first_trim
    assert "trim" not in values

    second = write_table(tmp_path / "second.csv", *die_reads(natural, first_trim, lsb))
    run = run_cli(second, "--trim-read", first_trim, "--temp", 27)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["trim"] == final_trim
    residual = natural + (final_trim - 32) * 0.2
    assert abs(residual) <= 0.1 + 1e-9


def test_second_read_without_room_fails():
    codes, fractions = die_reads(8.4, 10, 0.12)
    with pytest.raises(trim.TrimError):
        trim.analyse(codes, fractions, 10, 27.0)


def test_clamped_result_fails(tmp_path):
    table = write_table(tmp_path / "read.csv", *die_reads(3.0 + 27 * 0.2, 5, 0.12))
    run = run_cli(table, "--trim-read", 5, "--temp", 27)
    assert run.returncode == trim.EXIT_FAILURE
    assert "outside 0..63" in run.stderr
    assert "trim" not in figures(run.stdout)


# lsb and temperature

def test_measured_lsb_used_at_another_temperature(tmp_path):
    hot_lsb = 0.12 * (105 + 273.15) / (27 + 273.15)
    table = write_table(tmp_path / "hot.csv", *die_reads(3.0, 32, hot_lsb))
    run = run_cli(table, "--trim-read", 32, "--temp", 105, "--lsb", 0.12, "--lsb-temp", 27)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["lsb_ua"] == pytest.approx(hot_lsb, rel=1e-4)
    assert abs(values["threshold_ua"] - 3.0) <= hot_lsb / 2
    assert "nominal" not in run.stdout


def test_nominal_lsb_is_scaled_to_die_temperature():
    assert trim.test_lsb(-40.0) == pytest.approx(0.12 * 233.15 / 300.15)
    assert trim.test_lsb(105.0, 0.13, 27.0) == pytest.approx(0.13 * 378.15 / 300.15)


def test_measured_lsb_needs_its_temperature():
    with pytest.raises(trim.TrimError):
        trim.test_lsb(27.0, 0.12, None)


def test_trim_code_does_not_depend_on_lsb():
    codes, fractions = die_reads(2.0, 32, 0.12)
    assert trim.analyse(codes, fractions, 32, 27.0, 0.10, 27.0).trim == \
        trim.analyse(codes, fractions, 32, 27.0, 0.14, 27.0).trim == 22


# bad input

@pytest.mark.parametrize("name, message", [
    ("trim_not_monotonic.csv", "not monotonic"),
    ("trim_garbled.csv", "not a number"),
    ("trim_bad_header.csv", "header"),
    ("trim_duplicate_code.csv", "twice"),
    ("trim_fraction_range.csv", "outside 0..1"),
    ("trim_header_only.csv", "at least two"),
    ("no_such_table.csv", "cannot read"),
])
def test_bad_table_fails(name, message):
    run = run_cli(CASES / name, "--trim-read", 32, "--temp", 27)
    assert run.returncode == trim.EXIT_FAILURE
    assert message in run.stderr
    assert "trim" not in figures(run.stdout)


def test_missing_argument_fails():
    run = run_cli(CASES / "trim_plus_1ua.csv", "--temp", 27)
    assert run.returncode != 0
