# ==============================================================================
# test_noise.py  known answers for meas.noise and the pad bench
# ==============================================================================

import math
import re

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata

K_T0 = 1.380649e-23 * 290.0
BENCH = ROOT / "benches" / "nf_pad.sp"


def density(factor, rsource=100.0):
    """inoise in V/sqrt(Hz) that gives the noise factor against rsource."""
    return np.sqrt(np.asarray(factor) * 4 * K_T0 * rsource)


def write_noise(folder, freq, inoise):
    return write_wrdata(folder / "noise.txt", freq, inoise)


def lin_sweep():
    return np.linspace(3.5e9, 7e9, 36)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_density(tmp_path, measure):
    write_noise(tmp_path, lin_sweep(), density(np.full(36, 2.0)))
    result = measure("noise", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"nf_max_db": 3.0103, "nf_5g_db": 3.0103}, abs=1e-3)


def test_resistor_at_290k(tmp_path, measure):
    # A 100 ohm source alone has F = 1
    write_noise(tmp_path, lin_sweep(), np.full(36, math.sqrt(4 * K_T0 * 100)))
    result = measure("noise", "--dir", tmp_path)
    assert result.figures["nf_max_db"] == pytest.approx(0.0, abs=1e-4)


def test_double_density_adds_6db(tmp_path, measure):
    inoise = density(np.full(36, 3.0))
    write_noise(tmp_path, lin_sweep(), inoise)
    single = measure("noise", "--dir", tmp_path).figures
    write_noise(tmp_path, lin_sweep(), 2 * inoise)
    double = measure("noise", "--dir", tmp_path).figures
    assert double["nf_max_db"] - single["nf_max_db"] == pytest.approx(6.0206, abs=1e-3)
    assert double["nf_5g_db"] - single["nf_5g_db"] == pytest.approx(6.0206, abs=1e-3)


def test_source_resistance_option(tmp_path, measure):
    write_noise(tmp_path, lin_sweep(), density(np.full(36, 2.0)))
    result = measure("noise", "--dir", tmp_path, "--rsource", 50)
    assert result.figures["nf_max_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_band_maximum(tmp_path, measure, rising):
    freq = np.linspace(3.0e9, 8.0e9, 51)
    ramp = (freq - 3.5e9) / 3.5e9 if rising else (7e9 - freq) / 3.5e9
    factor = 1.5 + 1.5 * np.clip(ramp, 0, 1)

    # Out-of-band noise that must not count
    factor[(freq < 3.45e9) | (freq > 7.05e9)] = 20.0
    write_noise(tmp_path, freq, density(factor))
    result = measure("noise", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["nf_max_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-3)
    spot = 1.5 + 1.5 * (1.5 if rising else 2.0) / 3.5
    assert result.figures["nf_5g_db"] == pytest.approx(10 * math.log10(spot), abs=1e-3)


def test_band_edge_between_points(tmp_path, measure):
    # Decade sweep style grid, the edges fall between points
    freq = np.array([3.3, 3.6, 4.2, 5.1, 6.0, 6.8, 7.4]) * 1e9
    factor = 5.0 - (freq - 3.3e9) / 1e9
    write_noise(tmp_path, freq, density(factor))
    result = measure("noise", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["nf_max_db"] == pytest.approx(10 * math.log10(4.8), abs=1e-3)
    assert result.figures["nf_5g_db"] == pytest.approx(10 * math.log10(3.3), abs=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, measure):
    assert_fails(measure("noise", "--dir", tmp_path), "noise.txt", "missing")


def test_empty_file(tmp_path, measure):
    (tmp_path / "noise.txt").write_text("\n")
    assert_fails(measure("noise", "--dir", tmp_path), "empty")


def test_garbled_line(tmp_path, measure):
    path = write_noise(tmp_path, lin_sweep(), density(np.full(36, 2.0)))
    lines = path.read_text().splitlines()
    lines[7] = " 4.20000000e+09  garbage"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("noise", "--dir", tmp_path), "line 8", "unreadable")


def test_wrong_column_count(tmp_path, measure):
    inoise = density(np.full(36, 2.0))
    write_wrdata(tmp_path / "noise.txt", lin_sweep(), inoise, inoise)
    assert_fails(measure("noise", "--dir", tmp_path), "4 columns, expected 2")


@pytest.mark.parametrize("low, high", [(3.6e9, 7e9), (3.5e9, 6.9e9)])
def test_range_not_covered(tmp_path, measure, low, high):
    write_noise(tmp_path, np.linspace(low, high, 36), density(np.full(36, 2.0)))
    assert_fails(measure("noise", "--dir", tmp_path), "does not cover")


def test_too_few_points(tmp_path, measure):
    write_noise(tmp_path, np.array([3.5e9, 7e9]), density([2.0, 2.0]))
    assert_fails(measure("noise", "--dir", tmp_path), "at least 3")


def test_zero_density(tmp_path, measure):
    inoise = density(np.full(36, 2.0))
    inoise[4] = 0.0
    write_noise(tmp_path, lin_sweep(), inoise)
    assert_fails(measure("noise", "--dir", tmp_path), "zero or negative")


def test_frequency_not_increasing(tmp_path, measure):
    freq = lin_sweep()
    freq[[10, 11]] = freq[[11, 10]]
    write_noise(tmp_path, freq, density(np.full(36, 2.0)))
    assert_fails(measure("noise", "--dir", tmp_path), "not increasing")


def test_bad_source_resistance(tmp_path, measure):
    write_noise(tmp_path, lin_sweep(), density(np.full(36, 2.0)))
    assert_fails(measure("noise", "--dir", tmp_path, "--rsource", 0), "--rsource")


# ------------------------------------------------------------------------------
# Pad bench through ngspice
# ------------------------------------------------------------------------------

def test_bench_title_and_default_temperature():
    lines = BENCH.read_text().splitlines()
    assert lines[0].strip() and not lines[0].startswith(("*", "."))
    assert sum(1 for line in lines if re.match(r"^\.temp\s", line)) == 1


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_pad_bench(tmp_path, measure, celsius):
    deck, count = re.subn(r"(?m)^\.temp\s.*$", f".temp {celsius}", BENCH.read_text())
    assert count == 1
    run_ngspice(tmp_path, deck, "nf_pad.sp")

    result = measure("noise", "--dir", tmp_path)
    assert result.code == 0, result.err
    expected = 10 * math.log10(1 + (celsius + 273.15) / 290)
    assert result.figures["nf_max_db"] == pytest.approx(expected, abs=0.05)
    assert result.figures["nf_5g_db"] == pytest.approx(expected, abs=0.05)


def test_pad_bench_spot_values():
    assert 10 * math.log10(1 + 358.15 / 290) == pytest.approx(3.49, abs=0.005)
    assert 10 * math.log10(1 + 233.15 / 290) == pytest.approx(2.56, abs=0.005)
