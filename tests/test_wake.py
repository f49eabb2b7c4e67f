# ==============================================================================
# test_wake.py  known answers for meas.wake
# ==============================================================================

import math
import re

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata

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
    return write_wrdata(folder / f"wake_{name}.txt", time, enable, ready, output)


def write_reference(folder, amplitude=0.4, name="ref", ready=200e-9):
    """A reference that runs 250 ns past ready with a flat envelope."""
    return write_scenario(folder, name, [10e-9], [ready], amplitude_ready=amplitude,
                          amplitude_final=amplitude, end=ready + 250e-9)


def crossing(edge, ramp=EDGE):
    return edge + ramp / 2


def write_level(folder, vavail=0.1, text=None):
    (folder / "level.txt").write_text(text if text is not None else f"vavail = {vavail}\n")


def run_wake(measure, folder, *extra, vdd=VDD, vavail=0.1, reference="tt", settle=10):
    if vavail is not None:
        write_level(folder, vavail)
    return measure("wake", "--dir", folder, "--vdd", vdd, "--reference", reference,
                   "--settle-ns", settle, *extra)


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
    write_reference(tmp_path, amplitude=0.5)
    slow = dict(en_edges=[10e-9], ready_edges=[210e-9], amplitude_ready=0.45, amplitude_final=0.45)
    fast = dict(en_edges=[10e-9], ready_edges=[90e-9], amplitude_ready=0.4, amplitude_final=0.4)
    first, second = (fast, slow) if swap else (slow, fast)
    write_scenario(tmp_path, "phase_a", **first)
    write_scenario(tmp_path, "phase_b", **second)

    result = run_wake(measure, tmp_path, reference="ref")
    assert result.code == 0, result.err
    assert result.figures["t_ready_ns"] == pytest.approx(200.0, abs=1e-3)
    assert result.figures["gain_step_db"] == pytest.approx(abs(db(0.4 / 0.5)), abs=1e-3)
    assert result.figures["gain_on_db"] == pytest.approx(db(5.0), abs=1e-3)
    assert "phase_a" in result.out and "phase_b" in result.out


@pytest.mark.parametrize("swap", [False, True])
def test_step_above_and_below_reference(tmp_path, measure, swap):
    write_reference(tmp_path, amplitude=0.4)
    high = dict(en_edges=[10e-9], ready_edges=[100e-9], amplitude_ready=0.4 * 10 ** (0.2 / 20))
    low = dict(en_edges=[10e-9], ready_edges=[100e-9], amplitude_ready=0.4 * 10 ** (-0.3 / 20))
    first, second = (low, high) if swap else (high, low)
    write_scenario(tmp_path, "phase_a", **first)
    write_scenario(tmp_path, "phase_b", **second)
    result = run_wake(measure, tmp_path, reference="ref")
    assert result.figures["gain_step_db"] == pytest.approx(0.3, abs=1e-3)


def test_slow_recovery_in_short_record(tmp_path, measure):
    # 0.9 dB short at ready, recovering with 16 ns, the record ending 5 ns after
    # ready. Against its own end it would read about 0.2 dB and pass.
    write_reference(tmp_path, amplitude=0.4)
    shortfall = 1 - 10 ** (-0.9 / 20)
    write_scenario(tmp_path, "burst", [10e-9], [100e-9], amplitude_ready=0.4 * (1 - shortfall),
                   amplitude_final=0.4, recovery=16e-9, end=105e-9)
    result = run_wake(measure, tmp_path, reference="ref", settle=200)
    assert result.code == 0, result.err

    window_mean = 1 - shortfall * 16 * (1 - math.exp(-1 / 16))
    assert result.figures["gain_step_db"] == pytest.approx(-db(window_mean), abs=0.01)
    assert result.figures["gain_step_db"] > 0.5

    own_end = 1 - shortfall * math.exp(-5 / 16)
    assert db(own_end / window_mean) < 0.5


def test_reference_too_short(tmp_path, measure):
    write_scenario(tmp_path, "ref", [10e-9], [100e-9], end=250e-9)
    result = run_wake(measure, tmp_path, reference="ref", settle=200)
    assert_fails(result, "scenario ref", "150 ns after ready", "steady state")


def test_reference_long_enough(tmp_path, measure):
    write_reference(tmp_path, amplitude=0.4, ready=100e-9)
    result = measure("wake", "--dir", tmp_path, "--vdd", VDD, "--reference", "ref")
    assert_fails(result, "level.txt", "missing")
    write_level(tmp_path, 0.1)
    result = measure("wake", "--dir", tmp_path, "--vdd", VDD, "--reference", "ref")
    assert result.code == 0, result.err
    assert result.figures["gain_on_db"] == pytest.approx(db(4.0), abs=1e-3)


def test_reference_missing(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    assert_fails(run_wake(measure, tmp_path, reference="ahead"), "wake_ahead.txt", "reference")


def test_reference_required(tmp_path, measure):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path, 0.1)
    with pytest.raises(SystemExit) as stop:
        measure("wake", "--dir", tmp_path, "--vdd", VDD)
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
    result = measure("wake", "--dir", tmp_path, "--reference", "tt", "--settle-ns", 10)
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
    assert_fails(run_wake(measure, tmp_path, reference="good"), "scenario stuck", "already high")


def test_ready_within_holdoff(tmp_path, measure):
    write_scenario(tmp_path, "early", [10e-9], [11e-9])
    assert_fails(run_wake(measure, tmp_path, reference="early"), "scenario early", "already high")


def test_ready_never_rises(tmp_path, measure):
    write_scenario(tmp_path, "dead", [10e-9], [5e-9, 8e-9], end=100e-9)
    assert_fails(run_wake(measure, tmp_path, reference="dead"), "scenario dead", "never rises")


def test_enable_never_rises(tmp_path, measure):
    write_scenario(tmp_path, "off", [], [60e-9])
    assert_fails(run_wake(measure, tmp_path, reference="off"), "scenario off", "en never rises")


def test_record_ends_inside_ready_window(tmp_path, measure):
    write_scenario(tmp_path, "short", [10e-9], [60e-9], end=60.5e-9)
    assert_fails(run_wake(measure, tmp_path, reference="short"), "scenario short", "record ends")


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
    assert_fails(run_wake(measure, tmp_path, reference="good"), "wake_blank.txt", "empty")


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
    assert_fails(measure("wake", "--dir", tmp_path, "--reference", "tt"), "SIGNOFF_VDD")


def test_supply_not_a_number(tmp_path, measure, monkeypatch):
    write_scenario(tmp_path, "tt", [10e-9], [60e-9])
    write_level(tmp_path, 0.1)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert_fails(measure("wake", "--dir", tmp_path, "--reference", "tt"), "SIGNOFF_VDD")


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


# ------------------------------------------------------------------------------
# Scenario parameters in the decks
# ------------------------------------------------------------------------------

# ngspice 45 applies only the first assignment of an alterparam line, so a
# scenario that sets several parameters on one line runs with stale ones.
@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_one_assignment_per_alterparam(deck):
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        if line.strip().lower().startswith("alterparam"):
            assert line.count("=") == 1, f"{deck.name}, line {number}: {line}"


def nanoseconds(text):
    assert text.endswith("n"), text
    return float(text[:-1])


def test_wake_gate_times_rise_in_every_scenario():
    # A PWL whose times go backwards voids the run
    deck = (ROOT / "benches" / "wake.sp").read_text()
    values = {}
    for match in re.finditer(r"(\w+) = ([\d.]+n)", deck.split(".control")[0]):
        values[match.group(1)] = nanoseconds(match.group(2))

    runs = 0
    for line in deck.split(".control")[1].splitlines():
        if line.startswith("alterparam "):
            name, text = line.split()[1].split("=")
            values[name] = nanoseconds(text)
        elif line.startswith("tran "):
            stop = nanoseconds(line.split()[2])
            gate = [values["tgate"], values["tgate"] + 1, values["toff"], values["toff"] + 1,
                    values["tref"], values["tref"] + 1]
            assert all(later > earlier for earlier, later in zip(gate, gate[1:])), (line, values)
            assert values["tgate"] + 1 < stop, (line, values)
            runs += 1
    assert runs == 6
