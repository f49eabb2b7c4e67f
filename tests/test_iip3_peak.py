# ==============================================================================
# test_iip3_peak.py  known answers for the iip3_peak bench and meas.iip3_peak
# ==============================================================================

import math
import re
import shutil
from dataclasses import dataclass

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_ngspice, write_wrdata, deck_levels_dbm

BENCH = ROOT / "benches" / "iip3_peak.sp"
CUBIC_STAGE = ROOT / "tests" / "cases" / "cubic_stage.sp"
NETWORKS = ROOT / "tests" / "cases" / "tank_network.sp"
DUT_LINE = "Xdut    vdd 0 inp inn outp outn en_a fc nailna_rf"

RIN = 100.0
CUBIC_A1 = 10.0
SWEEP = 3.5e9 + 10e6 * np.arange(351)
TARGET_DBM = -23.0              # small-signal intercept of the worse pair
INTERCEPT_MATCH = 0.05          # dB
SLOPE_MATCH = 0.05
GAIN_MATCH = 0.01               # dB, ac sweep against the transfer function

NETWORK_PARAMS = {"tank_gm": 10e-3, "tank_flat": 30.0,
                  "tank_1_freq": 4.6e9, "tank_1_peak": 100.0, "tank_1_q": 6.0,
                  "tank_2_freq": 6.2e9, "tank_2_peak": 90.0, "tank_2_q": 6.0}


# ------------------------------------------------------------------------------
# Transfer functions of the stand-in networks
# ------------------------------------------------------------------------------

def tank_impedance(freq, centre, peak, quality):
    """Parallel RLC of tests/cases/tank_network.sp."""
    ratio = np.asarray(freq) / centre
    return peak / (1 + 1j * quality * (ratio - 1 / ratio))


def network_transfer(name, params, freq):
    """Complex voltage gain of one network, output over input."""
    tanks = [tank_impedance(freq, params[f"tank_{index}_freq"], params[f"tank_{index}_peak"],
                            params[f"tank_{index}_q"]) for index in (1, 2)]
    impedance = {"one_tank_ahead": tanks[0], "two_tanks_ahead": tanks[0] + tanks[1],
                 "flat_tank_ahead": params["tank_flat"] + tanks[0],
                 "flat_tank_behind": params["tank_flat"] + tanks[1]}[name]
    return params["tank_gm"] * impedance


def tone_amplitude(pin_dbm):
    """Amplitude of each tone across the matched 100 ohm input."""
    return math.sqrt(2 * RIN * 1e-3 * 10 ** (pin_dbm / 10))


@dataclass
class Case:
    ahead: str
    params: dict
    maxima: list                # GHz, highest first
    tones: list                 # lower tone of each pair, GHz
    worse: int
    behind: str = None
    edit: str = ""

    def __post_init__(self):
        self.params = {**NETWORK_PARAMS, **self.params}

    def ahead_gain(self, freq):
        return np.abs(network_transfer(self.ahead, self.params, freq))

    def behind_gain(self, freq):
        if self.behind is None:
            return np.ones_like(np.asarray(freq, dtype=float))
        return np.abs(network_transfer(self.behind, self.params, freq))

    def gain_db(self, freq):
        """The bench's 2 (v(outp) - v(outn)) for 1 V of ac source."""
        return 20 * np.log10(CUBIC_A1 * self.ahead_gain(freq) * self.behind_gain(freq))

    def intercepts(self, pin_dbm, low, a3):
        """Lower and upper side of the two-tone reading at pin_dbm per tone.

        With x1, x2 the tone amplitudes at the cubic's input, a1 x - a3 x^3 gives
        a1 x1 - a3 (3/4 x1^3 + 3/2 x1 x2^2) at the lower tone and 3/4 a3 x1^2 x2
        at 2 f1 - f2, and the same with 1 and 2 swapped on the upper side. The
        network behind scales each line by its gain there.
        """
        high = low + 100e6
        x_low, x_high = (tone_amplitude(pin_dbm) * float(self.ahead_gain(freq)) for freq in (low, high))
        behind = {freq: float(self.behind_gain(freq)) for freq in (2 * low - high, low, high, 2 * high - low)}
        tone_low = abs(CUBIC_A1 * x_low - a3 * (0.75 * x_low ** 3 + 1.5 * x_low * x_high ** 2)) * behind[low]
        tone_high = abs(CUBIC_A1 * x_high - a3 * (0.75 * x_high ** 3 + 1.5 * x_high * x_low ** 2)) * behind[high]
        im3_low = 0.75 * abs(a3) * x_low ** 2 * x_high * behind[2 * low - high]
        im3_high = 0.75 * abs(a3) * x_low * x_high ** 2 * behind[2 * high - low]
        return (pin_dbm + 10 * math.log10(tone_low / im3_low),
                pin_dbm + 10 * math.log10(tone_high / im3_high))

    def intercept(self, pin_dbm, low, a3):
        return min(self.intercepts(pin_dbm, low, a3))

    def cubic_a3(self):
        """a3 that puts the worse pair's small-signal intercept at TARGET_DBM."""
        low = self.tones[self.worse - 1] * 1e9
        return 10 ** ((self.intercept(-100.0, low, 1.0) - TARGET_DBM) / 10)


def grid_maxima(gain, window=1.0, count=2):
    """Local maxima of the sweep within window dB of the highest, highest first."""
    last = len(gain) - 1
    found = [index for index in range(len(gain))
             if (index == 0 and gain[0] > gain[1]) or (index == last and gain[last] > gain[last - 1])
             or (0 < index < last and gain[index] > gain[index - 1] and gain[index] >= gain[index + 1])]
    found = [index for index in found if gain[index] >= gain.max() - window]
    return sorted(found, key=lambda index: -gain[index])[:count]


# ------------------------------------------------------------------------------
# The bench on the stand-ins
# ------------------------------------------------------------------------------

# The trapezoidal rule moves a tank's resonance by (w h)^2 / 12, 0.25% at
# 7 GHz in 4 ps steps, and on the flanks of the stand-in tanks that moves an
# intercept by up to 0.25 dB. The known answers are therefore run in 1 ps steps,
# where the shift is 16 times smaller.
FINE_STEP = ".param record_step=1p\n"


def bench_on(case):
    deck, count = re.subn(r"(?m)^\.include \.\./build/top/nailna_rf\.spice$",
                          f".include {CUBIC_STAGE.name}\n.include {NETWORKS.name}", BENCH.read_text())
    assert count == 1

    chain = [f"Xahead   inp inn cinp cinn {case.ahead}"]
    outputs = "outp outn"
    if case.behind:
        chain.append(f"Xbehind  coutp coutn outp outn {case.behind}")
        outputs = "coutp coutn"
    chain.append(f"Xdut     vdd 0 cinp cinn {outputs} en_a fc nailna_rf")
    assert deck.count(DUT_LINE) == 1
    deck = deck.replace(DUT_LINE, "\n".join(chain))
    return deck.replace("\n.end\n", f"\n{FINE_STEP}{case.edit}.end\n")


def set_params(text, params):
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param {name}\s*=\s*)\S+$", rf"\g<1>{value:.12g}", text)
        assert count == 1, name
    return text


def run_bench(folder, case, a3=None):
    a3 = case.cubic_a3() if a3 is None else a3
    (folder / CUBIC_STAGE.name).write_text(set_params(CUBIC_STAGE.read_text(), {"cubic_a1": CUBIC_A1,
                                                                                "cubic_a3": a3}))
    (folder / NETWORKS.name).write_text(set_params(NETWORKS.read_text(), case.params))
    return run_ngspice(folder, bench_on(case), "iip3_peak.sp")


def bench_levels_dbm():
    return deck_levels_dbm(BENCH)


TWO_HUMPS = {"tank_1_peak": 100.0, "tank_2_peak": 90.0}
SWAPPED_HUMPS = {"tank_1_peak": 90.0, "tank_2_peak": 100.0}
WORSE_LOWER = {"tank_1_q": 8.0, "tank_2_freq": 6.3e9, "tank_2_peak": 110.0, "tank_2_q": 8.0}

CASES = {
    # tanks ahead of the cubic, so the higher hump is the worse one
    "higher_hump_lower": Case("two_tanks_ahead", TWO_HUMPS, [4.54, 6.29], [4.5, 6.2], 1),
    "higher_hump_upper": Case("two_tanks_ahead", SWAPPED_HUMPS, [6.28, 4.54], [6.2, 4.5], 1),
    # The upper hump is the higher one but comes from the tank behind the
    # cubic, so the lower hump drives the cubic harder and is the worse pair.
    "worse_hump_lower": Case("flat_tank_ahead", WORSE_LOWER, [6.27, 4.63], [6.2, 4.6], 2,
                             behind="flat_tank_behind"),
    "second_hump_down": Case("two_tanks_ahead", {"tank_2_peak": 75.0}, [4.55], [4.5], 1),
    "peak_off_grid": Case("one_tank_ahead", {"tank_1_freq": 5.83e9}, [5.83], [5.8], 1),
    "peak_on_grid": Case("one_tank_ahead", {"tank_1_freq": 5.8e9}, [5.8], [5.8], 1),
    "upper_edge": Case("one_tank_ahead", {"tank_1_freq": 7.6e9, "tank_1_q": 4.0}, [7.0], [6.9], 1),
    "lower_edge": Case("one_tank_ahead", {"tank_1_freq": 3.0e9, "tank_1_q": 4.0}, [3.5], [3.5], 1),
    # Two maxima in one 100 MHz cell share a pair. The Q of 60 needs 40 ns to settle.
    "one_cell": Case("two_tanks_ahead", {"tank_1_freq": 5.81e9, "tank_1_q": 60.0, "tank_2_freq": 5.88e9,
                                         "tank_2_peak": 95.0, "tank_2_q": 60.0},
                     [5.81, 5.88], [5.8], 1, edit=".param settle=40n\n"),
}


@pytest.mark.parametrize("name", CASES)
def test_case_premise(name):
    # The maxima and their pairs as the transfer function puts them on the sweep
    case = CASES[name]
    gain = case.gain_db(SWEEP)
    found = grid_maxima(gain)
    assert [round(SWEEP[index] / 1e9, 3) for index in found] == case.maxima

    # No neighbour so close to a maximum that the sweep could tell them apart wrongly
    for index in found:
        neighbours = [gain[other] for other in (index - 1, index + 1) if 0 <= other < len(gain)]
        assert gain[index] - max(neighbours) > 1e-4

    a3 = case.cubic_a3()
    readings = [case.intercept(-40, tone * 1e9, a3) for tone in case.tones]
    assert min(readings) == readings[case.worse - 1]
    if len(readings) == 2:
        assert abs(readings[0] - readings[1]) > 4 * INTERCEPT_MATCH


def test_second_hump_outside_window():
    gain = CASES["second_hump_down"].gain_db(SWEEP)
    first, second = grid_maxima(gain, window=10.0)
    assert SWEEP[second] == pytest.approx(6.3e9, abs=50e6)
    assert 1.5 < gain[first] - gain[second] < 3.0


@pytest.mark.parametrize("name", CASES)
def test_bench_on_stand_in(tmp_path, measure, name):
    case = CASES[name]
    low, high = bench_levels_dbm()
    a3 = case.cubic_a3()
    run_bench(tmp_path, case, a3)
    result = measure("iip3_peak", "--dir", tmp_path)
    assert result.code == 0, result.err
    figures = result.figures

    # maxima and tones picked in the deck
    assert figures["iip3_peak_maxima"] == len(case.maxima)
    for index, maximum in enumerate(case.maxima, 1):
        assert figures[f"iip3_peak_max_{index}_ghz"] == pytest.approx(maximum, abs=1e-6)
        assert figures[f"iip3_peak_max_{index}_db"] == pytest.approx(float(case.gain_db(maximum * 1e9)),
                                                                     abs=GAIN_MATCH)
    for index, tone in enumerate(case.tones, 1):
        assert figures[f"iip3_peak_pair_{index}_tone_ghz"] == pytest.approx(tone, abs=1e-6)
        assert figures[f"iip3_peak_pair_{index}_dbm"] == pytest.approx(case.intercept(low, tone * 1e9, a3),
                                                                       abs=INTERCEPT_MATCH)
    assert f"iip3_peak_pair_{len(case.tones) + 1}_dbm" not in figures

    # worse pair at both levels
    worse = case.tones[case.worse - 1]
    assert figures["iip3_peak_tone_low_ghz"] == pytest.approx(worse, abs=1e-6)
    assert figures["iip3_peak_tone_high_ghz"] == pytest.approx(worse + 0.1, abs=1e-6)
    assert figures["iip3_peak_dbm"] == pytest.approx(case.intercept(low, worse * 1e9, a3), abs=INTERCEPT_MATCH)
    assert figures["iip3_peak_high_dbm"] == pytest.approx(case.intercept(high, worse * 1e9, a3),
                                                          abs=INTERCEPT_MATCH)
    assert figures["iip3_peak_slope"] == pytest.approx(3.0, abs=SLOPE_MATCH)


def test_level_file_from_one_parameter(tmp_path, measure):
    # A level moved in the deck moves the level written and the reading with it
    case = CASES["peak_off_grid"]
    a3 = case.cubic_a3()
    moved = Case(case.ahead, case.params, case.maxima, case.tones, case.worse,
                 edit=".param pavail_low=-46\n.param pavail_high=-40\n")
    run_bench(tmp_path, moved, a3)
    lines = (tmp_path / "level.txt").read_text().split("\n")
    assert "pavail_low_1 = -46" in lines and "pavail_slope = -40" in lines
    result = measure("iip3_peak", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["iip3_peak_dbm"] == pytest.approx(case.intercept(-46, 5.8e9, a3), abs=INTERCEPT_MATCH)
    assert result.figures["iip3_peak_high_dbm"] == pytest.approx(case.intercept(-40, 5.8e9, a3),
                                                                 abs=INTERCEPT_MATCH)
    assert abs(case.intercept(-46, 5.8e9, a3) - case.intercept(-40, 5.8e9, a3)) > 2 * INTERCEPT_MATCH


def test_flat_gain_has_no_maximum(tmp_path, measure):
    # The cubic stage alone has the same gain at every point of the sweep
    deck, count = re.subn(r"(?m)^\.include \.\./build/top/nailna_rf\.spice$", f".include {CUBIC_STAGE.name}",
                          BENCH.read_text())
    assert count == 1
    shutil.copy(CUBIC_STAGE, tmp_path / CUBIC_STAGE.name)
    run_ngspice(tmp_path, deck, "iip3_peak.sp")
    assert (tmp_path / "level.txt").read_text().split("\n")[:2] == ["maxima = 0", "pairs = 0"]
    assert not (tmp_path / "iip3_peak_1.txt").exists()
    assert_fails(measure("iip3_peak", "--dir", tmp_path), "level.txt", "maxima = 0", "no gain maximum")


# ------------------------------------------------------------------------------
# Bad input to the script
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_pair_run(tmp_path_factory):
    """One bench run on two humps, worse pair second, for the tests to spoil."""
    folder = tmp_path_factory.mktemp("two_pair_run")
    run_bench(folder, CASES["worse_hump_lower"])
    return folder


@pytest.fixture
def spoiled(tmp_path, two_pair_run):
    for path in two_pair_run.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def edit_level(folder, name, text):
    """Replace the line for name in level.txt, or drop it when text is None."""
    path = folder / "level.txt"
    lines = path.read_text().splitlines()
    matches = [index for index, line in enumerate(lines) if line.split(" = ")[0] == name]
    assert len(matches) == 1, name
    if text is None:
        del lines[matches[0]]
    else:
        lines[matches[0]] = text
    path.write_text("\n".join(lines) + "\n")


def test_spoiled_run_reads_as_is(spoiled, measure):
    result = measure("iip3_peak", "--dir", spoiled)
    assert result.code == 0, result.err
    assert result.figures["iip3_peak_tone_low_ghz"] == pytest.approx(4.6)


def test_sweep_missing(spoiled, measure):
    (spoiled / "iip3_peak_ac.txt").unlink()
    assert_fails(measure("iip3_peak", "--dir", spoiled), "iip3_peak_ac.txt", "missing")


@pytest.mark.parametrize("name, level", [("iip3_peak_1.txt", "pavail_low_1 = -40"),
                                         ("iip3_peak_2.txt", "pavail_low_2 = -40"),
                                         ("iip3_peak_slope.txt", "pavail_slope = -34")])
def test_tone_record_missing(spoiled, measure, name, level):
    (spoiled / name).unlink()
    assert_fails(measure("iip3_peak", "--dir", spoiled), name, "missing", "wrote no record", level)


def test_level_missing(spoiled, measure):
    (spoiled / "level.txt").unlink()
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "missing")


@pytest.mark.parametrize("name, text, words", [
    ("maxima", "maxima = two", ("unreadable",)),
    ("maxima", "maxima = 3", ("maxima = 3", "whole number from 0 to 2")),
    ("maxima", "maxima = 1.5", ("whole number",)),
    ("maxima", "maxima = 1", ("expected 'pairs = number'", "max_2")),
    ("max_2", None, ("expected 'max_2 = number'",)),
    ("pairs", "pairs = 0", ("pairs = 0", "from 1 to 2")),
    ("pairs", "pairs = nan", ("not finite",)),
    ("tone_low_2", "tone_low_2 = 4.65e9", ("tone_low_2 = 4.65e+09 Hz is not on the 100 MHz grid",)),
    ("tone_high_1", "tone_high_1 = 6.4e9", ("tone_high_1 must be 100 MHz above tone_low_1",)),
    ("tone_high_slope", None, ("ends after", "'tone_high_slope = number'")),
    ("pavail_low_2", "pavail_low_2 -40", ("expected 'pavail_low_2 = number'",)),
    ("worse", "worse = 3", ("worse = 3", "from 1 to 2")),
    ("worse", "pavail_slope = -34", ("expected 'worse = number'",)),
])
def test_level_garbled(spoiled, measure, name, text, words):
    edit_level(spoiled, name, text)
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", *words)


def test_level_extra_line(spoiled, measure):
    with open(spoiled / "level.txt", "a") as handle:
        handle.write("pavail_slope = -28\n")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "line 15", "follows the last expected line")


def test_level_empty(spoiled, measure):
    (spoiled / "level.txt").write_text("")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "ends after 0 lines", "'maxima = number'")


def test_no_maximum_in_deck(spoiled, measure):
    (spoiled / "level.txt").write_text("maxima = 0\npairs = 0\n")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "no gain maximum")


def sweep(folder):
    table = np.loadtxt(folder / "iip3_peak_ac.txt")
    return table[:, 0], table[:, 1]


def test_no_maximum_in_sweep(spoiled, measure):
    # A flat sweep has no maximum, whatever the deck wrote
    freq, gain = sweep(spoiled)
    write_wrdata(spoiled / "iip3_peak_ac.txt", freq, np.full_like(gain, 20.0))
    assert_fails(measure("iip3_peak", "--dir", spoiled), "iip3_peak_ac.txt", "no gain maximum")


def test_sweep_maximum_elsewhere(spoiled, measure):
    freq, gain = sweep(spoiled)
    gain[100] = gain.max() + 3
    write_wrdata(spoiled / "iip3_peak_ac.txt", freq, gain)
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "6.27, 4.63 GHz differ", "4.5 GHz")


@pytest.mark.parametrize("rows, words", [(slice(0, 350), "350 points"), (slice(None, None, 10), "36 points"),
                                         (slice(1, None), "from 3.51")])
def test_sweep_wrong_grid(spoiled, measure, rows, words):
    freq, gain = sweep(spoiled)
    write_wrdata(spoiled / "iip3_peak_ac.txt", freq[rows], gain[rows])
    assert_fails(measure("iip3_peak", "--dir", spoiled), "iip3_peak_ac.txt", words, "expected 351 points")


def test_sweep_garbled(spoiled, measure):
    path = spoiled / "iip3_peak_ac.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "iip3_peak_ac.txt", "line 41", "unreadable")


def test_tones_not_at_maxima(spoiled, measure):
    edit_level(spoiled, "tone_low_2", "tone_low_2 = 4.5e9")
    edit_level(spoiled, "tone_high_2", "tone_high_2 = 4.6e9")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "ran tones from 6.2, 4.5 GHz",
                 "need tones from 6.2, 4.6 GHz")


def test_worse_pair_misnamed(spoiled, measure):
    edit_level(spoiled, "worse", "worse = 1")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "worse = 1, but pair 1 reads")


def test_slope_run_on_other_pair(spoiled, measure):
    edit_level(spoiled, "tone_low_slope", "tone_low_slope = 6.2e9")
    edit_level(spoiled, "tone_high_slope", "tone_high_slope = 6.3e9")
    assert_fails(measure("iip3_peak", "--dir", spoiled), "level.txt", "tone_low_slope = 6.2 GHz", "4.6 GHz")


@pytest.mark.parametrize("name, text, words", [
    ("pavail_low_2", "pavail_low_2 = -37", ("pavail_low_2 = -37 dBm differs",)),
    ("pavail_slope", "pavail_slope = -40", ("pavail_slope (-40 dBm) must be above",)),
    ("pavail_slope", "pavail_slope = -39", ("moved", "level step of 1 dB")),
])
def test_levels_inconsistent(spoiled, measure, name, text, words):
    edit_level(spoiled, name, text)
    assert_fails(measure("iip3_peak", "--dir", spoiled), *words)
