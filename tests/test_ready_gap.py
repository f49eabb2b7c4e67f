# ==============================================================================
# test_ready_gap.py  model gain at READY with the sequencer RTL
# ==============================================================================

import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

SOURCES = [ROOT / "rtl" / "nailna_seq.sv", ROOT / "model" / "nailna_model.sv",
           ROOT / "model" / "nailna_ready_tb.sv"]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_known_answer.txt"
PERIOD = 31.25
FC_EDGES = 4
READY_EDGES = 7
LIMIT_DB = 0.5
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ROW = re.compile(r"^(\d+\.\d+) (\d+\.\d+) (\d+\.\d+)$")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    binary = tmp_path_factory.mktemp("ready") / "ready.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True, timeout=60)
    return binary


def run(program, folder, params, leads):
    arguments = [tool("vvp"), "-n", str(program), f"+nailna_params={params}"]
    if leads is not None:
        path = folder / "leads.txt"
        path.write_text(leads)
        arguments.append(f"+leads={path}")
    completed = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    figures = {}
    rows = {}
    for line in completed.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = ROW.match(line)
        if match:
            rows[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    return completed, figures, rows


def params_with(folder, **changes):
    lines = []
    for line in KNOWN.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0])}"
        lines.append(line)
    assert not changes, changes
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    return {line.split()[0]: float(line.split()[1])
            for line in path.read_text().splitlines() if line and not line.startswith("#")}


def expected_gap_db(values, lead):
    """Gap at READY for a wake whose fast charge ends FC_EDGES - 1 periods
    after the first edge. The model's outputs may lag by its 1 ns update, so
    the answer is a pair of bounds."""
    fast = lead + (FC_EDGES - 1) * PERIOD - values["delay_ns"]
    slow = (READY_EDGES - FC_EDGES) * PERIOD
    bounds = []
    for lag in (0.0, 1.0):
        residual = math.exp(-fast / values["tau_fc_ns"]) * math.exp(-(slow - lag) / values["tau_slow_ns"])
        bounds.append(-20 * math.log10(1 - residual))
    return bounds


def assert_between(value, bounds):
    low, high = bounds
    assert low - 2e-5 <= value <= high + 2e-5, (value, bounds)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(program, tmp_path):
    completed, figures, rows = run(program, tmp_path, KNOWN, "1.0\n0.25\n31.0\n")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    values = read_params(KNOWN)
    assert sorted(rows) == [0.25, 1.0, 31.0]
    for lead, (t_ready, gap) in rows.items():
        assert t_ready == pytest.approx(lead + (READY_EDGES - 1) * PERIOD, abs=1e-3)
        assert_between(gap, expected_gap_db(values, lead))
    assert figures["ready_wakes"] == 3
    assert figures["ready_gap_lead_ns"] == 0.25
    assert_between(figures["ready_gap_db"], expected_gap_db(values, 0.25))
    assert figures["ready_gap_db"] == pytest.approx(0.0515, abs=0.001)


@pytest.mark.parametrize("leads", ["0.25\n31.0\n", "31.0\n0.25\n", "16.0\n0.25\n31.0\n"])
def test_worst_lead_in_any_order(program, tmp_path, leads):
    completed, figures, rows = run(program, tmp_path, KNOWN, leads)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert figures["ready_gap_lead_ns"] == 0.25
    assert figures["ready_gap_db"] == rows[0.25][1]
    assert all(gap < rows[0.25][1] for lead, (_, gap) in rows.items() if lead != 0.25)


def test_slow_bias_fails(program, tmp_path):
    """A bias that settles three times slower leaves about 3 dB at READY."""
    params = params_with(tmp_path, delay_ns="4.0e+01", tau_fc_ns="6.0e+01", tau_slow_ns="3.0e+02")
    completed, figures, _ = run(program, tmp_path, params, "0.25\n20.0\n")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert figures["ready_gap_db"] > LIMIT_DB
    assert_between(figures["ready_gap_db"], expected_gap_db(read_params(params), 0.25))
    assert figures["ready_gap_db"] == pytest.approx(3.07, abs=0.02)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def assert_fatal(completed, words):
    assert completed.returncode != 0
    output = completed.stdout + completed.stderr
    assert "FATAL" in output
    assert words in output
    assert "ready_gap_db" not in output


@pytest.mark.parametrize("leads, words", [
    ("", "holds no lead"),
    ("1.0\nx\n", "line 2 is not a lead"),
    ("1.0 2.0\n", "line 1 is not a lead"),
    ("0\n", "line 1 is not a lead"),
    ("31.25\n", "line 1 is not a lead"),
    ("-1.0\n", "line 1 is not a lead"),
])
def test_garbled_leads_fail(program, tmp_path, leads, words):
    completed, _, _ = run(program, tmp_path, KNOWN, leads)
    assert_fatal(completed, words)


def test_missing_leads_fail(program, tmp_path):
    completed, _, _ = run(program, tmp_path, KNOWN, None)
    assert_fatal(completed, "no +leads=PATH")
    completed = subprocess.run([tool("vvp"), "-n", str(program), f"+nailna_params={KNOWN}",
                                f"+leads={tmp_path / 'absent.txt'}"],
                               capture_output=True, text=True, timeout=60)
    assert_fatal(completed, "cannot open")


def test_missing_params_fail(program, tmp_path):
    completed, _, _ = run(program, tmp_path, tmp_path / "absent.txt", "1.0\n")
    assert_fatal(completed, "cannot open")
