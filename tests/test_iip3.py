# ==============================================================================
# test_iip3.py  known answers for meas.iip3
# ==============================================================================

import math
import re

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata

STEP = 2e-12
TONES = {"im3_low": 4.9e9, "low": 5.0e9, "high": 5.1e9, "im3_high": 5.2e9}


def record(periods=2, start=0.0, step=STEP):
    count = int(round(periods * 10e-9 / step))
    return start + step * np.arange(count + 1)


def two_tone(time, amplitudes, offset=0.01):
    signal = np.full_like(time, offset)
    for index, (name, amplitude) in enumerate(amplitudes.items()):
        signal += amplitude * np.cos(2 * np.pi * TONES[name] * time + 0.3 * index)
    return signal


BENCH = ROOT / "benches" / "iip3.sp"
CUBIC_STAGE = ROOT / "tests" / "cases" / "cubic_stage.sp"


def write_iip3(folder, time, signal, pin=-30):
    write_level(folder, pin)
    return write_wrdata(folder / "iip3.txt", time, signal)


def write_level(folder, pin, text=None):
    (folder / "level.txt").write_text(text if text is not None else f"pavail_dbm = {pin}\n")


def iip3(measure, folder, pin=-30):
    write_level(folder, pin)
    result = measure("iip3", "--dir", folder)
    assert result.code == 0, result.err
    return result.figures["iip3_dbm"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("im3_low, im3_high", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_worse_side_taken(tmp_path, measure, im3_low, im3_high):
    time = record()
    tones = {"im3_low": im3_low, "low": 0.1, "high": 0.1, "im3_high": im3_high}
    write_iip3(tmp_path, time, two_tone(time, tones))
    assert iip3(measure, tmp_path) == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("tones", [
    {"im3_low": 4e-3, "low": 0.1, "high": 0.2, "im3_high": 1e-3},
    {"im3_low": 1e-3, "low": 0.2, "high": 0.1, "im3_high": 4e-3},
])
def test_sides_pair_with_nearest_tone(tmp_path, measure, tones):
    # Lower side 5.0 GHz against 4.9 GHz, upper side 5.1 GHz against 5.2 GHz
    time = record()
    write_iip3(tmp_path, time, two_tone(time, tones))
    assert iip3(measure, tmp_path, -30) == pytest.approx(-30 + 10 * math.log10(25), abs=0.01)


def test_input_power_and_factor_two(tmp_path, measure):
    time = record()
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    write_iip3(tmp_path, time, two_tone(time, tones))
    assert iip3(measure, tmp_path, -30) == pytest.approx(-10.0, abs=0.01)
    assert iip3(measure, tmp_path, -25) == pytest.approx(-5.0, abs=0.01)

    tones.update(im3_low=2e-3, im3_high=2e-3)
    write_iip3(tmp_path, time, two_tone(time, tones))
    assert iip3(measure, tmp_path, -30) == pytest.approx(-10.0 - 3.0103, abs=0.01)


@pytest.mark.parametrize("cubic", [0.5, -0.5])
def test_cubic_nonlinearity(tmp_path, measure, cubic):
    amplitude = 0.2
    time = record(periods=3, start=7e-9)
    drive = amplitude * (np.cos(2 * np.pi * 5.0e9 * time) + np.cos(2 * np.pi * 5.1e9 * time))
    write_iip3(tmp_path, time, 3 * (drive - cubic * drive ** 3))

    fundamental = amplitude - 2.25 * cubic * amplitude ** 3
    im3 = 0.75 * abs(cubic) * amplitude ** 3
    expected = -20 + 10 * math.log10(abs(fundamental) / im3)
    assert iip3(measure, tmp_path, -20) == pytest.approx(expected, abs=0.01)


def test_whole_periods_within_one_percent(tmp_path, measure):
    time = record(periods=2.005)
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    write_iip3(tmp_path, time, two_tone(time, tones))
    assert iip3(measure, tmp_path) == pytest.approx(-10.0, abs=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def good_signal(time):
    return two_tone(time, {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3})


def test_missing_file(tmp_path, measure):
    write_level(tmp_path, -30)
    assert_fails(measure("iip3", "--dir", tmp_path), "iip3.txt", "missing")


def test_empty_file(tmp_path, measure):
    write_level(tmp_path, -30)
    (tmp_path / "iip3.txt").write_text("")
    assert_fails(measure("iip3", "--dir", tmp_path), "empty")


def test_garbled_line(tmp_path, measure):
    time = record()
    path = write_iip3(tmp_path, time, good_signal(time))
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:12] + "#" + lines[300][13:]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("iip3", "--dir", tmp_path), "line 301", "unreadable")


def test_wrong_column_count(tmp_path, measure):
    time = record()
    write_level(tmp_path, -30)
    write_wrdata(tmp_path / "iip3.txt", time, good_signal(time), good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), "4 columns, expected 2")


def test_non_uniform_step(tmp_path, measure):
    rng = np.random.default_rng(3)
    time = record()
    time[1:-1] += rng.uniform(-0.4, 0.4, len(time) - 2) * STEP
    write_iip3(tmp_path, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), "not uniform")


@pytest.mark.parametrize("periods", [1.5, 2.05, 1.97])
def test_not_whole_periods(tmp_path, measure, periods):
    time = record(periods=periods)
    write_iip3(tmp_path, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), "not a whole number")


def test_too_short(tmp_path, measure):
    time = record(periods=0.45)
    write_iip3(tmp_path, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), "at least one")


def test_too_few_points(tmp_path, measure):
    time = record()[:5]
    write_iip3(tmp_path, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), "at least 16")


def test_step_too_coarse(tmp_path, measure):
    time = record(step=100e-12)
    write_iip3(tmp_path, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), "too coarse")


def test_level_missing(tmp_path, measure):
    time = record()
    write_iip3(tmp_path, time, good_signal(time))
    (tmp_path / "level.txt").unlink()
    assert_fails(measure("iip3", "--dir", tmp_path), "level.txt", "missing")


@pytest.mark.parametrize("text, words", [
    ("", ("0 lines",)),
    ("pavail_dbm = -2x5\n", ("unreadable",)),
    ("pavail_dbm -25\n", ("expected 'pavail_dbm = number'",)),
    ("vavail = -25\n", ("expected 'pavail_dbm = number'",)),
    ("pavail_dbm = nan\n", ("not finite",)),
    ("pavail_dbm = -25\npavail_dbm = -31\n", ("2 lines",)),
])
def test_level_garbled(tmp_path, measure, text, words):
    time = record()
    write_iip3(tmp_path, time, good_signal(time))
    write_level(tmp_path, None, text)
    assert_fails(measure("iip3", "--dir", tmp_path), "level.txt", *words)


def test_level_option_refused(tmp_path, measure):
    # The level comes from the run alone, so no option can contradict it.
    time = record()
    write_iip3(tmp_path, time, good_signal(time))
    with pytest.raises(SystemExit) as stop:
        measure("iip3", "--dir", tmp_path, "--pin-dbm", -25)
    assert stop.value.code != 0


# ------------------------------------------------------------------------------
# ngspice layout
# ------------------------------------------------------------------------------

IIP3_DECK = """iip3 layout check with a cubic source
Vlow  a 0 dc 0 sin(0 0.05 5e9)
Vhigh b a dc 0 sin(0 0.05 5.1e9)
Bp outp 0 v = 0.5 * (v(b) - 2 * v(b) * v(b) * v(b))
Bn outn 0 v = -0.5 * (v(b) - 2 * v(b) * v(b) * v(b))
Rp outp 0 1k
Rn outn 0 1k
.control
set num_threads=1
tran 2p 30n 10n 0.5p
linearize
wrdata iip3.txt v(outp)-v(outn)
.endc
.end
"""


def test_ngspice_layout(tmp_path, measure):
    run_ngspice(tmp_path, IIP3_DECK)
    amplitude, cubic = 0.05, 2.0
    fundamental = amplitude - 2.25 * cubic * amplitude ** 3
    im3 = 0.75 * cubic * amplitude ** 3
    expected = -20 + 10 * math.log10(fundamental / im3)
    assert iip3(measure, tmp_path, -20) == pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
# Bench source and load on a cubic stage
# ------------------------------------------------------------------------------

CUBIC_A1 = 10.0
CUBIC_A3 = 667.0


def cubic_iip3_dbm(pin_dbm, a1, a3, rin=100.0):
    """Two-tone reading of vout = a1 vin - a3 vin^3 behind a matched source."""
    amplitude = math.sqrt(2 * rin * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = a1 * amplitude - 2.25 * a3 * amplitude ** 3
    im3 = 0.75 * abs(a3) * amplitude ** 3
    return pin_dbm + 10 * math.log10(abs(fundamental) / im3)


def intercept_dbm(a1, a3, rin=100.0):
    return 10 * math.log10(4 * a1 / (3 * abs(a3)) / (2 * rin) / 1e-3)


def run_bench_on_cubic(folder, a3=CUBIC_A3, edit=None):
    deck, count = re.subn(r"(?m)^\.include \.\./ip/nailna\.spice$", ".include cubic_stage.sp",
                          BENCH.read_text())
    assert count == 1
    if edit:
        deck = edit(deck)
    stage, count = re.subn(r"(?m)^(\.param cubic_a3\s*=\s*)\S+$", rf"\g<1>{a3:g}", CUBIC_STAGE.read_text())
    assert count == 1
    (folder / "cubic_stage.sp").write_text(stage)
    run_ngspice(folder, deck, "iip3.sp")


def bench_level_dbm():
    match = re.search(r"(?m)^\.param pavail_dbm\s*=\s*(\S+)$", BENCH.read_text())
    assert match
    return float(match.group(1))


def test_cubic_closed_form():
    # At low drive the two-tone reading tends to the intercept 4 a1 / (3 a3)
    assert cubic_iip3_dbm(-60, CUBIC_A1, CUBIC_A3) == pytest.approx(intercept_dbm(CUBIC_A1, CUBIC_A3), abs=1e-3)
    assert intercept_dbm(CUBIC_A1, CUBIC_A3) == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_bench_on_cubic_stage(tmp_path, measure, sign):
    run_bench_on_cubic(tmp_path, a3=sign * CUBIC_A3)
    result = measure("iip3", "--dir", tmp_path)
    assert result.code == 0, result.err

    pin = bench_level_dbm()
    expected = cubic_iip3_dbm(pin, CUBIC_A1, sign * CUBIC_A3)
    assert result.figures["iip3_dbm"] == pytest.approx(expected, abs=0.2)

    # The sign of a3 moves the reading through compression of the tones
    swapped = cubic_iip3_dbm(pin, CUBIC_A1, -sign * CUBIC_A3)
    assert abs(result.figures["iip3_dbm"] - swapped) > 0.4


@pytest.mark.parametrize("factor", ["2", "32"])
def test_bench_level_slip_is_caught(tmp_path, measure, factor):
    # A tone amplitude off by 2 (factor 2 or 32 under the root in place of 8)
    def slip(deck):
        edited, count = re.subn(r"sqrt\(8 \* rsource", f"sqrt({factor} * rsource", deck)
        assert count == 1
        return edited

    run_bench_on_cubic(tmp_path, edit=slip)
    result = measure("iip3", "--dir", tmp_path)
    assert result.code == 0, result.err
    expected = cubic_iip3_dbm(bench_level_dbm(), CUBIC_A1, CUBIC_A3)
    assert abs(result.figures["iip3_dbm"] - expected) > 3.0
