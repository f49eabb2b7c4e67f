# ==============================================================================
# test_antenna.py  the kit's antenna rules through layout/antenna.tcl
# ==============================================================================

import os
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "antenna.tcl"
CASE = ROOT / "tests" / "cases" / "antenna_case.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")


def antenna(*args):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)


def gate_with_plate(folder, name, plate_um):
    path = folder / f"{name}.gds"
    subprocess.run([PYTHON_EXE, str(CASE), str(path), str(plate_um)], check=True, timeout=60)
    return path


def test_small_plate_passes(tmp_path):
    result = antenna(tmp_path / "run", gate_with_plate(tmp_path, "small", 0.3))
    assert result.returncode == 0, result.stderr
    assert "antenna small: 0 violations" in result.stdout


def test_large_plate_fails(tmp_path):
    small = gate_with_plate(tmp_path, "small", 0.3)
    large = gate_with_plate(tmp_path, "large", 60)
    result = antenna(tmp_path / "run", small, large)
    assert result.returncode == 1
    assert "antenna small: 0 violations" in result.stdout
    count = int(result.stdout.split("antenna large: ")[1].split()[0])
    assert count > 0
    assert f"{count} antenna violations" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = antenna(tmp_path / "run", tmp_path / "nothing.gds")
    assert result.returncode == 1
    assert "no layout" in result.stderr


@pytest.mark.parametrize("text, words", [
    (None, "no report"),
    ("<report-database>\n <categories>\n", "not a whole"),
    ("<report-database>\n <categories>\n  <category>\n   <name>M1.a</name>\n  </category>\n"
     " </categories>\n <items>\n </items>\n</report-database>\n", "no antenna rule"),
])
def test_bad_report_fails(tmp_path, text, words):
    report = tmp_path / "report.lyrdb"
    if text is not None:
        report.write_text(text)
    result = antenna("-report", report)
    assert result.returncode == 1
    assert words in result.stderr


def test_report_with_item_fails(tmp_path):
    report = tmp_path / "report.lyrdb"
    report.write_text("<report-database>\n <categories>\n  <category>\n   <name>Ant.a</name>\n"
                      "  </category>\n </categories>\n <items>\n  <item>\n   <category>'Ant.a'</category>\n"
                      "  </item>\n </items>\n</report-database>\n")
    result = antenna("-report", report)
    assert result.returncode == 1
    assert "1 violations of 1 antenna rules" in result.stdout
