# ==============================================================================
# test_touchstone.py  Touchstone output of meas.sp
# ==============================================================================

import numpy as np
import pytest
import skrf

from conftest import assert_fails
from meas import sp
from test_sp import SWEEP, constant, good_file, single_ended, write_sp

TOUCHSTONE = "nailna.s4p"


def random_network(points=len(SWEEP)):
    rng = np.random.default_rng(11)
    return 0.4 * (rng.normal(size=(points, 4, 4)) + 1j * rng.normal(size=(points, 4, 4)))


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_reads_back_as_the_same_network(tmp_path, measure):
    s = random_network()
    s[:, 1, 0] += 3.0
    write_sp(tmp_path, SWEEP, s)
    result = measure("sp", "--dir", tmp_path)
    assert result.code == 0, result.err

    freq, written = sp.read_sparameters(tmp_path / "sp.txt")
    network = skrf.Network(str(tmp_path / TOUCHSTONE))
    assert network.nports == 4
    assert np.allclose(network.f, freq, rtol=1e-12, atol=0)
    assert np.allclose(network.s, written, rtol=1e-12, atol=1e-15)
    assert np.allclose(network.s, s, rtol=1e-7, atol=1e-9)
    assert np.all(network.z0 == 50)
    assert network.port_names == ["INP", "INN", "OUTP", "OUTN"]


def test_corner_named_in_comments(tmp_path, measure, monkeypatch):
    good_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert measure("sp", "--dir", tmp_path).code == 0
    header = [line for line in (tmp_path / TOUCHSTONE).read_text().splitlines() if line.startswith("!")]
    assert "! corner ss_hot" in header
    assert "! Port[3] = OUTP" in header


def test_figures_unchanged_by_output(tmp_path, measure):
    sdd = [[0.2, 0.05], [3.0, 0.4]]
    write_sp(tmp_path, SWEEP, single_ended(constant(sdd)))
    first = measure("sp", "--dir", tmp_path)
    network = skrf.Network(str(tmp_path / TOUCHSTONE))
    (tmp_path / "sp.txt").unlink()

    write_sp(tmp_path, network.f, network.s)
    second = measure("sp", "--dir", tmp_path)
    assert second.code == 0, second.err
    assert second.out == first.out


# ------------------------------------------------------------------------------
# Bad input writes nothing
# ------------------------------------------------------------------------------

def test_missing_input(tmp_path, measure):
    assert_fails(measure("sp", "--dir", tmp_path), "sp.txt", "missing")
    assert not (tmp_path / TOUCHSTONE).exists()


@pytest.mark.parametrize("damage", ["letter", "short line"])
def test_garbled_input(tmp_path, measure, damage):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "letter":
        lines[120] = lines[120].replace("e-", "q-", 1)
    else:
        lines[120] = lines[120][:200]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("sp", "--dir", tmp_path), "line 121")
    assert not (tmp_path / TOUCHSTONE).exists()


def test_unwritable_folder(tmp_path, measure):
    good_file(tmp_path)
    (tmp_path / TOUCHSTONE).mkdir()
    assert_fails(measure("sp", "--dir", tmp_path), TOUCHSTONE, "cannot write")
