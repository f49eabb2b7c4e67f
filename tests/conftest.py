# ==============================================================================
# conftest.py  helpers for measurement script tests
# ==============================================================================

import importlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def write_wrdata(path, scale, *vectors):
    """Write columns as ngspice wrdata does, the scale before every vector."""
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        for row in table:
            handle.write("".join(f" {value:.8e}" for value in row) + " \n")
    return path


# ------------------------------------------------------------------------------
# Running a script
# ------------------------------------------------------------------------------

class Result:
    def __init__(self, code, out, err):
        self.code = code
        self.out = out
        self.err = err
        self.figures = {}
        for line in out.splitlines():
            if " = " in line:
                match = FIGURE_LINE.match(line)
                assert match, f"malformed figure line: {line!r}"
                self.figures[match.group(1)] = float(match.group(2))


@pytest.fixture
def measure(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)

    def call(module, *args):
        capsys.readouterr()
        code = importlib.import_module(f"meas.{module}").main([str(arg) for arg in args])
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)

    return call


def assert_fails(result, *words):
    assert result.code != 0
    assert result.figures == {}
    assert result.err.strip(), "no message on stderr"
    for word in words:
        assert word in result.err, f"{word!r} not in {result.err!r}"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def deck_levels_dbm(deck):
    """Lower and higher tone levels, in dBm, as a two-tone deck sets them."""
    levels = []
    for name in ("pavail_low", "pavail_high"):
        match = re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)$", deck.read_text())
        assert match, name
        levels.append(float(match.group(1)))
    return levels


def run_ngspice(folder, deck_text, name="deck.sp"):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    deck = Path(folder) / name
    deck.write_text(deck_text)
    completed = subprocess.run([executable, "-b", deck.name], cwd=folder, capture_output=True,
                               text=True, timeout=300, stdin=subprocess.DEVNULL)
    log = completed.stdout + completed.stderr
    assert completed.returncode == 0, log
    assert "Error" not in log, log
    return log
