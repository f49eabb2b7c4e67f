# ==============================================================================
# test_model.py  real-number model and the model bench's readers
# ==============================================================================

import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

MODEL = ROOT / "model" / "nailna_model.sv"
RUNNER = ROOT / "model" / "nailna_model_run.sv"
LIBRARY = ROOT / "model" / "model_lib.tcl"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
LIMIT_DB = 0.5


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_model(folder, params, model=MODEL):
    binary = folder / "model.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(model), str(RUNNER)],
                   check=True, capture_output=True, text=True, timeout=60)
    completed = subprocess.run([tool("vvp"), "-n", str(binary), f"+nailna_params={params}"],
                               capture_output=True, text=True, timeout=60)
    figures = {}
    for line in completed.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return completed, figures


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def run_tcl(folder, script):
    path = folder / "check.tcl"
    path.write_text(f"source {{{LIBRARY}}}\n{script}\n")
    return subprocess.run([tool("tclsh"), str(path)], capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def closed_form_db(values, frequency):
    """Gain of the known-answer set: a matched common-gate input, the
    cancelling pair at alpha = 1, an R, L, C tank and a loaded follower."""
    omega = 2 * math.pi * frequency
    g1 = values["gm_m1"] + values["gmb_m1"]
    admittance = complex(1 / values["r_load"],
                         omega * values["c_load"] - 1 / (omega * values["l_load"]))
    follower = values["gm_mf"] / (values["gm_mf"] + values["gmb_mf"])
    gain = 2 / (1 + g1 * values["rs"]) * (g1 + values["gm_m5"]) / abs(admittance) * follower
    return 20 * math.log10(gain)


def test_known_answer(tmp_path):
    params = CASES / "model_known_answer.txt"
    completed, figures = run_model(tmp_path, params)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    values = read_params(params)
    for tag, frequency in (("3g5", 3.5e9), ("5g", 5e9), ("7g", 7e9)):
        assert figures[f"gain_{tag}_db"] == pytest.approx(closed_form_db(values, frequency), abs=0.1)


def test_wake_and_power_state(tmp_path):
    completed, figures = run_model(tmp_path, CASES / "model_known_answer.txt")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert figures["ipd_ua"] == pytest.approx(0.5)
    assert figures["supply_ua"] == pytest.approx(22000, rel=1e-3)
    assert figures["settled_gap_db"] == pytest.approx(0.0, abs=1e-3)


def gap_db(residual):
    return -20 * math.log10(1 - residual)


def test_wake_follows_fast_charge(tmp_path):
    """Delay 10 ns, then tau 20 ns with FC high and 100 ns after. The outputs
    may lag by one 1 ns update, so each figure lies between two answers."""
    binary = tmp_path / "wake.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(MODEL),
                    str(CASES / "model_wake_tb.sv")], check=True, capture_output=True, text=True, timeout=60)
    completed = subprocess.run([tool("vvp"), "-n", str(binary),
                                f"+nailna_params={CASES / 'model_known_answer.txt'}"],
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    figures = {match.group(1): float(match.group(2))
               for match in map(FIGURE.match, completed.stdout.splitlines()) if match}

    assert figures["off_gain_db"] == -100.0
    assert figures["off_supply_ua"] == pytest.approx(0.5)
    assert figures["early_gain_db"] == -100.0
    assert figures["down_gain_db"] == -100.0
    expected = {
        "fast_gap_100_db": [math.exp(-t / 20) for t in (89, 90)],
        "fast_gap_200_db": [math.exp(-90 / 20 - t / 100) for t in (99, 100)],
        "slow_gap_100_db": [math.exp(-t / 100) for t in (89, 90)],
        "slow_gap_200_db": [math.exp(-t / 100) for t in (189, 190)],
    }
    for name, residuals in expected.items():
        low, high = sorted(gap_db(residual) for residual in residuals)
        assert low - 1e-4 <= figures[name] <= high + 1e-4, name


# ------------------------------------------------------------------------------
# A factor-of-2 slip against the known answer
# ------------------------------------------------------------------------------

def test_slip_fails_known_answer(tmp_path):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(MODEL, copy / "model" / MODEL.name)
    patch = CASES / "model_slip.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run([tool("patch"), "-p1", "-d", str(copy), "-i", str(patch)],
                   check=True, capture_output=True, text=True, timeout=60)
    params = CASES / "model_known_answer.txt"
    completed, figures = run_model(tmp_path, params, model=copy / "model" / MODEL.name)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    error = abs(figures["gain_5g_db"] - closed_form_db(read_params(params), 5e9))
    assert error > LIMIT_DB
    assert error == pytest.approx(20 * math.log10(2), abs=0.1)


# ------------------------------------------------------------------------------
# Parameter file errors
# ------------------------------------------------------------------------------

def edited_params(folder, edit):
    lines = (CASES / "model_known_answer.txt").read_text().splitlines()
    path = folder / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def assert_fatal(completed, words):
    assert completed.returncode != 0
    assert "FATAL" in completed.stdout + completed.stderr
    assert words in completed.stdout + completed.stderr


def test_missing_parameter_fails(tmp_path):
    params = edited_params(tmp_path, lambda lines: [line for line in lines if not line.startswith("gm_m5 ")])
    completed, _ = run_model(tmp_path, params)
    assert_fatal(completed, "gm_m5 missing")


@pytest.mark.parametrize("garbled", ["gm_m5 2.0e-2x", "gm_m5", "gm_m5 2.0e-2 extra", "gm_m5 two"])
def test_garbled_line_fails(tmp_path, garbled):
    params = edited_params(tmp_path, lambda lines: [garbled if line.startswith("gm_m5 ") else line
                                                    for line in lines])
    completed, _ = run_model(tmp_path, params)
    assert_fatal(completed, "unreadable")


def test_unknown_parameter_fails(tmp_path):
    params = edited_params(tmp_path, lambda lines: lines + ["gm_m7 1.0e-3"])
    completed, _ = run_model(tmp_path, params)
    assert_fatal(completed, "unknown parameter gm_m7")


def test_repeated_parameter_fails(tmp_path):
    params = edited_params(tmp_path, lambda lines: lines + ["gm_m5 1.0e-3"])
    completed, _ = run_model(tmp_path, params)
    assert_fatal(completed, "repeats gm_m5")


def test_missing_file_fails(tmp_path):
    completed, _ = run_model(tmp_path, tmp_path / "absent.txt")
    assert_fatal(completed, "cannot open")


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def test_netlist_reader(tmp_path):
    completed = run_tcl(tmp_path, f"""
set cells [read_cells {{{CASES / 'model_netlist.spice'}}} {{lna_core sf_buffer}}]
set first [lindex [dict get $cells lna_core] 0]
puts "nodes = [dict get $first nodes]"
puts "w = [format %.4g [dict get $first params w]]"
puts "l = [format %.4g [dict get $first params l]]"
puts "count = [llength [dict get $cells lna_core]]"
""")
    assert completed.returncode == 0, completed.stderr
    assert "nodes = inp vbcg xp vss" in completed.stdout
    assert "w = 5e-06" in completed.stdout
    assert "l = 1.3e-07" in completed.stdout
    assert "count = 5" in completed.stdout


@pytest.mark.parametrize("old, new, words", [
    ("w=7.5u", "w=7.5uu", "not a number"),
    ("Cw15 OUTN OUTP 7.83039e-15", "Cw15 OUTN OUTP", "expected two nodes"),
    ("X1 VDD LP VSS rppd l=5.8u w=4u", "X1 VDD LP VSS rppd l=5.8u w=", "unreadable parameter"),
    ("Rfloat0 net_1 0 1e15", "Lwire net_1 0 1n", "unexpected element"),
    (".ends sf_buffer", "", "not closed"),
    ("+ l=0.13u pre_layout=0 rfmode=1", "+ l=0.13u pre_layout=0 rfmode=on", "not a number"),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    text = (CASES / "model_netlist.spice").read_text()
    assert old in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(old, new))
    completed = run_tcl(tmp_path, f"read_cells {{{garbled}}} {{lna_core sf_buffer}}")
    assert completed.returncode != 0
    assert words in completed.stderr


def test_missing_cell_fails(tmp_path):
    completed = run_tcl(tmp_path, f"read_cells {{{CASES / 'model_netlist.spice'}}} {{lna_core cgm_bias}}")
    assert completed.returncode != 0
    assert "no subcircuit cgm_bias" in completed.stderr


def test_figure_reader(tmp_path):
    completed = run_tcl(tmp_path, f"""
set figures [read_figures {{{CASES / 'model_figures.log'}}} {{op_inp ref_5g_db}}]
puts "ref = [dict get $figures ref_5g_db]"
""")
    assert completed.returncode == 0, completed.stderr
    assert "ref = 21.9257" in completed.stdout


@pytest.mark.parametrize("old, new, words", [
    ("ref_5g_db = 21.9257", "ref_5g_db = 21.9x", "not a number"),
    ("ref_5g_db = 21.9257", "ref_5g_db = nan", "not a number"),
    ("ref_5g_db = 21.9257", "", "no value for ref_5g_db"),
    ("op_inp = 0.0624983", "op_inp = 0.0624983\nop_inp = 0.0625", "printed twice"),
    ("Note: Starting dynamic gmin stepping", "Error: no such vector", "ngspice reported"),
])
def test_garbled_log_fails(tmp_path, old, new, words):
    text = (CASES / "model_figures.log").read_text()
    assert old in text
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace(old, new))
    completed = run_tcl(tmp_path, f"read_figures {{{garbled}}} {{op_inp ref_5g_db}}")
    assert completed.returncode != 0
    assert words in completed.stderr


@pytest.mark.parametrize("line", ["1e-9", "1e-9 2e-3 3", "1e-9 x"])
def test_garbled_wave_fails(tmp_path, line):
    rows = [f"{index * 1e-9:.6e} {index * 1e-4:.6e}" for index in range(30)]
    rows[10] = line
    wave = tmp_path / "wave.txt"
    wave.write_text("\n".join(rows) + "\n")
    completed = run_tcl(tmp_path, f"read_wave {{{wave}}}")
    assert completed.returncode != 0
    assert "unreadable line" in completed.stderr
