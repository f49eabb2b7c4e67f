# ==============================================================================
# test_seq_bench.py  sequencer bench inputs and its model power checks
# ==============================================================================

import re
import shutil
import subprocess

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
SEQ_PARAMS = CASES / "seq_model_params.txt"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CACHED_NAME = re.compile(r"nailna_params_[a-z0-9_]+\.txt")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def copy_tree(folder):
    for name in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / name, folder / name)
    shutil.copytree(CASES, folder / "tests" / "cases")
    return folder


def run_seq(folder):
    completed = subprocess.run([tool("tclsh"), str(folder / "tb" / "run_seq.tcl")], cwd=folder,
                               capture_output=True, text=True, timeout=120)
    return completed


def figures(completed):
    return re.findall(r"^(failures|unknown_outputs) = (\d+)$", completed.stdout, re.MULTILINE)


# ------------------------------------------------------------------------------
# No cached parameters
# ------------------------------------------------------------------------------

def test_parameter_set_is_a_test_input():
    head = SEQ_PARAMS.read_text().splitlines()[:2]
    assert "Test input for the sequencer bench" in head[0]
    assert "copied from no simulation" in " ".join(head)


def test_planted_parameter_files_change_nothing(tmp_path):
    clean = run_seq(copy_tree(tmp_path / "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert figures(clean) == [("failures", "0"), ("unknown_outputs", "0")]

    planted = copy_tree(tmp_path / "planted")
    for corner in CORNERS:
        (planted / "model" / f"nailna_params_{corner}.txt").write_text("gm_m1 garbage\n%%%\n")
    result = run_seq(planted)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == clean.stdout


def test_no_file_names_a_cached_parameter_file():
    listed = subprocess.run([tool("git"), "ls-files"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, check=True).stdout.split()
    assert listed
    named = []
    for name in listed:
        path = ROOT / name
        if CACHED_NAME.search(name):
            named.append(name)
            continue
        try:
            text = path.read_text()
        except (UnicodeDecodeError, FileNotFoundError, IsADirectoryError):
            continue
        if CACHED_NAME.search(text):
            named.append(name)
    assert named == []


# ------------------------------------------------------------------------------
# Model power state
# ------------------------------------------------------------------------------

def test_model_left_powered_fails(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    patch = CASES / "model_power_slip.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run([tool("patch"), "-p1", "-d", str(folder), "-i", str(patch)],
                   check=True, capture_output=True, text=True, timeout=60)
    result = run_seq(folder)
    assert result.returncode != 0
    assert "while en_a is low" in result.stdout
    count = dict(figures(result))["failures"]
    assert int(count) > 0


def test_missing_parameter_set_fails(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    (folder / "tests" / "cases" / SEQ_PARAMS.name).unlink()
    result = run_seq(folder)
    assert result.returncode != 0
    assert "cannot read tests/cases/seq_model_params.txt" in result.stderr
