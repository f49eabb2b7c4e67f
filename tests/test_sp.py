# ==============================================================================
# test_sp.py  known answers for meas.sp
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata
from meas import sp

SWEEP = np.linspace(0.1e9, 20e9, 200)

# Single-ended INP, INN, OUTP, OUTN to mixed-mode d1, d2, c1, c2
MODES = np.array([
    [1, -1, 0,  0],
    [0,  0, 1, -1],
    [1,  1, 0,  0],
    [0,  0, 1,  1],
]) / np.sqrt(2)


def single_ended(sdd, scc=None, sdc=None):
    """Single-ended S for given mixed-mode blocks, each (points, 2, 2)."""
    points = len(sdd)
    if scc is None:
        scc = np.broadcast_to(np.array([[0.5, 0.1], [0.1, 0.3]]), (points, 2, 2))
    if sdc is None:
        sdc = np.broadcast_to(np.array([[0.1, 0.02], [0.15, -0.05j]]), (points, 2, 2))
    mixed = np.zeros((points, 4, 4), dtype=complex)
    mixed[:, :2, :2] = sdd
    mixed[:, 2:, 2:] = scc
    mixed[:, :2, 2:] = sdc
    mixed[:, 2:, :2] = 0.5 * np.swapaxes(sdc, 1, 2)
    return MODES.T @ mixed @ MODES


def constant(matrix, points=len(SWEEP)):
    return np.broadcast_to(np.asarray(matrix, dtype=complex), (points, 2, 2)).copy()


def write_sp(folder, freq, s):
    vectors = [s[:, row, column] for row in range(4) for column in range(4)]
    return write_wrdata(folder / "sp.txt", freq, *vectors)


def expected_k(sdd):
    s11, s12, s21, s22 = sdd[0, 0], sdd[0, 1], sdd[1, 0], sdd[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


# ------------------------------------------------------------------------------
# Mixed-mode conversion
# ------------------------------------------------------------------------------

def test_conversion_matches_textbook_formula():
    rng = np.random.default_rng(7)
    s = 0.3 * (rng.normal(size=(5, 4, 4)) + 1j * rng.normal(size=(5, 4, 4)))
    positive, negative = [0, 2], [1, 3]
    reference = np.empty((5, 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            reference[:, i, j] = 0.5 * (s[:, positive[i], positive[j]] - s[:, positive[i], negative[j]]
                                        - s[:, negative[i], positive[j]] + s[:, negative[i], negative[j]])
    sdd = sp.differential(np.linspace(1e9, 5e9, 5), s)
    assert np.allclose(sdd, reference, atol=1e-12)


def test_conversion_round_trip():
    sdd = constant([[0.2, 0.05], [3.0, 0.4]], 3)
    assert np.allclose(sp.differential(np.array([1e9, 2e9, 3e9]), single_ended(sdd)), sdd, atol=1e-12)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("s21", [3.0, -3.0])
def test_known_two_port(tmp_path, measure, s21):
    sdd = [[0.2, 0.05], [s21, 0.4]]
    write_sp(tmp_path, SWEEP, single_ended(constant(sdd)))
    result = measure("sp", "--dir", tmp_path)
    assert result.code == 0, result.err

    k, delta = expected_k(np.array(sdd))
    assert result.figures["s11_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert result.figures["gain_sdd21_5g_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-3)
    assert result.figures["k_min"] == pytest.approx(k, rel=1e-4)
    assert result.figures["delta_max"] == pytest.approx(delta, rel=1e-4)
    assert set(result.figures) == {"s11_max_db", "k_min", "delta_max", "gain_sdd21_5g_db"}


def test_sign_of_sdd21_changes_delta(tmp_path, measure):
    values = []
    for s21 in (3.0, -3.0):
        write_sp(tmp_path, SWEEP, single_ended(constant([[0.2, 0.05], [s21, 0.4]])))
        values.append(measure("sp", "--dir", tmp_path).figures["delta_max"])
    assert values[0] == pytest.approx(0.07, abs=1e-4)
    assert values[1] == pytest.approx(0.23, abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_s11_band_maximum(tmp_path, measure, rising):
    freq = SWEEP
    slope = (freq - 3.5e9) / 3.5e9 if rising else (7e9 - freq) / 3.5e9
    magnitude = 0.1 + 0.2 * np.clip(slope, 0, 1)

    # Out-of-band reflection that must not count
    magnitude[(freq < 3.45e9) | (freq > 7.05e9)] = 0.9
    sdd = constant([[0, 0.05], [3.0, 0.1]])
    sdd[:, 0, 0] = magnitude
    write_sp(tmp_path, freq, single_ended(sdd))
    result = measure("sp", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)


@pytest.mark.parametrize("worst_at_low_end", [True, False])
def test_stability_worst_point(tmp_path, measure, worst_at_low_end):
    freq = np.append(SWEEP, 25e9)
    sdd = constant([[0, 0.05], [3.0, 0]], len(freq))
    sdd[0 if worst_at_low_end else 199, 1, 0] = 10.0

    # Beyond the sweep limit, must not count
    sdd[-1, 1, 0] = 18.0
    write_sp(tmp_path, freq, single_ended(sdd))
    result = measure("sp", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["k_min"] == pytest.approx((1 + 0.5 ** 2) / (2 * 0.5), rel=1e-4)
    assert result.figures["delta_max"] == pytest.approx(0.5, rel=1e-4)


def test_gain_interpolated_at_5ghz(tmp_path, measure):
    freq = np.concatenate([[0.1e9], np.arange(0.15e9, 19.9e9, 0.1e9), [20e9]])
    assert not np.any(np.isclose(freq, 5e9))
    sdd = constant([[0.1, 0.05], [1, 0.1]], len(freq))
    sdd[:, 1, 0] = 10 ** ((6 + 4 * (freq - 5e9) / 1e9) / 20)
    write_sp(tmp_path, freq, single_ended(sdd))
    result = measure("sp", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["gain_sdd21_5g_db"] == pytest.approx(6.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def good_file(folder):
    return write_sp(folder, SWEEP, single_ended(constant([[0.2, 0.05], [3.0, 0.4]])))


def test_missing_file(tmp_path, measure):
    assert_fails(measure("sp", "--dir", tmp_path), "sp.txt", "missing")


def test_missing_folder(tmp_path, measure):
    assert_fails(measure("sp", "--dir", tmp_path / "absent"), "does not exist")


def test_no_folder_given(measure):
    assert_fails(measure("sp"), "SIGNOFF_DIR")


def test_empty_file(tmp_path, measure):
    (tmp_path / "sp.txt").write_text("")
    assert_fails(measure("sp", "--dir", tmp_path), "empty")


def test_garbled_line(tmp_path, measure):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("sp", "--dir", tmp_path), "line 51", "unreadable")


def test_not_a_number(tmp_path, measure):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[4] = "nan"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("sp", "--dir", tmp_path), "line 11", "not finite")


def test_wrong_column_count(tmp_path, measure):
    s = single_ended(constant([[0.2, 0.05], [3.0, 0.4]]))
    write_wrdata(tmp_path / "sp.txt", SWEEP, *[s[:, 0, column] for column in range(4)])
    assert_fails(measure("sp", "--dir", tmp_path), "12 columns, expected 48")


def test_truncated_last_line(tmp_path, measure):
    path = good_file(tmp_path)
    text = path.read_text()
    path.write_text(text[:-40] + "\n")
    assert_fails(measure("sp", "--dir", tmp_path), "line 200", "expected 48")


def test_mismatched_scale_columns(tmp_path, measure):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[3] = "9.99e9"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("sp", "--dir", tmp_path), "scale column 4")


@pytest.mark.parametrize("low, high", [(0.2e9, 20e9), (0.1e9, 19e9)])
def test_sweep_too_narrow(tmp_path, measure, low, high):
    freq = np.linspace(low, high, 200)
    write_sp(tmp_path, freq, single_ended(constant([[0.2, 0.05], [3.0, 0.4]], 200)))
    assert_fails(measure("sp", "--dir", tmp_path), "does not cover")


def test_too_few_band_points(tmp_path, measure):
    freq = np.array([0.1, 1, 3, 4, 5, 6, 8, 12, 20]) * 1e9
    write_sp(tmp_path, freq, single_ended(constant([[0.2, 0.05], [3.0, 0.4]], len(freq))))
    assert_fails(measure("sp", "--dir", tmp_path), "3 points", "at least 5")


def test_unilateral_k_undefined(tmp_path, measure):
    write_sp(tmp_path, SWEEP, single_ended(constant([[0.2, 0], [3.0, 0.4]])))
    assert_fails(measure("sp", "--dir", tmp_path), "K is undefined")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_module_run_from_signoff_dir(tmp_path):
    good_file(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    completed = subprocess.run([sys.executable, "-m", "meas.sp"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    lines = [line for line in completed.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["s11_max_db", "k_min", "delta_max",
                                                         "gain_sdd21_5g_db"]


def test_module_failure_exit_code(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    completed = subprocess.run([sys.executable, "-m", "meas.sp"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert "sp.txt" in completed.stderr


# ------------------------------------------------------------------------------
# ngspice layout
# ------------------------------------------------------------------------------

SP_DECK = """sp layout check with a differential resistive amplifier
V1 inp  0 dc 0 ac 1 portnum 1 z0 50
V2 inn  0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50
Rin  inp  inn  120
Cin  inp  inn  0.1p
Rfp  inp  outp 500
Rfn  inn  outn 500
Gp   outp 0 inp inn 0.025
Gn   outn 0 inn inp 0.025
Rout outp outn 160
Rcp  outp 0 1k
Rcn  outn 0 1k
.control
set num_threads=1
sp lin 200 0.1e9 20e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
"""


def half_circuit_sdd(freq):
    """Differential half circuit at 50 ohm: the same network seen per side."""
    rin, cin, rf, gm, rout, rcommon = 60.0, 0.2e-12, 500.0, 0.05, 80.0, 1e3
    omega = 2 * np.pi * freq
    y = np.empty((len(freq), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / rin + 1j * omega * cin + 1 / rf
    y[:, 0, 1] = -1 / rf
    y[:, 1, 0] = gm - 1 / rf
    y[:, 1, 1] = 1 / rout + 1 / rf + 1 / rcommon
    unit = np.eye(2)
    return (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)


def test_ngspice_layout(tmp_path, measure):
    run_ngspice(tmp_path, SP_DECK)
    result = measure("sp", "--dir", tmp_path)
    assert result.code == 0, result.err

    freq = SWEEP
    sdd = half_circuit_sdd(freq)
    s11_db = 20 * np.log10(np.abs(sdd[:, 0, 0]))
    band = (freq >= 3.5e9 - 1) & (freq <= 7e9 + 1)
    k, delta = zip(*(expected_k(matrix) for matrix in sdd))
    assert result.figures["s11_max_db"] == pytest.approx(np.max(s11_db[band]), abs=2e-3)
    assert result.figures["k_min"] == pytest.approx(min(k), rel=1e-4)
    assert result.figures["delta_max"] == pytest.approx(max(delta), rel=1e-4)
    gain = 20 * np.log10(np.abs(half_circuit_sdd(np.array([5e9]))[0, 1, 0]))
    assert result.figures["gain_sdd21_5g_db"] == pytest.approx(gain, abs=2e-3)
