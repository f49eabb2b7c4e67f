# ==============================================================================
# iip3.py  two-tone input third-order intercept at two levels
# ==============================================================================

import numpy as np

from meas.common import LEVEL_FILE, MeasError, db20, load_table, make_parser, read_levels, report
from meas.common import require_rows, run, run_dir, split_vectors, uniform_step

# One record for each run of the deck, lower level first, and the tone
# frequencies after the levels in level.txt
RECORDS              = {"pavail_low": "iip3_low.txt", "pavail_high": "iip3_high.txt"}
TONES                = ("tone_low", "tone_high")
GRID                 = 100e6                        # tone spacing, and the grid they sit on
PERIOD               = 1 / GRID                     # common period of both tones
GRID_MATCH           = 1e-6                         # relative
PERIOD_MATCH         = 0.01
CHECK_SHIFT          = 1e-9                         # window shift of the drift check
MAX_CHANGE           = 0.01                         # of a product, between the shifted windows
MIN_POINTS_PER_CYCLE = 4
TONE_MOVE_MATCH      = 0.5                          # of the level step


def read_setup(folder):
    """Levels in dBm and the tone frequencies that the deck wrote to level.txt."""
    values = read_levels(folder, [*RECORDS, *TONES])
    tones = tuple(values[name] for name in TONES)
    check_tones(folder / LEVEL_FILE, TONES, tones)
    return {name: values[name] for name in RECORDS}, tones


def check_tones(path, names, tones):
    """Both tones on the grid, the upper one grid step above the lower."""
    for name, value in zip(names, tones):
        steps = value / GRID
        if not value > 0 or abs(steps - round(steps)) > GRID_MATCH * steps:
            raise MeasError(f"{path}: {name} = {value:g} Hz is not on the {GRID / 1e6:g} MHz grid")
    (low_name, high_name), (low, high) = names, tones
    if abs(high - low - GRID) > GRID_MATCH * high:
        raise MeasError(f"{path}: {high_name} must be {GRID / 1e6:g} MHz above {low_name}, "
                        f"got {low / 1e9:g} and {high / 1e9:g} GHz")


def products(tones):
    low, high = tones
    return 2 * low - high, 2 * high - low


def window_spectrum(time, signal, freqs):
    """Complex amplitudes at the given frequencies over the whole samples given."""
    return {freq: 2 * np.sum(signal * np.exp(-2j * np.pi * freq * time)) / len(signal) for freq in freqs}


def tone_amplitudes(path, time, signal, tones):
    """Output amplitudes at the tones and third-order products over the last
    whole period, with a rectangular window."""
    step = uniform_step(path, time)
    span = time[-1] - time[0]
    im3_low, im3_high = products(tones)
    if span < (1 - PERIOD_MATCH) * PERIOD:
        raise MeasError(f"{path}: record is {span * 1e9:.4g} ns, one period of {PERIOD * 1e9:g} ns needed")
    if 1 / step < MIN_POINTS_PER_CYCLE * im3_high:
        raise MeasError(f"{path}: step {step * 1e12:.4g} ps is too coarse for {im3_high / 1e9:g} GHz")

    # A record of whole periods holds one sample more than they need, so the
    # last samples that span one period exactly are taken.
    count = int(round(PERIOD / step))
    if abs(count * step - PERIOD) > PERIOD_MATCH * PERIOD:
        raise MeasError(f"{path}: step {step * 1e12:.4g} ps does not divide the {PERIOD * 1e9:g} ns period")
    if count > len(signal):
        raise MeasError(f"{path}: {len(signal)} points, {count} needed for one period")
    freqs = (im3_low, *tones, im3_high)
    last = window_spectrum(time[-count:], signal[-count:], freqs)

    # A tone that still drifts leaks into the product bins of a rectangular
    # window, and the leak turns by 0.63 rad against a steady product when the
    # window moves by 1 ns. The products are therefore read once more 1 ns
    # earlier, and a change of 1% stands for about 1.7% of leak (0.07 dB of IIP3).
    shift = int(round(CHECK_SHIFT / step))
    if count + shift > len(signal):
        raise MeasError(f"{path}: record is {span * 1e9:.4g} ns, at least {(PERIOD + CHECK_SHIFT) * 1e9:g} ns "
                        f"needed to check the tones for drift")
    earlier = window_spectrum(time[-count - shift:-shift], signal[-count - shift:-shift], (im3_low, im3_high))
    change = max(abs(last[freq] - earlier[freq]) / max(abs(last[freq]), 1e-300) for freq in (im3_low, im3_high))
    if change > MAX_CHANGE:
        raise MeasError(f"{path}: the third-order products change by {change:.1%} when the window starts "
                        f"{CHECK_SHIFT * 1e9:g} ns earlier (at most {MAX_CHANGE:.0%}), so the run has not settled")
    print(f"{path.name}: products {change:.2%} apart in windows {CHECK_SHIFT * 1e9:g} ns apart")
    return {freq: float(abs(value)) for freq, value in last.items()}


def record_levels(path, name, pin_dbm, tones):
    """Output levels in dBV at the tones and third-order products of one run."""
    if not path.is_file():
        raise MeasError(f"{path}: file missing, the run at {name} = {pin_dbm:g} dBm wrote no record")
    table = load_table(path, 2)
    require_rows(path, table, 16)
    time, (output,) = split_vectors(path, table, 2)
    amplitudes = tone_amplitudes(path, time, output[:, 0], tones)

    for freq, amplitude in amplitudes.items():
        if amplitude <= 0:
            raise MeasError(f"{path}: no output at {freq / 1e9:g} GHz")
    return {freq: float(db20(amplitude)) for freq, amplitude in amplitudes.items()}


def check_step(path, lower_run, higher_run, tones, step):
    """Both tones of the higher run up by the level step, within TONE_MOVE_MATCH of it."""
    # An alterparam that did not take leaves the second run at the first level.
    for tone in tones:
        moved = higher_run[tone] - lower_run[tone]
        if abs(moved - step) > TONE_MOVE_MATCH * step:
            raise MeasError(f"{path}: the {tone / 1e9:g} GHz tone moved {moved:.2f} dB from the lower run, "
                            f"against a level step of {step:g} dB")


def sides(level, pin_dbm, tones):
    """Intercepts of the lower side against the lower tone and of the upper side against the upper tone."""
    tone_low, tone_high = tones
    im3_low, im3_high = products(tones)
    lower = pin_dbm + (level[tone_low] - level[im3_low]) / 2
    upper = pin_dbm + (level[tone_high] - level[im3_high]) / 2
    return lower, upper


def im3_slopes(lower_run, higher_run, tones, step):
    return [(higher_run[freq] - lower_run[freq]) / step for freq in products(tones)]


def farthest_from_three(slopes):
    return max(slopes, key=lambda value: abs(value - 3))


def measure(argv=None):
    parser = make_parser("Input IP3 and IM3 slope from two-tone transients at two levels, "
                         "with the levels and tone frequencies in level.txt")
    args = parser.parse_args(argv)
    folder = run_dir(args)
    levels, tones = read_setup(folder)
    tone_low, tone_high = tones
    low, high = levels["pavail_low"], levels["pavail_high"]
    if high <= low:
        raise MeasError(f"{folder / LEVEL_FILE}: pavail_high ({high:g} dBm) must be above "
                        f"pavail_low ({low:g} dBm)")
    spectra = {name: record_levels(folder / file, name, levels[name], tones) for name, file in RECORDS.items()}

    step = high - low
    check_step(folder / RECORDS["pavail_high"], spectra["pavail_low"], spectra["pavail_high"], tones, step)

    intercepts = {}
    for name, pin_dbm in levels.items():
        lower, upper = sides(spectra[name], pin_dbm, tones)
        print(f"iip3 at {pin_dbm:g} dBm per tone: lower side {lower:.3f} dBm, upper side {upper:.3f} dBm")
        intercepts[name] = min(lower, upper)

    slopes = im3_slopes(spectra["pavail_low"], spectra["pavail_high"], tones, step)
    print(f"tones at {tone_low / 1e9:g} and {tone_high / 1e9:g} GHz")
    print(f"im3 slope from {low:g} to {high:g} dBm: lower side {slopes[0]:.3f}, upper side {slopes[1]:.3f}")
    slope = farthest_from_three(slopes)

    report({"iip3_dbm": intercepts["pavail_low"], "iip3_high_dbm": intercepts["pavail_high"],
            "im3_slope": slope})


def main(argv=None):
    return run("meas.iip3", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
