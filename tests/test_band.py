# ==============================================================================
# test_band.py  gain ripple, channel fall and group delay
# ==============================================================================

import math
import re

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata
from meas import band

BENCH   = ROOT / "benches" / "ac.sp"
NETWORK = ROOT / "tests" / "cases" / "band_network.sp"
GRID    = np.linspace(3.5e9, 7.0e9, 351)


# ------------------------------------------------------------------------------
# Closed form of the two-tank network
# ------------------------------------------------------------------------------

def tank(freq, r, l, c):
    omega = 2 * math.pi * np.asarray(freq)
    susceptance = omega * c - 1 / (omega * l)
    impedance = 1 / (1 / r + 1j * susceptance)
    delay = r * (c + 1 / (omega ** 2 * l)) / (1 + (r * susceptance) ** 2)
    return impedance, delay


def closed_form(freq, values):
    z1, delay1 = tank(freq, values["r1"], values["l1"], values["c1"])
    z2, delay2 = tank(freq, values["r2"], values["l2"], values["c2"])
    gain = 20 * np.log10(np.abs(values["gm1"] * z1 * values["gm2"] * z2))
    return gain, delay1 + delay2


def tuned(freq, c):
    return 1 / ((2 * math.pi * freq) ** 2 * c)


SINGLE  = {"gm1": 20e-3, "r1": 200, "l1": tuned(5.834e9, 1e-12), "c1": 1e-12,
           "gm2": 10e-3, "r2": 100, "l2": 1, "c2": 1e-21}
STAGGER = {"gm1": 20e-3, "r1": 150, "l1": tuned(4.3e9, 1.2e-12), "c1": 1.2e-12,
           "gm2": 10e-3, "r2": 180, "l2": tuned(6.2e9, 0.8e-12), "c2": 0.8e-12}


def expected(values):
    gain, _ = closed_form(GRID, values)
    figures = {"gain_ripple_db": np.max(gain) - np.min(gain), "gain_peak_ghz": GRID[np.argmax(gain)] / 1e9}
    for name, (low, high, centre) in band.CHANNELS.items():
        dense, _ = closed_form(np.linspace(low, high, 5001), values)
        figures[f"{name}_fall_db"] = np.max(dense) - np.min(dense)
        figures[f"{name}_delay_ps"] = closed_form([centre], values)[1][0] * 1e12
    return figures


# ------------------------------------------------------------------------------
# The ac bench on the network, through ngspice
# ------------------------------------------------------------------------------

def run_bench(folder, measure, values):
    deck, count = re.subn(r"(?m)^\.include \.\./ip/nailna\.spice$", f".include {NETWORK.name}",
                          BENCH.read_text())
    assert count == 1
    text = NETWORK.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)(\s{name} = )\S+", rf"\g<1>{value:.10g}", text)
        assert count == 1, name
    (folder / NETWORK.name).write_text(text)
    run_ngspice(folder, deck, "ac.sp")

    result = measure("band", "--dir", folder)
    assert result.code == 0, result.err
    return result.figures


@pytest.mark.parametrize("values", [SINGLE, STAGGER], ids=["single_off_grid", "stagger"])
def test_bench_on_tank_network(tmp_path, measure, values):
    figures = run_bench(tmp_path, measure, values)
    for name, value in expected(values).items():
        tolerance = 0.005 if name.endswith("_db") else 1e-6 if name.endswith("_ghz") else 0.001 * value
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def test_single_tank_peak_on_nearest_grid_point(tmp_path, measure):
    figures = run_bench(tmp_path, measure, SINGLE)
    assert figures["gain_peak_ghz"] == pytest.approx(5.83, abs=1e-6)


def test_stagger_has_two_humps():
    gain, _ = closed_form(GRID, STAGGER)
    inner = np.nonzero((gain[1:-1] > gain[:-2]) & (gain[1:-1] > gain[2:]))[0]
    assert len(inner) == 2


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def write_band(folder, freq=GRID, values=SINGLE, phase=None):
    gain, delay = closed_form(freq, values)
    if phase is None:
        phase = -2 * math.pi * np.cumsum(np.concatenate([[0], np.diff(freq)]) * delay)
    write_wrdata(folder / band.FILE_NAME, freq, gain, phase)


def test_synthetic_record_reads(tmp_path, measure):
    write_band(tmp_path)
    result = measure("band", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["gain_peak_ghz"] == pytest.approx(5.83)


def test_missing_file(tmp_path, measure):
    assert_fails(measure("band", "--dir", tmp_path), "file missing")


def test_coarse_grid(tmp_path, measure):
    write_band(tmp_path, freq=np.linspace(3.5e9, 7e9, 36))
    assert_fails(measure("band", "--dir", tmp_path), "at most 10 MHz")


def test_band_not_covered(tmp_path, measure):
    write_band(tmp_path, freq=np.linspace(3.5e9, 6.5e9, 301))
    assert_fails(measure("band", "--dir", tmp_path), "does not cover")


def test_wrapped_phase(tmp_path, measure):
    gain, _ = closed_form(GRID, SINGLE)
    phase = np.angle(np.exp(-1j * 2 * math.pi * GRID * 2e-9))
    write_wrdata(tmp_path / band.FILE_NAME, GRID, gain, phase)
    assert_fails(measure("band", "--dir", tmp_path), "cph")


def test_gain_only(tmp_path, measure):
    gain, _ = closed_form(GRID, SINGLE)
    write_wrdata(tmp_path / band.FILE_NAME, GRID, gain)
    assert_fails(measure("band", "--dir", tmp_path), "columns")


def test_garbled_line(tmp_path, measure):
    write_band(tmp_path)
    path = tmp_path / band.FILE_NAME
    lines = path.read_text().splitlines()
    lines[100] = " 4.49e9 nan 1 2"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("band", "--dir", tmp_path), "line 101")
