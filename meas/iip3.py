# ==============================================================================
# iip3.py  two-tone input third-order intercept at two levels
# ==============================================================================

import numpy as np

from meas.common import LEVEL_FILE, MeasError, db20, load_table, make_parser, read_levels, report
from meas.common import require_rows, run, run_dir, split_vectors, uniform_step

# One record for each run of the deck, lower level first
RECORDS              = {"pavail_low": "iip3_low.txt", "pavail_high": "iip3_high.txt"}
TONE_LOW             = 5.0e9
TONE_HIGH            = 5.1e9
IM3_LOW              = 2 * TONE_LOW - TONE_HIGH     # 4.9 GHz
IM3_HIGH             = 2 * TONE_HIGH - TONE_LOW     # 5.2 GHz
PERIOD               = 10e-9                        # common period of both tones
PERIOD_MATCH         = 0.01
MIN_PERIODS          = 2
MIN_POINTS_PER_CYCLE = 4
TONE_MOVE_MATCH      = 0.5                          # of the level step


def tone_amplitudes(path, time, signal):
    """Output amplitudes at 4.9, 5.0, 5.1 and 5.2 GHz over the last whole periods."""
    step = uniform_step(path, time)
    periods = (time[-1] - time[0]) / PERIOD
    whole = round(periods)
    if periods < MIN_PERIODS - PERIOD_MATCH:
        raise MeasError(f"{path}: record is {periods * PERIOD * 1e9:.4g} ns, "
                        f"at least {MIN_PERIODS} periods of {PERIOD * 1e9:g} ns needed")
    if abs(periods - whole) > PERIOD_MATCH:
        raise MeasError(f"{path}: record is {periods:.4f} periods of {PERIOD * 1e9:g} ns, "
                        f"not a whole number")
    if 1 / step < MIN_POINTS_PER_CYCLE * IM3_HIGH:
        raise MeasError(f"{path}: step {step * 1e12:.4g} ps is too coarse for {IM3_HIGH / 1e9:g} GHz")

    # A record of n periods holds one sample more than n periods need. Only the
    # last samples that span the periods exactly are taken.
    count = int(round(whole * PERIOD / step))
    if count > len(signal):
        raise MeasError(f"{path}: {len(signal)} points, {count} needed for {whole} periods")
    samples = signal[-count:]
    offsets = step * np.arange(count)

    # Ramp the window over one period at each end, because the circuit's bias
    # still drifts slowly and a rectangular window leaks the drifting tones into
    # the product bins. This window has double zeros on the 100 MHz grid.
    period = int(round(PERIOD / step))
    window = np.append(np.convolve(np.ones(period), np.ones(count - period)), 0.0)

    amplitudes = {}
    for freq in (IM3_LOW, TONE_LOW, TONE_HIGH, IM3_HIGH):
        weighted = np.sum(window * samples * np.exp(-2j * np.pi * freq * offsets))
        amplitudes[freq] = 2 * abs(weighted) / np.sum(window)
    return amplitudes


def record_levels(path, name, pin_dbm):
    """Output levels in dBV at the tones and third-order products of one run."""
    if not path.is_file():
        raise MeasError(f"{path}: file missing, the run at {name} = {pin_dbm:g} dBm wrote no record")
    table = load_table(path, 2)
    require_rows(path, table, 16)
    time, (output,) = split_vectors(path, table, 2)
    amplitudes = tone_amplitudes(path, time, output[:, 0])

    for freq, amplitude in amplitudes.items():
        if amplitude <= 0:
            raise MeasError(f"{path}: no output at {freq / 1e9:g} GHz")
    return {freq: float(db20(amplitude)) for freq, amplitude in amplitudes.items()}


def measure(argv=None):
    parser = make_parser("Input IP3 and IM3 slope from two-tone transients at two levels, "
                         "with the levels in level.txt")
    args = parser.parse_args(argv)
    folder = run_dir(args)
    levels = read_levels(folder, list(RECORDS))
    low, high = levels["pavail_low"], levels["pavail_high"]
    if high <= low:
        raise MeasError(f"{folder / LEVEL_FILE}: pavail_high ({high:g} dBm) must be above "
                        f"pavail_low ({low:g} dBm)")
    spectra = {name: record_levels(folder / file, name, levels[name]) for name, file in RECORDS.items()}

    # An alterparam that did not take leaves the second run at the first level.
    step = high - low
    for tone in (TONE_LOW, TONE_HIGH):
        moved = spectra["pavail_high"][tone] - spectra["pavail_low"][tone]
        if abs(moved - step) > TONE_MOVE_MATCH * step:
            raise MeasError(f"{folder / RECORDS['pavail_high']}: the {tone / 1e9:g} GHz tone moved "
                            f"{moved:.2f} dB from the lower run, against a level step of {step:g} dB")

    # Lower side against 5.0 GHz, upper side against 5.1 GHz
    intercepts = {}
    for name, pin_dbm in levels.items():
        level = spectra[name]
        lower = pin_dbm + (level[TONE_LOW] - level[IM3_LOW]) / 2
        upper = pin_dbm + (level[TONE_HIGH] - level[IM3_HIGH]) / 2
        print(f"iip3 at {pin_dbm:g} dBm per tone: lower side {lower:.3f} dBm, upper side {upper:.3f} dBm")
        intercepts[name] = min(lower, upper)

    # Slope of each product, the side farther from 3 reported
    slopes = [(spectra["pavail_high"][freq] - spectra["pavail_low"][freq]) / step
              for freq in (IM3_LOW, IM3_HIGH)]
    print(f"im3 slope from {low:g} to {high:g} dBm: lower side {slopes[0]:.3f}, upper side {slopes[1]:.3f}")
    slope = max(slopes, key=lambda value: abs(value - 3))

    report({"iip3_dbm": intercepts["pavail_low"], "iip3_high_dbm": intercepts["pavail_high"],
            "im3_slope": slope})


def main(argv=None):
    return run("meas.iip3", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
