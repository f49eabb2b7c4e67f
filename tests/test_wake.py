# ==============================================================================
# test_wake.py  known answers for meas.wake
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import assert_fails, run_ngspice, write_wrdata

STEP = 5e-12
VDD = 1.2
EDGE = 50e-12
TONE = 5e9


def logic(time, edges, start_high=False, ramp=EDGE, vdd=VDD):
    """Logic level with linear ramps, toggling at every edge time."""
    level = np.full_like(time, vdd if start_high else 0.0)
    high = start_high
    for edge in edges:
        target = 0.0 if high else vdd
        ramp_part = np.clip((time - edge) / ramp, 0, 1)
        level = np.where(time >= edge, level + (target - level) * ramp_part, level)
        high = not high
    return level


def write_scenario(folder, name, en_edges, ready_edges, amplitude_ready=0.38, amplitude_final=0.4,
                   end=None, ready_high=False, en_ramp=EDGE, ready_ramp=EDGE, vdd=VDD, step=STEP):
    """One wake record. The output holds amplitude_ready for 1.5 ns after the
    last ready edge, then settles to amplitude_final."""
    end = end or ready_edges[-1] + 20e-9
    time = step * np.arange(int(round(end / step)) + 1)
    enable = logic(time, en_edges, ramp=en_ramp, vdd=vdd)
    ready = logic(time, ready_edges, start_high=ready_high, ramp=ready_ramp, vdd=vdd)

    awake = ready_edges[-1] if ready_edges else end
    envelope = np.where(time < awake, 0.01, amplitude_ready)
    settle = np.clip((time - awake - 1.5e-9) / 5e-9, 0, 1)
    envelope = np.where(time > awake + 1.5e-9, amplitude_ready + (amplitude_final - amplitude_ready) * settle,
                        envelope)
    output = 0.03 + envelope * np.sin(2 * np.pi * TONE * time + 0.7)
    return write_wrdata(folder / f"wake_{name}.txt", time, enable, ready, output)


def crossing(edge, ramp=EDGE):
    return edge + ramp / 2


def run_wake(measure, folder, *extra, vdd=VDD, vavail=0.1):
    return measure("wake", "--dir", folder, "--vdd", vdd, "--vavail", vavail, *extra)


def db(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_single_scenario(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [130e-9])
    result = run_wake(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(120.0, abs=1e-3)
    assert result.figures["gain_step_db"] == pytest.approx(abs(db(0.38 / 0.4)), abs=1e-3)
    assert result.figures["gain_on_db"] == pytest.approx(db(4.0), abs=1e-3)
    assert "tt" in result.out


@pytest.mark.parametrize("ratio_db", [0.3, -0.3])
def test_gain_step_either_direction(tmp_path, measure, ratio_db):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9], amplitude_ready=0.4 * 10 ** (ratio_db / 20))
    result = run_wake(measure, tmp_path)
    assert result.figures["gain_step_db"] == pytest.approx(0.3, abs=1e-3)


def test_available_amplitude(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    assert run_wake(measure, tmp_path, vavail=0.2).figures["gain_on_db"] == pytest.approx(db(2.0), abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_over_scenarios(tmp_path, measure, swap):
    slow = dict(en_edges=[10e-9], ready_edges=[210e-9], amplitude_ready=0.39, amplitude_final=0.5)
    fast = dict(en_edges=[10e-9], ready_edges=[90e-9], amplitude_ready=0.33, amplitude_final=0.3)
    first, second = (fast, slow) if swap else (slow, fast)
    write_scenario(tmp_path, "phase_a", **first)
    write_scenario(tmp_path, "phase_b", **second)

    result = run_wake(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(200.0, abs=1e-3)
    assert result.figures["gain_step_db"] == pytest.approx(abs(db(0.39 / 0.5)), abs=1e-3)
    assert result.figures["gain_on_db"] == pytest.approx(db(3.0), abs=1e-3)
    assert "phase_a" in result.out and "phase_b" in result.out


def test_threshold_is_half_supply(tmp_path, measure):
    # Slow enable ramp, so the crossing moves with the threshold
    write_scenario(tmp_path, "tt", [10e-9], [100e-9], en_ramp=10e-9, ready_ramp=2e-9, vdd=1.0)
    result = run_wake(measure, tmp_path, vdd=1.0)
    assert result.figures["t_ready_ns"] == pytest.approx(101.0 - 15.0, abs=1e-3)


def test_supply_from_environment(tmp_path, measure, monkeypatch):
    write_scenario(tmp_path, "tt", [10e-9], [100e-9], en_ramp=10e-9, ready_ramp=2e-9, vdd=1.0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    result = measure("wake", "--dir", tmp_path, "--vavail", 0.1)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(86.0, abs=1e-3)


def test_last_enable_edge(tmp_path, measure):
    # en pulses once, ready answers that pulse, then the real wake-up follows
    write_scenario(tmp_path, "tt", [10e-9, 30e-9, 50e-9], [20e-9, 35e-9, 170e-9])
    result = run_wake(measure, tmp_path)
    assert result.figures["t_ready_ns"] == pytest.approx(120.0, abs=1e-3)


def test_falling_enable_not_counted(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9, 150e-9], [130e-9], end=160e-9)
    result = run_wake(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(120.0, abs=1e-3)


def test_ready_edge_before_enable_not_counted(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [5e-9, 8e-9, 90e-9])
    result = run_wake(measure, tmp_path)
    assert result.figures["t_ready_ns"] == pytest.approx(80.0, abs=1e-3)


def test_falling_ready_not_counted(tmp_path, measure):
    # ready is high from the last wake-up and drops 1 ns after en
    write_scenario(tmp_path, "tt", [10e-9], [11e-9, 160e-9], ready_high=True)
    result = run_wake(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(150.0, abs=1e-3)


def test_first_ready_edge_after_enable(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [100e-9, 160e-9, 170e-9], end=200e-9)
    result = run_wake(measure, tmp_path)
    assert result.figures["t_ready_ns"] == pytest.approx(90.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Scenario errors
# ------------------------------------------------------------------------------

def test_ready_stuck_high(tmp_path, measure):
    write_scenario(tmp_path, "good", [10e-9], [60e-9])
    write_scenario(tmp_path, "stuck", [10e-9], [], ready_high=True, end=100e-9)
    assert_fails(run_wake(measure, tmp_path), "scenario stuck", "already high")


def test_ready_within_holdoff(tmp_path, measure):
    write_scenario(tmp_path, "early", [10e-9], [11e-9])
    assert_fails(run_wake(measure, tmp_path), "scenario early", "already high")


def test_ready_never_rises(tmp_path, measure):
    write_scenario(tmp_path, "dead", [10e-9], [5e-9, 8e-9], end=100e-9)
    assert_fails(run_wake(measure, tmp_path), "scenario dead", "never rises")


def test_enable_never_rises(tmp_path, measure):
    write_scenario(tmp_path, "off", [], [60e-9])
    assert_fails(run_wake(measure, tmp_path), "scenario off", "en never rises")


def test_record_ends_inside_ready_window(tmp_path, measure):
    write_scenario(tmp_path, "short", [10e-9], [60e-9], end=60.5e-9)
    assert_fails(run_wake(measure, tmp_path), "scenario short", "record ends")


def test_step_too_coarse(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9], step=60e-12)
    assert_fails(run_wake(measure, tmp_path), "too coarse")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_files(tmp_path, measure):
    assert_fails(run_wake(measure, tmp_path), "no wake_*.txt")


def test_empty_file(tmp_path, measure):
    write_scenario(tmp_path, "good", [10e-9], [60e-9])
    (tmp_path / "wake_blank.txt").write_text("")
    assert_fails(run_wake(measure, tmp_path), "wake_blank.txt", "empty")


def test_garbled_line(tmp_path, measure):
    path = write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "e--", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_wake(measure, tmp_path), "line 1001", "unreadable")


def test_wrong_column_count(tmp_path, measure):
    time = STEP * np.arange(20000)
    write_wrdata(tmp_path / "wake_tt.txt", time, logic(time, [10e-9]), logic(time, [60e-9]))
    assert_fails(run_wake(measure, tmp_path), "4 columns, expected 6")


def test_non_uniform_step(tmp_path, measure):
    path = write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    table = np.loadtxt(path)
    rng = np.random.default_rng(5)
    table[1:-1, [0, 2, 4]] += rng.uniform(-0.3, 0.3, (len(table) - 2, 1)) * STEP
    np.savetxt(path, table, fmt="%.8e")
    assert_fails(run_wake(measure, tmp_path), "not uniform")


def test_supply_required(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    assert_fails(measure("wake", "--dir", tmp_path, "--vavail", 0.1), "SIGNOFF_VDD")


def test_supply_not_a_number(tmp_path, measure, monkeypatch):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert_fails(measure("wake", "--dir", tmp_path, "--vavail", 0.1), "SIGNOFF_VDD")


def test_available_amplitude_required(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    with pytest.raises(SystemExit) as stop:
        measure("wake", "--dir", tmp_path, "--vdd", VDD)
    assert stop.value.code != 0


# ------------------------------------------------------------------------------
# ngspice layout
# ------------------------------------------------------------------------------

WAKE_DECK = """wake layout check
Ven  en    0 pwl(0 0 10n 0 10.05n 1.2)
Vrdy ready 0 pwl(0 0 60n 0 60.05n 1.2)
Vp   outp  0 dc 0.6 sin(0.6 0.2 5e9)
Vn   outn  0 dc 0.6 sin(0.6 -0.2 5e9)
.control
set num_threads=1
tran 5p 80n 0 1p
linearize
wrdata wake_tt.txt v(en) v(ready) v(outp)-v(outn)
.endc
.end
"""


def test_ngspice_layout(tmp_path, measure):
    run_ngspice(tmp_path, WAKE_DECK)
    result = run_wake(measure, tmp_path)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(50.0, abs=1e-3)
    assert result.figures["gain_step_db"] == pytest.approx(0.0, abs=0.01)
    assert result.figures["gain_on_db"] == pytest.approx(db(4.0), abs=0.01)
