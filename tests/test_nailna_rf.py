# ==============================================================================
# test_nailna_rf.py  the top level's analog part made by flow/nailna_rf.tcl
# ==============================================================================

import re
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "flow" / "nailna_rf.tcl"
TOP = ROOT / "ip" / "nailna.spice"
BUILT = ROOT / "build" / "top" / "nailna_rf.spice"


def make(*args):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=60, stdin=subprocess.DEVNULL, cwd=ROOT)


def elements(text, name):
    """Element lines of one subcircuit, comments and blank lines left out."""
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert match, f"no .subckt {name}"
    lines = [line.split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [line for line in lines if line and not line[0].startswith("*")]


def test_built_file_is_the_top_level_without_its_sequencer():
    # make all builds it; every other line of nailna stays, word for word
    assert BUILT.is_file(), "build/top/nailna_rf.spice is missing: run make top"
    _, top = elements(TOP.read_text(), "nailna")
    ports, part = elements(BUILT.read_text(), "nailna_rf")
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "EN_A", "FC"]
    assert [line for line in top if line[-1] != "nailna_seq"] == part
    assert len(top) == len(part) + 1


def test_script_writes_the_same_file(tmp_path):
    out = tmp_path / "nailna_rf.spice"
    result = make("ip/nailna.spice", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == BUILT.read_text()


def top_with(tmp_path, text):
    path = tmp_path / "top.spice"
    path.write_text(text)
    return path


TOP_TEXT = """* test top level
.subckt nailna VDD VSS INP INN OUTP OUTN CLK RST_N EN READY
* sequencer
Xseq    CLK RST_N EN EN_A FC READY VDD VSS nailna_seq
Xcore   INP INN OUTP OUTN EN_A FC VDD VSS core
.ends nailna
"""


def test_small_top_level(tmp_path):
    out = tmp_path / "out.spice"
    result = make(top_with(tmp_path, TOP_TEXT), out)
    assert result.returncode == 0, result.stderr
    _, part = elements(out.read_text(), "nailna_rf")
    assert part == [["Xcore", "INP", "INN", "OUTP", "OUTN", "EN_A", "FC", "VDD", "VSS", "core"]]
    # the comment above the sequencer goes with it
    assert "* sequencer\n" not in out.read_text()


def fails(tmp_path, text, *words):
    out = tmp_path / "out.spice"
    result = make(top_with(tmp_path, text), out)
    assert result.returncode == 1
    for word in words:
        assert word in result.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    result = make(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "no file" in result.stderr


def test_no_sequencer_fails(tmp_path):
    fails(tmp_path, TOP_TEXT.replace("Xseq    CLK RST_N EN EN_A FC READY VDD VSS nailna_seq\n", ""),
          "0 nailna_seq instances")


def test_two_sequencers_fail(tmp_path):
    line = "Xseq    CLK RST_N EN EN_A FC READY VDD VSS nailna_seq\n"
    fails(tmp_path, TOP_TEXT.replace(line, line + line.replace("Xseq ", "Xseq2")), "2 nailna_seq instances")


def test_analog_part_that_reads_ready_fails(tmp_path):
    fails(tmp_path, TOP_TEXT.replace("Xcore   INP INN OUTP OUTN EN_A FC", "Xcore   INP INN OUTP OUTN READY FC"),
          "READY", "only the sequencer")


def test_other_ports_fail(tmp_path):
    fails(tmp_path, TOP_TEXT.replace("CLK RST_N EN READY\n", "CLK EN READY\n", 1), "ports")


def test_no_top_cell_fails(tmp_path):
    fails(tmp_path, TOP_TEXT.replace("nailna VDD", "other VDD").replace(".ends nailna", ".ends other"),
          "no .subckt nailna")


def test_continuation_line_fails(tmp_path):
    fails(tmp_path, TOP_TEXT.replace("VDD VSS core\n", "VDD\n+ VSS core\n"), "continuation")


def test_too_many_arguments_fail(tmp_path):
    result = make(TOP, tmp_path / "out.spice", "extra")
    assert result.returncode == 2
    assert "usage" in result.stderr
