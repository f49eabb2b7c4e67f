# ==============================================================================
# test_wake.py  known answers for meas.wake
# ==============================================================================

import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata

STEP = 5e-12
VDD = 1.2
EDGE = 50e-12
TONE = 5e9

# The wake benches' integration, as their decks write it and as it is set in them
CHOSEN_LINE = "method=trap trtol=1 tick=2.5E-11"
GEAR_LINE = "method=gear trtol=7 tick=0"
CHOSEN_OPTION = "option method=trap trtol=1"
CHOSEN_TICK = "25p"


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
                   end=None, ready_high=False, en_ramp=EDGE, ready_ramp=EDGE, vdd=VDD, step=STEP,
                   recovery=None):
    """One wake record. The output holds amplitude_ready for 1.5 ns after the
    last ready edge, then settles to amplitude_final. With recovery (s) given,
    it moves from amplitude_ready to amplitude_final exponentially instead."""
    end = end or ready_edges[-1] + 20e-9
    time = step * np.arange(int(round(end / step)) + 1)
    enable = logic(time, en_edges, ramp=en_ramp, vdd=vdd)
    ready = logic(time, ready_edges, start_high=ready_high, ramp=ready_ramp, vdd=vdd)

    awake = crossing(ready_edges[-1], ready_ramp) if ready_edges else end
    envelope = np.where(time < awake, 0.01, amplitude_ready)
    if recovery:
        decay = np.exp(-np.clip(time - awake, 0, None) / recovery)
        envelope = np.where(time >= awake, amplitude_final - (amplitude_final - amplitude_ready) * decay,
                            envelope)
    else:
        settle = np.clip((time - awake - 1.5e-9) / 5e-9, 0, 1)
        envelope = np.where(time > awake + 1.5e-9,
                            amplitude_ready + (amplitude_final - amplitude_ready) * settle, envelope)
    output = 0.03 + envelope * np.sin(2 * np.pi * TONE * time + 0.7)
    add_integration(folder, name)
    return write_wrdata(folder / f"wake_{name}.txt", time, enable, ready, output)


def write_reference(folder, amplitude=0.4, length=8e-9, step=STEP, ready_drop=None, fc_rise=None,
                    en_drop=None):
    """steady.txt: enabled, ready and done from the start, the tone on at a
    flat amplitude. The *_drop and *_rise times put a switching edge in it."""
    time = step * np.arange(int(round(length / step)) + 1)
    enable = VDD - logic(time, [en_drop] if en_drop else [])
    ready = VDD - logic(time, [ready_drop] if ready_drop else [])
    fast_charge = logic(time, [fc_rise] if fc_rise else [])
    output = 0.03 + amplitude * np.sin(2 * np.pi * TONE * time + 0.2)
    add_integration(folder, "steady")
    return write_wrdata(folder / "steady.txt", time, enable, ready, fast_charge, output)


def add_integration(folder, record, settings=CHOSEN_LINE):
    """The record's line in integration.txt, as the decks write it after each run."""
    path = folder / "integration.txt"
    lines = path.read_text().splitlines() if path.exists() else ["record method trtol tick"]
    lines = [line for line in lines if line.split()[0] != record] + [f"{record} {settings}"]
    path.write_text("\n".join(lines) + "\n")


def crossing(edge, ramp=EDGE):
    return edge + ramp / 2


def write_level(folder, vavail=0.1, text=None):
    (folder / "level.txt").write_text(text if text is not None else f"vavail = {vavail}\n")


def run_wake(measure, folder, *extra, vdd=VDD, vavail=0.1, reference=0.4):
    """Runs meas.wake, with a flat reference of the given amplitude unless it is None."""
    if vavail is not None:
        write_level(folder, vavail)
    if reference is not None:
        write_reference(folder, reference)
    return measure("wake", "--dir", folder, "--vdd", vdd, *extra)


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
    # Each short record ends flat at its own ready amplitude, and only the
    # reference's 0.5 counts as steady state.
    slow = dict(en_edges=[10e-9], ready_edges=[210e-9], amplitude_ready=0.45, amplitude_final=0.45)
    fast = dict(en_edges=[10e-9], ready_edges=[90e-9], amplitude_ready=0.4, amplitude_final=0.4)
    first, second = (fast, slow) if swap else (slow, fast)
    write_scenario(tmp_path, "phase_a", **first)
    write_scenario(tmp_path, "phase_b", **second)

    result = run_wake(measure, tmp_path, reference=0.5)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(200.0, abs=1e-3)
    assert result.figures["gain_step_db"] == pytest.approx(abs(db(0.4 / 0.5)), abs=1e-3)
    assert result.figures["gain_on_db"] == pytest.approx(db(5.0), abs=1e-3)
    assert "phase_a" in result.out and "phase_b" in result.out


@pytest.mark.parametrize("swap", [False, True])
def test_step_above_and_below_reference(tmp_path, measure, swap):
    high = dict(en_edges=[10e-9], ready_edges=[100e-9], amplitude_ready=0.4 * 10 ** (0.2 / 20))
    low = dict(en_edges=[10e-9], ready_edges=[100e-9], amplitude_ready=0.4 * 10 ** (-0.3 / 20))
    first, second = (low, high) if swap else (high, low)
    write_scenario(tmp_path, "phase_a", **first)
    write_scenario(tmp_path, "phase_b", **second)
    result = run_wake(measure, tmp_path)
    assert result.figures["gain_step_db"] == pytest.approx(0.3, abs=1e-3)


def test_slow_recovery_in_short_record(tmp_path, measure):
    # 0.9 dB short at ready, recovering with 16 ns, the record ending 5 ns after
    # ready. Against its own end it would read about 0.2 dB and pass.
    shortfall = 1 - 10 ** (-0.9 / 20)
    write_scenario(tmp_path, "burst", [10e-9], [100e-9], amplitude_ready=0.4 * (1 - shortfall),
                   amplitude_final=0.4, recovery=16e-9, end=105e-9)
    result = run_wake(measure, tmp_path, reference=0.4)
    assert result.code == 0, result.err

    window_mean = 1 - shortfall * 16 * (1 - math.exp(-1 / 16))
    assert result.figures["gain_step_db"] == pytest.approx(-db(window_mean), abs=0.01)
    assert result.figures["gain_step_db"] > 0.5

    own_end = 1 - shortfall * math.exp(-5 / 16)
    assert db(own_end / window_mean) < 0.5


def test_reference_too_short(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path)
    write_reference(tmp_path, length=5.5e-9)
    result = measure("wake", "--dir", tmp_path, "--vdd", VDD)
    assert_fails(result, "steady.txt", "5.5 ns long", "at least 5 ns")

    # The same record passes once the fit window may start earlier
    result = measure("wake", "--dir", tmp_path, "--vdd", VDD, "--settle-ns", 4)
    assert result.code == 0, result.err


def test_reference_sets_the_step(tmp_path, measure):
    # The scenario's own end is 0.4, the reference 0.45
    write_scenario(tmp_path, "tt", [10e-9], [60e-9], amplitude_ready=0.4, amplitude_final=0.4)
    result = run_wake(measure, tmp_path, reference=0.45)
    assert result.figures["gain_step_db"] == pytest.approx(db(0.45 / 0.4), abs=1e-3)
    assert result.figures["gain_on_db"] == pytest.approx(db(4.5), abs=1e-3)


def test_reference_missing(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    assert_fails(run_wake(measure, tmp_path, reference=None), "steady.txt", "missing")


@pytest.mark.parametrize("edge", [dict(ready_drop=6e-9), dict(fc_rise=3e-9), dict(en_drop=7.5e-9)])
def test_reference_not_steady(tmp_path, measure, edge):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path)
    write_reference(tmp_path, **edge)
    name = next(iter(edge)).split("_")[0]
    assert_fails(measure("wake", "--dir", tmp_path, "--vdd", VDD), "steady.txt", f"{name} is not",
                 "throughout the reference")


def test_reference_garbled(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path)
    path = write_reference(tmp_path)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "e--", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("wake", "--dir", tmp_path, "--vdd", VDD), "steady.txt", "line 301", "unreadable")


def test_reference_wrong_columns(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path)
    time = STEP * np.arange(2000)
    write_wrdata(tmp_path / "steady.txt", time, time * 0 + VDD, time * 0 + VDD, np.sin(2 * np.pi * TONE * time))
    assert_fails(measure("wake", "--dir", tmp_path, "--vdd", VDD), "steady.txt", "6 columns, expected 8")


def test_reference_without_tone(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    assert_fails(run_wake(measure, tmp_path, reference=0.0), "steady.txt", "no output")


def test_reference_option_refused(tmp_path, measure):
    # The reference is the deck's own steady.txt, never a scenario
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    with pytest.raises(SystemExit) as stop:
        run_wake(measure, tmp_path, "--reference", "tt")
    assert stop.value.code != 0


def test_threshold_is_half_supply(tmp_path, measure):
    # Slow enable ramp, so the crossing moves with the threshold
    write_scenario(tmp_path, "tt", [10e-9], [100e-9], en_ramp=10e-9, ready_ramp=2e-9, vdd=1.0)
    result = run_wake(measure, tmp_path, vdd=1.0)
    assert result.figures["t_ready_ns"] == pytest.approx(101.0 - 15.0, abs=1e-3)


def test_supply_from_environment(tmp_path, measure, monkeypatch):
    write_scenario(tmp_path, "tt", [10e-9], [100e-9], en_ramp=10e-9, ready_ramp=2e-9, vdd=1.0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    write_level(tmp_path, 0.1)
    write_reference(tmp_path)
    result = measure("wake", "--dir", tmp_path)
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
    write_level(tmp_path, 0.1)
    write_reference(tmp_path)
    assert_fails(measure("wake", "--dir", tmp_path), "SIGNOFF_VDD")


def test_supply_not_a_number(tmp_path, measure, monkeypatch):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path, 0.1)
    write_reference(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert_fails(measure("wake", "--dir", tmp_path), "SIGNOFF_VDD")


def test_level_missing(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    assert_fails(run_wake(measure, tmp_path, vavail=None), "level.txt", "missing")


@pytest.mark.parametrize("text, words", [
    ("\n", ("0 lines",)),
    ("vavail = 2.5e-3x\n", ("unreadable",)),
    ("pavail_dbm = -25\n", ("expected 'vavail = number'",)),
    ("vavail = 0\n", ("must be positive",)),
    ("vavail = inf\n", ("not finite",)),
])
def test_level_garbled(tmp_path, measure, text, words):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path, text=text)
    assert_fails(run_wake(measure, tmp_path, vavail=None), "level.txt", *words)


def test_level_option_refused(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    with pytest.raises(SystemExit) as stop:
        run_wake(measure, tmp_path, "--vavail", 0.1)
    assert stop.value.code != 0


# ------------------------------------------------------------------------------
# ngspice layout
# ------------------------------------------------------------------------------

WAKE_DECK = """wake layout check
.param steady = 0
.param tick = 25p
.csparam tick = {tick}
Ven  en    0 pwl(0 {1.2 * steady} 10n {1.2 * steady} 10.05n 1.2)
Vrdy ready 0 pwl(0 {1.2 * steady} 60n {1.2 * steady} 60.05n 1.2)
Vfc  fc    0 pwl(0 0 20n 0 20.05n {1.2 - 1.2 * steady})
Vp   outp  0 dc 0.6 sin(0.6 0.2 5e9)
Vn   outn  0 dc 0.6 sin(0.6 -0.2 5e9)
.control
set num_threads=1
echo "record method trtol tick" > integration.txt
option OPTIONS
tran 5p 80n 0 1p
echo "tt method=$method trtol=$trtol tick=$&tick" >> integration.txt
linearize
wrdata wake_tt.txt v(en) v(ready) v(outp)-v(outn)
alterparam steady=1
reset
option OPTIONS
tran 5p 8n 0 1p
echo "steady method=$method trtol=$trtol tick=$&tick" >> integration.txt
linearize
wrdata steady.txt v(en) v(ready) v(fc) v(outp)-v(outn)
.endc
.end
"""


def test_ngspice_layout(tmp_path, measure):
    run_ngspice(tmp_path, WAKE_DECK.replace("option OPTIONS", CHOSEN_OPTION))
    result = run_wake(measure, tmp_path, reference=None)
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(50.0, abs=1e-3)
    assert result.figures["gain_step_db"] == pytest.approx(0.0, abs=0.01)
    assert result.figures["gain_on_db"] == pytest.approx(db(4.0), abs=0.01)


# A deck that runs on other settings leaves a record that meas.wake refuses
@pytest.mark.parametrize("options, words", [
    ("option method=gear trtol=1", ("record tt ran with method=gear", "expected method=trap")),
    ("option method=trap trtol=7", ("record tt ran with trtol=7", "expected trtol=1")),
])
def test_ngspice_other_integration(tmp_path, measure, options, words):
    run_ngspice(tmp_path, WAKE_DECK.replace("option OPTIONS", options, 1).replace("option OPTIONS",
                                                                                  CHOSEN_OPTION))
    assert_fails(run_wake(measure, tmp_path, reference=None), "integration.txt", *words)


def test_ngspice_no_tick(tmp_path, measure):
    run_ngspice(tmp_path, WAKE_DECK.replace("option OPTIONS", CHOSEN_OPTION).replace(".param tick = 25p",
                                                                                     ".param tick = 0"))
    assert_fails(run_wake(measure, tmp_path, reference=None), "integration.txt", "ran with tick=0",
                 "expected tick=2.5e-11")


# ------------------------------------------------------------------------------
# Integration of each record
# ------------------------------------------------------------------------------

def test_integration_missing(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_reference(tmp_path)
    (tmp_path / "integration.txt").unlink()
    assert_fails(run_wake(measure, tmp_path, reference=None), "integration.txt", "file missing")


@pytest.mark.parametrize("record, settings, words", [
    ("tt", "method=gear trtol=1 tick=2.5E-11", ("record tt ran with method=gear",)),
    ("steady", "method=trap trtol=0.1 tick=2.5E-11", ("record steady ran with trtol=0.1",)),
    ("steady", "method=trap trtol=1 tick=1E-11", ("record steady ran with tick=1E-11",)),
    ("tt", "method=trap trtol=1", ("expected 'tt method=VALUE trtol=VALUE tick=VALUE'",)),
    ("tt", "method=trap trtol=1 tick=2.5E-11 tmax=1n", ("expected 'tt method=VALUE",)),
    ("tt", "method=trap trtol=one tick=2.5E-11", ("unreadable trtol 'one'",)),
])
def test_integration_refused(tmp_path, measure, record, settings, words):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_reference(tmp_path)
    add_integration(tmp_path, record, settings)
    assert_fails(run_wake(measure, tmp_path, reference=None), "integration.txt", *words)


def test_integration_for_every_record(tmp_path, measure):
    write_scenario(tmp_path, "phase_a", [10e-9], [60e-9])
    write_scenario(tmp_path, "phase_b", [10e-9], [90e-9])
    write_reference(tmp_path)
    path = tmp_path / "integration.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("phase_b ")))
    assert_fails(run_wake(measure, tmp_path, reference=None), "no line for record phase_b")


@pytest.mark.parametrize("text, words", [
    ("", ("first line must be 'record method trtol tick'",)),
    ("record method trtol\n", ("first line must be",)),
    ("record method trtol tick\ntt " + CHOSEN_LINE + "\ntt " + CHOSEN_LINE + "\nsteady " + CHOSEN_LINE + "\n",
     ("two runs wrote record tt",)),
    ("record method trtol tick\ntt " + CHOSEN_LINE + "\nsteady " + CHOSEN_LINE + "\nextra " + CHOSEN_LINE + "\n",
     ("lines for extra, which left no record",)),
])
def test_integration_garbled(tmp_path, measure, text, words):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_reference(tmp_path)
    (tmp_path / "integration.txt").write_text(text)
    assert_fails(run_wake(measure, tmp_path, reference=None), "integration.txt", *words)


def test_gear_copies_read_apart(tmp_path, measure):
    # The record's Gear copies go through meas.wake_reference, which takes
    # only their settings, and meas.wake refuses them.
    write_scenario(tmp_path, "tt", [10e-9], [60e-9], amplitude_ready=0.4 * 10 ** (-0.3 / 20))
    write_reference(tmp_path)
    for record in ("tt", "steady"):
        add_integration(tmp_path, record, GEAR_LINE)
    assert_fails(run_wake(measure, tmp_path, reference=None), "record tt ran with method=gear")

    write_level(tmp_path)
    result = measure("wake_reference", "--dir", tmp_path, "--vdd", VDD)
    assert result.code == 0, result.err
    assert result.figures["gain_step_db"] == pytest.approx(0.3, abs=1e-3)
    assert "gain at ready -0.3000 dB from steady state" in result.out

    add_integration(tmp_path, "tt")
    assert_fails(measure("wake_reference", "--dir", tmp_path, "--vdd", VDD), "record tt ran with method=trap",
                 "expected method=gear")


# ------------------------------------------------------------------------------
# Scenarios and references in the decks
# ------------------------------------------------------------------------------

WAKE_DECKS = sorted((ROOT / "benches").glob("wake*.sp"))
SCENARIOS = {"ahead", "after", "aperture", "falling", "burst", "pulse"}
FIRST_CLOCK_EDGE = 10.0   # ns


# ngspice 45 applies only the first assignment of an alterparam line, so a
# scenario that sets several parameters on one line runs with stale ones.
@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_one_assignment_per_alterparam(deck):
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        if line.strip().lower().startswith("alterparam"):
            assert line.count("=") == 1, f"{deck.name}, line {number}: {line}"


def value(text):
    """A time in ns as the decks write it (71.5n), or a plain number."""
    return float(text[:-1]) if text.endswith("n") else float(text)


def deck_runs(deck):
    """Parameters in force at each tran of a deck, with the run's stop time and output."""
    text = deck.read_text()
    head, control = text.split(".control")
    values = {}
    for match in re.finditer(r"(\w+) = ([\d.]+n?)(?=\s|$)", head):
        values[match.group(1)] = value(match.group(2))

    runs, current = [], None
    for line in control.splitlines():
        words = line.split()
        if line.startswith("alterparam "):
            name, text = words[1].split("=")
            values[name] = value(text)
        elif line.startswith("tran "):
            current = dict(values, stop=value(words[2]), files=[])
            runs.append(current)
        elif line.startswith("wrdata ") and current is not None:
            current["files"].append(words[1])
    return runs


def test_every_scenario_kept():
    names = set()
    for deck in WAKE_DECKS:
        for run in deck_runs(deck):
            names |= {file[len("wake_"):-len(".txt")] for file in run["files"] if file.startswith("wake_")}
    assert names == SCENARIOS


def test_each_bench_is_a_wake_deck():
    config = tomllib.loads((ROOT / "signoff" / "nailna.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"] if bench["name"].startswith("wake")}
    assert {bench["deck"] for bench in benches.values()} == {f"benches/{deck.name}" for deck in WAKE_DECKS}
    for bench in benches.values():
        assert bench["post"].split()[-1] == "meas.wake"


@pytest.mark.parametrize("deck", WAKE_DECKS, ids=lambda path: path.name)
def test_times_in_every_run(deck):
    # A PWL whose times go backwards voids the run
    runs = deck_runs(deck)
    assert "wake_circuit.spice" in deck.read_text()
    assert runs[0]["steady"] == 0

    for run in runs:
        enable = [run["t1"], run["t1"] + 0.1, run["t2"], run["t2"] + 0.1, run["t3"], run["t3"] + 0.1]
        assert 0 < enable[0] and all(later > earlier for earlier, later in zip(enable, enable[1:])), run
        assert run["tgate"] > 0, run
        if run["steady"] == 0:
            assert run["tgate"] + 1 < run["stop"], run
            assert all(file.startswith("wake_") or file.startswith("bias_") for file in run["files"]), run

    # The deck's own reference, last, ahead of the first clock edge and past
    # the settling time that meas.wake asks of it
    steady = runs[-1]
    assert steady["steady"] == 1 and steady["files"] == ["steady.txt"]
    assert 5.0 + 1.0 <= steady["stop"] < FIRST_CLOCK_EDGE
    assert sum(run["steady"] for run in runs) == 1


def test_held_flops_are_the_sequencer_state():
    # The .ic lines name flops by instance, and synthesis numbers them
    netlist = ROOT / "build" / "seq" / "nailna_seq.spice"
    assert netlist.is_file(), "build/seq/nailna_seq.spice is missing, run make seq"
    flops = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[-1] == "sg13g2_dfrbpq_1":
            flops[words[1]] = words[0].lower()
    wanted = {flops[net] for net in ("sync.0", "sync.1", "fc_done", "ready_q")}

    state = (ROOT / "benches" / "seq_state.spice").read_text()
    held = set(re.findall(r"v\(xdut\.xseq\.(x\d+)\.net5\)=\{seq_done\*vdd\}", state))
    inverted = set(re.findall(r"v\(xdut\.xseq\.(x\d+)\.net2\)=\{vdd-seq_done\*vdd\}", state))
    assert held == inverted == wanted
    assert len(re.findall(r"(?m)^\.ic ", state)) == len(wanted)


def test_reference_alone_holds_the_sequencer_done():
    circuit = (ROOT / "benches" / "wake_circuit.spice").read_text()
    assert re.search(r"(?m)^\.param seq_done = \{steady\}$", circuit)
    assert re.search(r"(?m)^\.include seq_state\.spice$", circuit)


# ------------------------------------------------------------------------------
# Integration in the decks
# ------------------------------------------------------------------------------

def deck_integration(deck):
    """Control lines of each run, from its reset, and the lines ahead of the first run."""
    head, control = deck.read_text().split(".control")
    ahead, runs = [], []
    for line in control.splitlines():
        if line == "reset":
            runs.append([])
        elif runs:
            runs[-1].append(line)
        else:
            ahead.append(line)
    return head, ahead, runs


@pytest.mark.parametrize("deck", WAKE_DECKS, ids=lambda path: path.name)
def test_integration_in_every_run(deck):
    head, ahead, runs = deck_integration(deck)
    assert not re.search(r"(?im)^\.options?\b", head)
    assert not [line for line in ahead if line.startswith(("option", "tran"))]
    assert 'echo "record method trtol tick" > integration.txt' in ahead
    assert runs

    for body in runs:
        options = [line for line in body if line.startswith("option")]
        trans = [line for line in body if line.startswith("tran")]
        assert options == [CHOSEN_OPTION], body
        assert len(trans) == 1 and re.fullmatch(r"tran 10p [\d.]+n 0 1n", trans[0]), body
        assert body.index(options[0]) < body.index(trans[0])

        records = [line.split()[1] for line in body if re.match(r"wrdata (wake_\w+|steady)\.txt ", line)]
        assert len(records) == 1, body
        name = "steady" if records[0] == "steady.txt" else records[0][len("wake_"):-len(".txt")]
        echo = body[body.index(trans[0]) + 1]
        assert echo == f'echo "{name} method=$method trtol=$trtol tick=$&tick" >> integration.txt'


def test_tick_train_in_the_tone_window():
    # Equal ramps, width and gap put a breakpoint every tick from tgate, and
    # from 4 ns in the reference
    circuit = (ROOT / "benches" / "wake_circuit.spice").read_text()
    assert re.search(rf"(?m)^\.param tick\s+= {CHOSEN_TICK}$", circuit)
    assert re.search(r"(?m)^\.csparam tick = \{tick\}$", circuit)
    sources = re.findall(r"(?m)^V\S+\s+\S+\s+0\s+pulse\(0 1 (\{[^}]*\}) (\S+) (\S+) (\S+) (\S+)\)$", circuit)
    assert ("{(1-steady)*tgate + steady*4e-9}", "{tick}", "{tick}", "{tick}", "{4*tick}") in sources
