# ==============================================================================
# iip3_peak.py  two-tone input intercept at the in-band gain maxima
# ==============================================================================

import numpy as np

from meas.common import FREQ_MATCH, LEVEL_FILE, MeasError, level_value, load_table, make_parser, report
from meas.common import require_rows, run, run_dir, split_vectors
from meas.iip3 import GRID, check_step, check_tones, farthest_from_three, im3_slopes, record_levels, sides

SWEEP_FILE   = "iip3_peak_ac.txt"
SLOPE_FILE   = "iip3_peak_slope.txt"
BAND_LOW     = 3.5e9
BAND_HIGH    = 7.0e9
SWEEP_STEP   = 10e6
MAX_WINDOW   = 1.0            # dB below the highest maximum
MAX_COUNT    = 2
WORSE_MATCH  = 0.05           # dB, between the deck's choice and the lowest reading


def pair_file(index):
    return f"iip3_peak_{index}.txt"


# ------------------------------------------------------------------------------
# Setup written by the deck
# ------------------------------------------------------------------------------

class LevelReader:
    """Lines of level.txt in the order the deck writes them."""

    def __init__(self, folder):
        self.path = folder / LEVEL_FILE
        if not self.path.is_file():
            raise MeasError(f"{self.path}: file missing, the deck must write its levels and tones")
        text = self.path.read_text(encoding="utf-8", errors="replace")
        self.lines = [line.strip() for line in text.splitlines() if line.strip()]
        self.position = 0

    def take(self, name):
        if self.position >= len(self.lines):
            raise MeasError(f"{self.path}: ends after {len(self.lines)} lines, expected '{name} = number' next")
        value = level_value(self.path, name, self.lines[self.position])
        self.position += 1
        return value

    def take_count(self, name, lowest, highest):
        value = self.take(name)
        if value != round(value) or not lowest <= value <= highest:
            raise MeasError(f"{self.path}: {name} = {value:g}, expected a whole number from {lowest} to {highest}")
        return int(value)

    def finish(self):
        if self.position != len(self.lines):
            raise MeasError(f"{self.path}: line {self.position + 1} '{self.lines[self.position][:60]}' follows "
                            f"the last expected line")


def read_setup(folder):
    reader = LevelReader(folder)
    setup = {}
    count = reader.take_count("maxima", 0, MAX_COUNT)
    if count == 0:
        raise MeasError(f"{reader.path}: maxima = 0, the deck found no gain maximum in "
                        f"{BAND_LOW / 1e9:g} to {BAND_HIGH / 1e9:g} GHz")
    setup["maxima"] = [reader.take(f"max_{index}") for index in range(1, count + 1)]
    pair_count = reader.take_count("pairs", 1, count)

    setup["pairs"] = []
    for index in range(1, pair_count + 1):
        level = reader.take(f"pavail_low_{index}")
        names = (f"tone_low_{index}", f"tone_high_{index}")
        tones = tuple(reader.take(name) for name in names)
        check_tones(reader.path, names, tones)
        setup["pairs"].append((level, tones))

    setup["worse"] = reader.take_count("worse", 1, pair_count)
    level = reader.take("pavail_slope")
    names = ("tone_low_slope", "tone_high_slope")
    tones = tuple(reader.take(name) for name in names)
    check_tones(reader.path, names, tones)
    setup["slope"] = (level, tones)
    reader.finish()
    return setup


# ------------------------------------------------------------------------------
# Gain maxima
# ------------------------------------------------------------------------------

def read_sweep(folder):
    """Frequencies and differential gain in dB of the deck's 10 MHz sweep."""
    path = folder / SWEEP_FILE
    table = load_table(path, 2)
    require_rows(path, table, 3)
    freq, (gain,) = split_vectors(path, table, 2)
    gain = gain[:, 0]

    points = int(round((BAND_HIGH - BAND_LOW) / SWEEP_STEP)) + 1
    expected = BAND_LOW + SWEEP_STEP * np.arange(points)
    if len(freq) != points or np.any(np.abs(freq - expected) > FREQ_MATCH * expected):
        raise MeasError(f"{path}: sweep of {len(freq)} points from {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, "
                        f"expected {points} points {SWEEP_STEP / 1e6:g} MHz apart from {BAND_LOW / 1e9:g} "
                        f"to {BAND_HIGH / 1e9:g} GHz")
    return path, expected, gain


def gain_maxima(gain):
    """Indices of the highest local maxima within MAX_WINDOW of the highest,
    highest first. A band edge counts when it is above its one neighbour, and a
    flat top counts once, at its lowest frequency."""
    last = len(gain) - 1
    threshold = gain.max() - MAX_WINDOW
    peaks = []
    for index in range(len(gain)):
        if index == 0:
            peak = gain[0] > gain[1]
        elif index == last:
            peak = gain[last] > gain[last - 1]
        else:
            peak = gain[index] > gain[index - 1] and gain[index] >= gain[index + 1]
        if peak and gain[index] >= threshold:
            peaks.append(index)
    peaks.sort(key=lambda index: -gain[index])
    return peaks[:MAX_COUNT]


def straddling_tones(freq):
    """Tones on the grid at or below the maximum and one step above, kept in the band."""
    low = BAND_LOW + np.floor((freq - BAND_LOW) / GRID + FREQ_MATCH) * GRID
    low = min(low, BAND_HIGH - GRID)
    return float(low), float(low + GRID)


def same(first, second):
    return abs(first - second) <= FREQ_MATCH * abs(second)


def check_maxima(folder, setup):
    """The deck's maxima and tone pairs against the ones found here in its own sweep."""
    path, freq, gain = read_sweep(folder)
    found = gain_maxima(gain)
    if not found:
        raise MeasError(f"{path}: no gain maximum in {BAND_LOW / 1e9:g} to {BAND_HIGH / 1e9:g} GHz")
    maxima = [float(freq[index]) for index in found]
    deck = setup["maxima"]
    if len(deck) != len(maxima) or not all(same(a, b) for a, b in zip(deck, maxima)):
        raise MeasError(f"{folder / LEVEL_FILE}: the deck's maxima at "
                        f"{', '.join(f'{value / 1e9:g}' for value in deck)} GHz differ from the sweep's at "
                        f"{', '.join(f'{value / 1e9:g}' for value in maxima)} GHz")

    pairs = []
    for value in maxima:
        tones = straddling_tones(value)
        if not any(same(tones[0], other[0]) for other in pairs):
            pairs.append(tones)
    ran = [tones for _, tones in setup["pairs"]]
    if len(ran) != len(pairs) or not all(same(a[0], b[0]) for a, b in zip(ran, pairs)):
        raise MeasError(f"{folder / LEVEL_FILE}: the deck ran tones from "
                        f"{', '.join(f'{low / 1e9:g}' for low, _ in ran)} GHz, the maxima need tones from "
                        f"{', '.join(f'{low / 1e9:g}' for low, _ in pairs)} GHz")
    return [(value, float(gain[index])) for value, index in zip(maxima, found)]


# ------------------------------------------------------------------------------
# Intercepts
# ------------------------------------------------------------------------------

def measure(argv=None):
    parser = make_parser("Input IP3 at the in-band gain maxima, from the deck's 10 MHz gain sweep and "
                         "two-tone transients, with the levels and tones in level.txt")
    args = parser.parse_args(argv)
    folder = run_dir(args)
    setup = read_setup(folder)
    maxima = check_maxima(folder, setup)
    for index, (freq, gain) in enumerate(maxima, 1):
        print(f"gain maximum {index}: {gain:.3f} dB at {freq / 1e9:g} GHz")

    # every pair at the lower level
    pin_low = setup["pairs"][0][0]
    readings = []
    for index, (pin_dbm, tones) in enumerate(setup["pairs"], 1):
        if pin_dbm != pin_low:
            raise MeasError(f"{folder / LEVEL_FILE}: pavail_low_{index} = {pin_dbm:g} dBm differs from "
                            f"pavail_low_1 = {pin_low:g} dBm")
        spectrum = record_levels(folder / pair_file(index), f"pavail_low_{index}", pin_dbm, tones)
        lower, upper = sides(spectrum, pin_dbm, tones)
        print(f"pair {index} at {tones[0] / 1e9:g} and {tones[1] / 1e9:g} GHz, {pin_dbm:g} dBm per tone: "
              f"lower side {lower:.3f} dBm, upper side {upper:.3f} dBm")
        readings.append((min(lower, upper), spectrum, tones))

    # The deck chose the worse pair from its own estimate, so a near tie may
    # fall either way.
    worse = setup["worse"]
    intercept, lower_run, tones = readings[worse - 1]
    lowest = min(reading[0] for reading in readings)
    if intercept > lowest + WORSE_MATCH:
        raise MeasError(f"{folder / LEVEL_FILE}: worse = {worse}, but pair {worse} reads {intercept:.3f} dBm "
                        f"against {lowest:.3f} dBm for the other pair")

    # worse pair at the higher level
    pin_high, slope_tones = setup["slope"]
    if not same(slope_tones[0], tones[0]):
        raise MeasError(f"{folder / LEVEL_FILE}: tone_low_slope = {slope_tones[0] / 1e9:g} GHz, "
                        f"the worse pair's is {tones[0] / 1e9:g} GHz")
    if pin_high <= pin_low:
        raise MeasError(f"{folder / LEVEL_FILE}: pavail_slope ({pin_high:g} dBm) must be above "
                        f"pavail_low_{worse} ({pin_low:g} dBm)")
    path = folder / SLOPE_FILE
    higher_run = record_levels(path, "pavail_slope", pin_high, tones)
    step = pin_high - pin_low
    check_step(path, lower_run, higher_run, tones, step)
    lower, upper = sides(higher_run, pin_high, tones)
    slopes = im3_slopes(lower_run, higher_run, tones, step)
    print(f"pair {worse} at {pin_high:g} dBm per tone: lower side {lower:.3f} dBm, upper side {upper:.3f} dBm")
    print(f"im3 slope from {pin_low:g} to {pin_high:g} dBm: lower side {slopes[0]:.3f}, upper side {slopes[1]:.3f}")

    figures = {"iip3_peak_dbm": intercept, "iip3_peak_tone_low_ghz": tones[0] / 1e9,
               "iip3_peak_tone_high_ghz": tones[1] / 1e9, "iip3_peak_slope": farthest_from_three(slopes),
               "iip3_peak_high_dbm": min(lower, upper), "iip3_peak_maxima": len(maxima)}
    for index, (freq, gain) in enumerate(maxima, 1):
        figures[f"iip3_peak_max_{index}_ghz"] = freq / 1e9
        figures[f"iip3_peak_max_{index}_db"] = gain
    for index, (reading, _, pair_tones) in enumerate(readings, 1):
        figures[f"iip3_peak_pair_{index}_dbm"] = reading
        figures[f"iip3_peak_pair_{index}_tone_ghz"] = pair_tones[0] / 1e9
    report(figures)


def main(argv=None):
    return run("meas.iip3_peak", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
