# ==============================================================================
# test_iip3.py  known answers for meas.iip3
# ==============================================================================

import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata, deck_levels_dbm

STEP = 2e-12
LEVEL_STEP = 6.0
TONES = {"im3_low": 4.9e9, "low": 5.0e9, "high": 5.1e9, "im3_high": 5.2e9}
RECORDS = ["iip3_low.txt", "iip3_high.txt"]


def record(periods=1.1, start=0.0, step=STEP):
    """Times of a record, by default one period plus the 1 ns of the drift check."""
    count = int(round(periods * 10e-9 / step))
    return start + step * np.arange(count + 1)


def two_tone(time, amplitudes, offset=0.01, tones=TONES):
    signal = np.full_like(time, offset)
    for index, (name, amplitude) in enumerate(amplitudes.items()):
        signal += amplitude * np.cos(2 * np.pi * tones[name] * time + 0.3 * index)
    return signal


def raised(tones, step_db=LEVEL_STEP, slope=3.0):
    """Amplitudes one level step up, the products rising by slope dB a dB."""
    return {name: amplitude * 10 ** ((slope if name.startswith("im3") else 1.0) * step_db / 20)
            for name, amplitude in tones.items()}


BENCH = ROOT / "benches" / "iip3.sp"
CUBIC_STAGE = ROOT / "tests" / "cases" / "cubic_stage.sp"
FIFTH_ORDER_STAGE = ROOT / "tests" / "cases" / "fifth_order_stage.sp"


def write_level(folder, pin, text=None, tone_low=5.0e9):
    if text is None:
        text = (f"pavail_low = {pin}\npavail_high = {pin + LEVEL_STEP}\n"
                f"tone_low = {tone_low:g}\ntone_high = {tone_low + 100e6:g}\n")
    (folder / "level.txt").write_text(text)


def write_iip3(folder, time, low, high, pin=-30):
    write_level(folder, pin)
    write_wrdata(folder / "iip3_low.txt", time, low)
    write_wrdata(folder / "iip3_high.txt", time, high)


def write_tones(folder, time, tones, pin=-30, slope=3.0):
    write_iip3(folder, time, two_tone(time, tones), two_tone(time, raised(tones, slope=slope)), pin)


def figures(measure, folder, pin=-30):
    write_level(folder, pin)
    result = measure("iip3", "--dir", folder)
    assert result.code == 0, result.err
    return result.figures


def iip3(measure, folder, pin=-30):
    return figures(measure, folder, pin)["iip3_dbm"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("im3_low, im3_high", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_worse_side_taken(tmp_path, measure, im3_low, im3_high):
    time = record()
    tones = {"im3_low": im3_low, "low": 0.1, "high": 0.1, "im3_high": im3_high}
    write_tones(tmp_path, time, tones)
    assert iip3(measure, tmp_path) == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("tones", [
    {"im3_low": 4e-3, "low": 0.1, "high": 0.2, "im3_high": 1e-3},
    {"im3_low": 1e-3, "low": 0.2, "high": 0.1, "im3_high": 4e-3},
])
def test_sides_pair_with_nearest_tone(tmp_path, measure, tones):
    # Lower side 5.0 GHz against 4.9 GHz, upper side 5.1 GHz against 5.2 GHz
    time = record()
    write_tones(tmp_path, time, tones)
    assert iip3(measure, tmp_path, -30) == pytest.approx(-30 + 10 * math.log10(25), abs=0.01)


def test_input_power_and_factor_two(tmp_path, measure):
    time = record()
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    write_tones(tmp_path, time, tones)
    assert iip3(measure, tmp_path, -30) == pytest.approx(-10.0, abs=0.01)
    assert iip3(measure, tmp_path, -25) == pytest.approx(-5.0, abs=0.01)

    tones.update(im3_low=2e-3, im3_high=2e-3)
    write_tones(tmp_path, time, tones)
    assert iip3(measure, tmp_path, -30) == pytest.approx(-10.0 - 3.0103, abs=0.01)


@pytest.mark.parametrize("cubic", [0.5, -0.5])
def test_cubic_nonlinearity(tmp_path, measure, cubic):
    time = record(periods=3, start=7e-9)
    amplitudes = {-20: 0.2, -20 + LEVEL_STEP: 0.2 * 10 ** (LEVEL_STEP / 20)}
    outputs = []
    for amplitude in amplitudes.values():
        drive = amplitude * (np.cos(2 * np.pi * 5.0e9 * time) + np.cos(2 * np.pi * 5.1e9 * time))
        outputs.append(3 * (drive - cubic * drive ** 3))
    write_iip3(tmp_path, time, *outputs, pin=-20)

    expected = {}
    for pin, amplitude in amplitudes.items():
        fundamental = amplitude - 2.25 * cubic * amplitude ** 3
        im3 = 0.75 * abs(cubic) * amplitude ** 3
        expected[pin] = pin + 10 * math.log10(abs(fundamental) / im3)
    result = figures(measure, tmp_path, -20)
    assert result["iip3_dbm"] == pytest.approx(expected[-20], abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(expected[-20 + LEVEL_STEP], abs=0.01)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.01)


def drifting(time, drift):
    """Tones whose gain drifts by drift a period, products 60 dB below them."""
    scale = 1 + drift * (time - time[-1]) / 10e-9
    tones = {"low": 0.1, "high": 0.1}
    products = {"im3_low": 1e-4, "im3_high": 1e-4}
    low = two_tone(time, tones) * scale + two_tone(time, products, offset=0)
    high = two_tone(time, raised(tones)) * scale + two_tone(time, raised(products), offset=0)
    return low, high


def test_slow_drift_passes(tmp_path, measure):
    # 1e-5 a period leaks about 0.2% of a product, which turns by 0.1% in 1 ns
    time = record(start=10e-9)
    write_iip3(tmp_path, time, *drifting(time, 1e-5))
    result = figures(measure, tmp_path)
    assert result["iip3_dbm"] == pytest.approx(0.0, abs=0.02)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("drift", [3e-3, -3e-3, 2e-4])
def test_drifting_tones_fail(tmp_path, measure, drift):
    # A rectangular window over one period reads such a record far off
    time = record(start=10e-9)
    low, high = drifting(time, drift)
    write_iip3(tmp_path, time, low, high)
    assert_fails(measure("iip3", "--dir", tmp_path), "iip3_low.txt", "1 ns earlier", "not settled")

    count = 5000
    spectrum = 20 * np.log10(2 * np.abs(np.fft.rfft(low[-count:])) / count)
    rectangular = -30 + (spectrum[50] - spectrum[49]) / 2
    assert abs(rectangular) > 0.1


@pytest.mark.parametrize("tone_low", [3.5e9, 6.0e9])
def test_tones_from_level_file(tmp_path, measure, tone_low):
    # Products at twice one tone less the other, on the bins of the level file
    tones = {"im3_low": tone_low - 100e6, "low": tone_low, "high": tone_low + 100e6, "im3_high": tone_low + 200e6}
    time = record()
    amplitudes = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 2e-3}
    write_iip3(tmp_path, time, two_tone(time, amplitudes, tones=tones),
               two_tone(time, raised(amplitudes), tones=tones))
    write_level(tmp_path, -30, tone_low=tone_low)
    result = measure("iip3", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["iip3_dbm"] == pytest.approx(-10.0 - 3.0103, abs=0.01)
    assert f"tones at {tone_low / 1e9:g} and {(tone_low + 100e6) / 1e9:g} GHz" in result.out

    # Read on the 5.0 GHz bins, the same record has no tones at all
    write_level(tmp_path, -30)
    assert measure("iip3", "--dir", tmp_path).code != 0


@pytest.mark.parametrize("slope", [2.5, 3.0, 3.4])
def test_intercept_at_each_level(tmp_path, measure, slope):
    # Products that rise by slope dB a dB move the higher reading by (3 - slope) / 2 a dB
    time = record()
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    write_tones(tmp_path, time, tones, slope=slope)
    result = figures(measure, tmp_path, -40)
    assert result["iip3_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(-20.0 + (3 - slope) / 2 * LEVEL_STEP, abs=0.01)
    assert result["im3_slope"] == pytest.approx(slope, abs=0.01)


@pytest.mark.parametrize("slopes, reported", [((2.9, 3.2), 3.2), ((2.6, 3.1), 2.6), ((3.05, 3.0), 3.05)])
def test_slope_side_farther_from_three(tmp_path, measure, slopes, reported):
    time = record()
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    high = raised(tones)
    high["im3_low"] = tones["im3_low"] * 10 ** (slopes[0] * LEVEL_STEP / 20)
    high["im3_high"] = tones["im3_high"] * 10 ** (slopes[1] * LEVEL_STEP / 20)
    write_iip3(tmp_path, time, two_tone(time, tones), two_tone(time, high))
    assert figures(measure, tmp_path)["im3_slope"] == pytest.approx(reported, abs=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def good_signal(time):
    return two_tone(time, {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3})


def good_pair(folder, pin=-30):
    time = record()
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    write_tones(folder, time, tones, pin)


def replace_record(folder, name, time, signal):
    good_pair(folder)
    return write_wrdata(folder / name, time, signal)


@pytest.mark.parametrize("name", RECORDS)
def test_missing_file(tmp_path, measure, name):
    good_pair(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(measure("iip3", "--dir", tmp_path), name, "missing")


def test_missing_second_record(tmp_path, measure):
    good_pair(tmp_path, -40)
    (tmp_path / "iip3_high.txt").unlink()
    assert_fails(measure("iip3", "--dir", tmp_path), "iip3_high.txt", "missing", "pavail_high = -34 dBm")


@pytest.mark.parametrize("name", RECORDS)
def test_empty_file(tmp_path, measure, name):
    good_pair(tmp_path)
    (tmp_path / name).write_text("")
    assert_fails(measure("iip3", "--dir", tmp_path), name, "empty")


@pytest.mark.parametrize("name", RECORDS)
def test_garbled_line(tmp_path, measure, name):
    time = record()
    path = replace_record(tmp_path, name, time, good_signal(time))
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:12] + "#" + lines[300][13:]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("iip3", "--dir", tmp_path), name, "line 301", "unreadable")


@pytest.mark.parametrize("name", RECORDS)
def test_wrong_column_count(tmp_path, measure, name):
    good_pair(tmp_path)
    time = record()
    write_wrdata(tmp_path / name, time, good_signal(time), good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), name, "4 columns, expected 2")


@pytest.mark.parametrize("name", RECORDS)
def test_non_uniform_step(tmp_path, measure, name):
    rng = np.random.default_rng(3)
    time = record()
    time[1:-1] += rng.uniform(-0.4, 0.4, len(time) - 2) * STEP
    replace_record(tmp_path, name, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), name, "not uniform")


@pytest.mark.parametrize("name", RECORDS)
@pytest.mark.parametrize("periods, words", [(0.45, "one period"), (0.98, "one period"),
                                            (1, "to check the tones"), (1.09, "to check the tones")])
def test_too_short(tmp_path, measure, name, periods, words):
    time = record(periods=periods)
    replace_record(tmp_path, name, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), name, words)


@pytest.mark.parametrize("name", RECORDS)
def test_too_few_points(tmp_path, measure, name):
    time = record()[:5]
    replace_record(tmp_path, name, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), name, "at least 16")


@pytest.mark.parametrize("name", RECORDS)
def test_step_too_coarse(tmp_path, measure, name):
    time = record(step=100e-12)
    replace_record(tmp_path, name, time, good_signal(time))
    assert_fails(measure("iip3", "--dir", tmp_path), name, "too coarse")


@pytest.mark.parametrize("moved", [0.0, 2.5, 9.5])
def test_second_run_not_at_its_level(tmp_path, measure, moved):
    # With moved = 0 the second run stayed at the first level.
    time = record()
    tones = {"im3_low": 1e-3, "low": 0.1, "high": 0.1, "im3_high": 1e-3}
    write_iip3(tmp_path, time, two_tone(time, tones), two_tone(time, raised(tones, step_db=moved)))
    assert_fails(measure("iip3", "--dir", tmp_path), "iip3_high.txt", f"moved {moved:.2f} dB",
                 f"level step of {LEVEL_STEP:g} dB")


def test_level_missing(tmp_path, measure):
    good_pair(tmp_path)
    (tmp_path / "level.txt").unlink()
    assert_fails(measure("iip3", "--dir", tmp_path), "level.txt", "missing")


TONE_LINES = "tone_low = 5e+09\ntone_high = 5.1e+09\n"


@pytest.mark.parametrize("text, words", [
    ("", ("0 lines",)),
    ("pavail_low = -40\n", ("1 line,", "'pavail_high = number'", "'tone_high = number'")),
    ("pavail_low = -40\npavail_high = -34\n", ("2 lines,", "'tone_low = number'")),
    ("pavail_low = -40\npavail_high = -34\npavail_high = -28\n" + TONE_LINES, ("5 lines",)),
    ("pavail_low = -4x0\npavail_high = -34\n" + TONE_LINES, ("unreadable",)),
    ("pavail_low = -40\npavail_high = -3 4\n" + TONE_LINES, ("unreadable",)),
    ("pavail_low -40\npavail_high = -34\n" + TONE_LINES, ("expected 'pavail_low = number'",)),
    ("pavail_high = -34\npavail_low = -40\n" + TONE_LINES, ("expected 'pavail_low = number'",)),
    ("pavail_low = -40\npavail_dbm = -34\n" + TONE_LINES, ("expected 'pavail_high = number'",)),
    ("pavail_dbm = -25\npavail_dbm = -31\n" + TONE_LINES, ("expected 'pavail_low = number'",)),
    ("pavail_low = nan\npavail_high = -34\n" + TONE_LINES, ("not finite",)),
    ("pavail_low = -40\npavail_high = inf\n" + TONE_LINES, ("not finite",)),
    ("pavail_low = -40\npavail_high = -40\n" + TONE_LINES, ("must be above",)),
    ("pavail_low = -34\npavail_high = -40\n" + TONE_LINES, ("must be above",)),
    ("pavail_low = -40\npavail_high = -34\ntone_high = 5.1e+09\ntone_low = 5e+09\n",
     ("expected 'tone_low = number'",)),
    ("pavail_low = -40\npavail_high = -34\ntone_low = 5.05e+09\ntone_high = 5.15e+09\n", ("not on the 100 MHz grid",)),
    ("pavail_low = -40\npavail_high = -34\ntone_low = 5e+09\ntone_high = 5.2e+09\n", ("100 MHz above",)),
    ("pavail_low = -40\npavail_high = -34\ntone_low = 5.1e+09\ntone_high = 5e+09\n", ("100 MHz above",)),
    ("pavail_low = -40\npavail_high = -34\ntone_low = 0\ntone_high = 1e+08\n", ("not on the 100 MHz grid",)),
])
def test_level_garbled(tmp_path, measure, text, words):
    good_pair(tmp_path)
    write_level(tmp_path, None, text)
    assert_fails(measure("iip3", "--dir", tmp_path), "level.txt", *words)


def test_level_option_refused(tmp_path, measure):
    # The level comes from the run alone, so no option can contradict it.
    good_pair(tmp_path)
    with pytest.raises(SystemExit) as stop:
        measure("iip3", "--dir", tmp_path, "--pin-dbm", -25)
    assert stop.value.code != 0


# ------------------------------------------------------------------------------
# ngspice layout
# ------------------------------------------------------------------------------

IIP3_DECK = """iip3 layout check with a cubic source
.param level_low  = -20
.param level_high = -14
.param level      = {level_low}
.param amplitude  = {0.05 * pow(10, (level - level_low) / 20)}
.param tone_low   = 5e9
.csparam level = {level}
.csparam tone_low = {tone_low}
.csparam tone_high = {tone_low + 100e6}
Vlow  a 0 dc 0 sin(0 {amplitude} {tone_low})
Vhigh b a dc 0 sin(0 {amplitude} {tone_low + 100e6})
Bp outp 0 v = 0.5 * (v(b) - 2 * v(b) * v(b) * v(b))
Bn outn 0 v = -0.5 * (v(b) - 2 * v(b) * v(b) * v(b))
Rp outp 0 1k
Rn outn 0 1k
.control
set num_threads=1
tran 2p 30n 10n 0.5p
linearize
wrdata iip3_low.txt v(outp)-v(outn)
echo "pavail_low = $&level" > level.txt
alterparam level = {level_high}
reset
tran 2p 30n 10n 0.5p
linearize
wrdata iip3_high.txt v(outp)-v(outn)
echo "pavail_high = $&level" >> level.txt
echo "tone_low = $&tone_low" >> level.txt
echo "tone_high = $&tone_high" >> level.txt
.endc
.end
"""


def test_ngspice_layout(tmp_path, measure):
    run_ngspice(tmp_path, IIP3_DECK)
    assert (tmp_path / "level.txt").read_text().split() == ["pavail_low", "=", "-20", "pavail_high", "=", "-14",
                                                            "tone_low", "=", "5E+09", "tone_high", "=", "5.1E+09"]

    result = measure("iip3", "--dir", tmp_path)
    assert result.code == 0, result.err
    cubic = 2.0
    for name, pin, amplitude in [("iip3_dbm", -20, 0.05), ("iip3_high_dbm", -14, 0.05 * 10 ** 0.3)]:
        fundamental = amplitude - 2.25 * cubic * amplitude ** 3
        im3 = 0.75 * cubic * amplitude ** 3
        assert result.figures[name] == pytest.approx(pin + 10 * math.log10(fundamental / im3), abs=0.01)
    assert result.figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


# ------------------------------------------------------------------------------
# Bench source and load on memoryless stages
# ------------------------------------------------------------------------------

CUBIC_A1 = 10.0
CUBIC_A3 = 667.0
RIN = 100.0


def tone_amplitude(pin_dbm, rin=RIN):
    """Amplitude of each tone across a matched input."""
    return math.sqrt(2 * rin * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_iip3_dbm(pin_dbm, a1, a3, rin=RIN):
    """Two-tone reading of vout = a1 vin - a3 vin^3 behind a matched source."""
    amplitude = tone_amplitude(pin_dbm, rin)
    fundamental = a1 * amplitude - 2.25 * a3 * amplitude ** 3
    im3 = 0.75 * abs(a3) * amplitude ** 3
    return pin_dbm + 10 * math.log10(abs(fundamental) / im3)


def intercept_dbm(a1, a3, rin=RIN):
    return 10 * math.log10(4 * a1 / (3 * abs(a3)) / (2 * rin) / 1e-3)


def cubic_a3(intercept, a1, rin=RIN):
    return 4 * a1 / (3 * 2 * rin * 1e-3 * 10 ** (intercept / 10))


def bench_on(stage, edit=None):
    """The bench with a stand-in stage for the top level's analog part."""
    deck, count = re.subn(r"(?m)^\.include \.\./build/top/nailna_rf\.spice$", f".include {stage.name}",
                          BENCH.read_text())
    assert count == 1
    return edit(deck) if edit else deck


def run_bench_on_stage(folder, measure, stage, params, edit=None):
    deck = bench_on(stage, edit)
    text = stage.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param {name}\s*=\s*)\S+$", rf"\g<1>{value:g}", text)
        assert count == 1
    (folder / stage.name).write_text(text)
    run_ngspice(folder, deck, "iip3.sp")

    result = measure("iip3", "--dir", folder)
    assert result.code == 0, result.err
    return result.figures


def run_bench_on_cubic(folder, measure, a3=CUBIC_A3, edit=None):
    return run_bench_on_stage(folder, measure, CUBIC_STAGE, {"cubic_a3": a3}, edit)


def bench_levels_dbm():
    return deck_levels_dbm(BENCH)


def test_cubic_closed_form():
    # At low drive the two-tone reading tends to the intercept 4 a1 / (3 a3)
    assert cubic_iip3_dbm(-60, CUBIC_A1, CUBIC_A3) == pytest.approx(intercept_dbm(CUBIC_A1, CUBIC_A3), abs=1e-3)
    assert intercept_dbm(CUBIC_A1, CUBIC_A3) == pytest.approx(-10.0, abs=0.01)
    assert cubic_a3(-10.0, CUBIC_A1) == pytest.approx(CUBIC_A3, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_bench_on_cubic_stage(tmp_path, measure, sign):
    # The stage's intercept sits 17 dB above the lower level, where the tones'
    # compression still tells the sign of a3 apart.
    low, high = bench_levels_dbm()
    a3 = sign * cubic_a3(low + 17, CUBIC_A1)
    result = run_bench_on_cubic(tmp_path, measure, a3=a3)

    assert result["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(low, CUBIC_A1, a3), abs=0.2)
    assert result["iip3_high_dbm"] == pytest.approx(cubic_iip3_dbm(high, CUBIC_A1, a3), abs=0.2)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.05)

    # The sign of a3 moves the reading through compression of the tones
    swapped = cubic_iip3_dbm(low, CUBIC_A1, -a3)
    assert abs(result["iip3_dbm"] - swapped) > 0.4


@pytest.mark.parametrize("factor", ["2", "32"])
def test_bench_level_slip_is_caught(tmp_path, measure, factor):
    # A tone amplitude off by 2 (factor 2 or 32 under the root in place of 8)
    def slip(deck):
        edited, count = re.subn(r"sqrt\(8 \* rsource", f"sqrt({factor} * rsource", deck)
        assert count == 1
        return edited

    result = run_bench_on_cubic(tmp_path, measure, edit=slip)
    low, _ = bench_levels_dbm()
    expected = cubic_iip3_dbm(low, CUBIC_A1, CUBIC_A3)
    assert abs(result["iip3_dbm"] - expected) > 3.0


def test_bench_joined_alterparam_is_caught(tmp_path, measure):
    # ngspice takes only the first assignment of the line, so the second run
    # stays at the lower level.
    def joined(deck):
        edited, count = re.subn(r"(?m)^alterparam pavail_dbm = \{pavail_high\}$",
                                "alterparam rsource = 100 pavail_dbm = {pavail_high}", deck)
        assert count == 1
        return edited

    (tmp_path / CUBIC_STAGE.name).write_text(CUBIC_STAGE.read_text())
    run_ngspice(tmp_path, bench_on(CUBIC_STAGE, joined), "iip3.sp")
    low, _ = bench_levels_dbm()
    assert_fails(measure("iip3", "--dir", tmp_path), "level.txt", f"pavail_high ({low:g} dBm) must be above")


# ------------------------------------------------------------------------------
# Fifth-order stage and the IM3 slope row
# ------------------------------------------------------------------------------
# For vout = a1 v - a3 v^3 - a5 v^5 and v = A (cos w1 t + cos w2 t), counting
# the terms of (cos w1 t + cos w2 t)^n gives
#   at w1:         a1 A - 9/4 a3 A^3 - 25/4 a5 A^5
#   at 2 w1 - w2:  3/4 a3 A^3 + 25/8 a5 A^5 = 3/4 a3 A^3 (1 + r A^2), r = 25/6 a5 / a3
# so between tone amplitudes A1 and A2 the products rise by
#   slope = 3 + 20 log10(|1 + r A2^2| / |1 + r A1^2|) / (P2 - P1)
# dB for each dB of available power, and the slope tends to 3 as A falls.

FIFTH_A1 = 10.0
FIFTH_A3 = 667.0


def fifth_order_tones(pin_dbm, a1, a3, a5):
    amplitude = tone_amplitude(pin_dbm)
    fundamental = a1 * amplitude - 2.25 * a3 * amplitude ** 3 - 6.25 * a5 * amplitude ** 5
    im3 = 0.75 * a3 * amplitude ** 3 + 3.125 * a5 * amplitude ** 5
    return abs(fundamental), abs(im3)


def fifth_order_iip3_dbm(pin_dbm, a1, a3, a5):
    fundamental, im3 = fifth_order_tones(pin_dbm, a1, a3, a5)
    return pin_dbm + 10 * math.log10(fundamental / im3)


def fifth_order_slope(low, high, a3, a5):
    ratio = 25 / 6 * a5 / a3
    rise = abs(1 + ratio * tone_amplitude(high) ** 2) / abs(1 + ratio * tone_amplitude(low) ** 2)
    return 3 + 20 * math.log10(rise) / (high - low)


def fifth_a5(slope, low, high, a3):
    """a5 that gives the slope between the two levels, from the closed form."""
    rise = 10 ** ((slope - 3) * (high - low) / 20)
    ratio = (rise - 1) / (tone_amplitude(high) ** 2 - rise * tone_amplitude(low) ** 2)
    return 6 / 25 * ratio * a3


def slope_row():
    config = tomllib.loads((ROOT / "signoff" / "nailna.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["figure"] == "iip3.im3_slope"]
    assert len(rows) == 1
    return rows[0]["min"], rows[0]["max"]


@pytest.mark.parametrize("a5", [0.0, 3e5, -3e5, 1.3e6])
def test_fifth_order_closed_form(a5):
    # The closed form against a sampled two-tone drive through the polynomial
    low, high = -40.0, -34.0
    time = np.arange(5000) * 2e-12
    levels = {}
    for pin in (low, high):
        amplitude = tone_amplitude(pin)
        drive = amplitude * (np.cos(2 * np.pi * 5.0e9 * time) + np.cos(2 * np.pi * 5.1e9 * time))
        output = FIFTH_A1 * drive - FIFTH_A3 * drive ** 3 - a5 * drive ** 5
        spectrum = 2 * np.abs(np.fft.rfft(output)) / len(time)
        fundamental, im3 = spectrum[50], spectrum[49]
        assert (fundamental, im3) == pytest.approx(fifth_order_tones(pin, FIFTH_A1, FIFTH_A3, a5), rel=1e-9)
        levels[pin] = 20 * math.log10(im3)
    slope = (levels[high] - levels[low]) / (high - low)
    assert slope == pytest.approx(fifth_order_slope(low, high, FIFTH_A3, a5), abs=1e-9)
    assert fifth_order_slope(low, high, FIFTH_A3, fifth_a5(3.15, low, high, FIFTH_A3)) == pytest.approx(3.15)


def run_bench_on_fifth_order(folder, measure, a5):
    return run_bench_on_stage(folder, measure, FIFTH_ORDER_STAGE,
                              {"fifth_a1": FIFTH_A1, "fifth_a3": FIFTH_A3, "fifth_a5": a5})


def test_bench_on_fifth_order_stage(tmp_path, measure):
    low, high = bench_levels_dbm()
    minimum, maximum = slope_row()
    a5 = fifth_a5(3.15, low, high, FIFTH_A3)
    expected = fifth_order_slope(low, high, FIFTH_A3, a5)
    assert minimum < expected < maximum

    result = run_bench_on_fifth_order(tmp_path, measure, a5)
    assert result["im3_slope"] == pytest.approx(expected, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(fifth_order_iip3_dbm(low, FIFTH_A1, FIFTH_A3, a5), abs=0.2)
    assert result["iip3_high_dbm"] == pytest.approx(fifth_order_iip3_dbm(high, FIFTH_A1, FIFTH_A3, a5), abs=0.2)


@pytest.mark.parametrize("slope", [3.5, 2.5])
def test_fifth_order_stage_fails_slope_row(tmp_path, measure, slope):
    # A fifth-order term of either sign that is large at the bench's levels
    low, high = bench_levels_dbm()
    minimum, maximum = slope_row()
    a5 = fifth_a5(slope, low, high, FIFTH_A3)
    expected = fifth_order_slope(low, high, FIFTH_A3, a5)

    result = run_bench_on_fifth_order(tmp_path, measure, a5)
    assert result["im3_slope"] == pytest.approx(expected, abs=0.05)
    assert not minimum <= result["im3_slope"] <= maximum


# ------------------------------------------------------------------------------
# Tone frequencies from one parameter
# ------------------------------------------------------------------------------

def test_bench_holds_the_sequencer_levels():
    # The analog part runs at the sequencer's levels after wake-up: EN_A high, FC low
    deck = BENCH.read_text()
    assert re.search(r"(?m)^VENA\s+en_a\s+0\s+\{vdd\}$", deck)
    assert re.search(r"(?m)^VFC\s+fc\s+0\s+0$", deck)
    assert re.search(r"(?m)^Xdut\s+vdd 0 inp inn outp outn en_a fc nailna_rf$", deck)
    assert not re.search(r"(?m)^X\S*\s.*\snailna$", deck)


def test_bench_tone_parameter(tmp_path, measure):
    # signoff puts a parameter given with --at after the deck, and the last one wins
    def moved(deck):
        return deck.replace("\n.end\n", "\n.param tone_low=6.0e9\n.end\n")

    low, high = bench_levels_dbm()
    a3 = cubic_a3(low + 17, CUBIC_A1)
    result = run_bench_on_cubic(tmp_path, measure, a3=a3, edit=moved)
    levels = (tmp_path / "level.txt").read_text().split()
    assert levels[6:] == ["tone_low", "=", "6E+09", "tone_high", "=", "6.1E+09"]
    assert result["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(low, CUBIC_A1, a3), abs=0.2)

    # The record holds no tones at 5.0 and 5.1 GHz
    (tmp_path / "level.txt").write_text(" ".join(levels[:6]).replace(" pavail_high", "\npavail_high") + "\n"
                                        + "tone_low = 5e9\ntone_high = 5.1e9\n")
    assert measure("iip3", "--dir", tmp_path).code != 0


def test_bench_settle_parameter(tmp_path, measure):
    # A longer settle moves the record, which still holds one period and 1 ns
    def longer(deck):
        return deck.replace("\n.end\n", "\n.param settle=25n\n.end\n")

    low, _ = bench_levels_dbm()
    result = run_bench_on_cubic(tmp_path, measure, edit=longer)
    time = np.loadtxt(tmp_path / "iip3_low.txt")[:, 0]
    assert time[0] == pytest.approx(24e-9, abs=10e-12)
    assert time[-1] == pytest.approx(35e-9, abs=1e-12)
    assert result["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(low, CUBIC_A1, CUBIC_A3), abs=0.2)
