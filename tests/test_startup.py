# ==============================================================================
# test_startup.py  known answers for meas.startup
# ==============================================================================

import re

import numpy as np
import pytest

from conftest import ROOT, assert_fails, write_wrdata
from meas.startup import DESIGN_CURRENT

STEP = 1e-9
RECORD = 2000e-9
DESIGN = DESIGN_CURRENT["tt"]


def record_time(end=RECORD, step=STEP):
    return step * np.arange(int(round(end / step)) + 1)


def rise(time, final, start, tau):
    """Zero until start, then an exponential approach to final."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


VDD = 1.2


def ready_edge(time, at=330e-9):
    return np.where(time < at, 0.0, VDD)


def write_level(folder, record_ns=2000, vdd=VDD):
    (folder / "level.txt").write_text(f"record_ns = {record_ns}\nvdd = {vdd}\n")


def write_record(folder, time, branch, kicker=None, ready=None, record_ns=2000):
    if kicker is None:
        kicker = np.zeros_like(time)
    if ready is None:
        ready = ready_edge(time)
    write_level(folder, record_ns)
    return write_wrdata(folder / "startup.txt", time, branch, kicker, ready)


def run_startup(measure, folder, corner="tt"):
    return measure("startup", "--dir", folder, "--corner", corner)


def band_entry(start, tau):
    """Time at which rise() comes within 10% of its final value."""
    return start + tau * np.log(10)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_start(tmp_path, measure):
    time = record_time()
    write_record(tmp_path, time, rise(time, 1.05 * DESIGN, 100e-9, 80e-9))
    result = run_startup(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_start_ns"] == pytest.approx(band_entry(100e-9, 80e-9) * 1e9, abs=1.5)
    assert result.figures["i_settled_ua"] == pytest.approx(1.05 * DESIGN * 1e6, rel=1e-4)
    assert result.figures["i_design_ua"] == pytest.approx(DESIGN * 1e6, rel=1e-9)
    assert result.figures["i_ratio"] == pytest.approx(1.05, rel=1e-4)


def test_solver_time_points(tmp_path, measure):
    # Uneven steps as ngspice takes them, fine near the start and coarse later
    rng = np.random.default_rng(7)
    steps = np.concatenate([rng.uniform(0.02e-9, 0.5e-9, 1000), rng.uniform(1e-9, 5e-9, 600)])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < RECORD]
    time = np.append(time, RECORD)
    write_record(tmp_path, time, rise(time, DESIGN, 100e-9, 80e-9))
    result = run_startup(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_start_ns"] == pytest.approx(band_entry(100e-9, 80e-9) * 1e9, abs=5)
    assert result.figures["t_start_ns"] >= band_entry(100e-9, 80e-9) * 1e9
    assert result.figures["i_ratio"] == pytest.approx(1.0, rel=1e-4)


def test_design_current_of_corner(tmp_path, measure):
    time = record_time()
    write_record(tmp_path, time, rise(time, 20e-6, 100e-9, 50e-9))
    result = run_startup(measure, tmp_path, corner="ss_cold")
    assert result.figures["i_design_ua"] == pytest.approx(DESIGN_CURRENT["ss_cold"] * 1e6, rel=1e-9)
    assert result.figures["i_ratio"] == pytest.approx(20e-6 / DESIGN_CURRENT["ss_cold"], rel=1e-4)


def test_overshoot_settles_late(tmp_path, measure):
    # 50% above the settled value at 200 ns and back inside 10% only at 1200 ns,
    # though it first crossed 90% of the settled value near 160 ns
    time = record_time()
    bump = np.interp(time, [0, 100e-9, 200e-9, 1200e-9, 1400e-9], [0, 0, 0.5, 0.1, 0.0])
    branch = np.where(time < 100e-9, 0.0, DESIGN * (1 + bump) * np.clip((time - 100e-9) / 100e-9, 0, 1))
    write_record(tmp_path, time, branch)
    result = run_startup(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_start_ns"] == pytest.approx(1201, abs=1.5)
    assert result.figures["t_start_ns"] > 1000


def test_low_from_below_counts(tmp_path, measure):
    # An undershoot of 20% after the first approach holds the start back.
    time = record_time()
    dip = np.interp(time, [0, 300e-9, 400e-9, 700e-9, 2000e-9], [0, 0, 0.2, 0.0, 0.0])
    branch = rise(time, DESIGN, 100e-9, 20e-9) * (1 - dip)
    write_record(tmp_path, time, branch)
    result = run_startup(measure, tmp_path)
    assert result.figures["t_start_ns"] == pytest.approx(551, abs=1.5)


def test_kicker_stays_on(tmp_path, measure):
    time = record_time()
    branch = rise(time, DESIGN, 100e-9, 30e-9)
    write_record(tmp_path, time, branch, kicker=0.05 * branch)
    result = run_startup(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_start_ns"] == pytest.approx(2000, abs=0.5)
    assert "outside" in result.out


@pytest.mark.parametrize("kicker_off", [300e-9, 900e-9])
def test_kicker_or_branch_last(tmp_path, measure, kicker_off):
    # The branch is inside its band at 169 ns; the later of the two sets the start.
    time = record_time()
    branch = rise(time, DESIGN, 100e-9, 30e-9)
    kicker = np.where(time < kicker_off, 0.02 * DESIGN, 0.001 * DESIGN)
    write_record(tmp_path, time, branch, kicker=-kicker)
    result = run_startup(measure, tmp_path)
    expected = max(band_entry(100e-9, 30e-9), kicker_off) * 1e9
    assert result.figures["t_start_ns"] == pytest.approx(expected, abs=1.5)


def test_settled_low_reads_in_ratio(tmp_path, measure):
    time = record_time()
    write_record(tmp_path, time, rise(time, 0.7 * DESIGN, 100e-9, 30e-9))
    result = run_startup(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["i_ratio"] == pytest.approx(0.7, rel=1e-4)
    assert result.figures["t_start_ns"] == pytest.approx(band_entry(100e-9, 30e-9) * 1e9, abs=1.5)


def test_dead_bias_reads_record_length(tmp_path, measure):
    time = record_time()
    write_record(tmp_path, time, np.full_like(time, 2e-12), kicker=np.full_like(time, 1e-12))
    result = run_startup(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_start_ns"] == pytest.approx(2000, abs=0.5)
    assert result.figures["i_ratio"] < 1e-3
    assert "did not start" in result.out


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_record(tmp_path, measure):
    write_level(tmp_path)
    assert_fails(run_startup(measure, tmp_path), "missing")


def test_missing_level(tmp_path, measure):
    time = record_time()
    write_wrdata(tmp_path / "startup.txt", time, rise(time, DESIGN, 100e-9, 30e-9), 0 * time, ready_edge(time))
    assert_fails(run_startup(measure, tmp_path), "level.txt")


def test_level_without_supply(tmp_path, measure):
    time = record_time()
    write_record(tmp_path, time, rise(time, DESIGN, 100e-9, 30e-9))
    (tmp_path / "level.txt").write_text("record_ns = 2000\n")
    assert_fails(run_startup(measure, tmp_path), "level.txt")


def test_ready_never_rises(tmp_path, measure):
    time = record_time()
    write_record(tmp_path, time, rise(time, DESIGN, 100e-9, 30e-9), ready=0.02 * np.ones_like(time))
    assert_fails(run_startup(measure, tmp_path), "ready")


def test_garbled_line(tmp_path, measure):
    time = record_time()
    path = write_record(tmp_path, time, rise(time, DESIGN, 100e-9, 30e-9))
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_startup(measure, tmp_path), "line 701")


def test_short_record(tmp_path, measure):
    # A run that stopped at 900 ns must not read as a bias that settled.
    time = record_time(end=900e-9)
    write_record(tmp_path, time, rise(time, DESIGN, 100e-9, 30e-9))
    assert_fails(run_startup(measure, tmp_path), "expected 0 to 2000 ns")


def test_missing_kicker_column(tmp_path, measure):
    time = record_time()
    write_level(tmp_path)
    write_wrdata(tmp_path / "startup.txt", time, rise(time, DESIGN, 100e-9, 30e-9), ready_edge(time))
    assert_fails(run_startup(measure, tmp_path), "columns")


@pytest.mark.parametrize("corner", ["nokit_corner", ""])
def test_unknown_corner(tmp_path, measure, monkeypatch, corner):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    time = record_time()
    write_record(tmp_path, time, rise(time, DESIGN, 100e-9, 30e-9))
    assert_fails(run_startup(measure, tmp_path, corner=corner), "corner")


# ------------------------------------------------------------------------------
# Design currents
# ------------------------------------------------------------------------------

def test_design_currents_match_derivation():
    text = (ROOT / "doc" / "derivation.md").read_text()
    tables = re.findall(r"^\| Figure \|(.*)\|$((?:\n\|.*\|$)*?)\n\| Design current \|(.*)\|$", text, re.MULTILINE)
    assert tables, "no design current row in doc/derivation.md"
    documented = {}
    for header, _, row in tables:
        corners = [cell.strip() for cell in header.split("|")]
        values = [float(cell.split()[0]) for cell in row.split("|")]
        documented.update(zip(corners, values))
    assert documented == pytest.approx({name: value * 1e6 for name, value in DESIGN_CURRENT.items()})
