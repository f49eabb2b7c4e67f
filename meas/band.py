# ==============================================================================
# band.py  gain ripple, channel fall and group delay
# ==============================================================================

import math

import numpy as np

from meas.common import MeasError, band_values, inside, load_table, make_parser, report
from meas.common import require_cover, require_rows, run, run_dir, split_vectors

FILE_NAME = "ac_band.txt"
BAND      = (3.5e9, 7.0e9)
MAX_STEP  = 10e6                     # Hz, the grid that a ripple or a peak is read on
STEP_GAP  = 1e-3                     # relative, allowed spread of the grid step
FIT_SIDE  = 2                        # points each side of a group-delay frequency

# HRP UWB channels 2 and 5, 499.2 MHz wide: edges and centre
CHANNELS = {
    "ch2": (3.7440e9, 4.2432e9, 3.9936e9),
    "ch5": (6.2400e9, 6.7392e9, 6.4896e9),
}


def read_band(path):
    table = load_table(path, 4)
    require_rows(path, table, 2 * FIT_SIDE + 1)
    freq, (gain, phase) = split_vectors(path, table, 2)
    require_cover(path, freq, *BAND)

    steps = np.diff(freq)
    if np.max(steps) > MAX_STEP * (1 + STEP_GAP) or np.ptp(steps) > STEP_GAP * np.median(steps):
        raise MeasError(f"{path}: the sweep must be uniform with steps of at most {MAX_STEP / 1e6:g} MHz, "
                        f"got {np.min(steps) / 1e6:.4g} to {np.max(steps) / 1e6:.4g} MHz")

    # A jump of half a turn between neighbours is a wrapped or undersampled phase.
    jumps = np.abs(np.diff(phase[:, 0]))
    if np.max(jumps) > math.pi / 2:
        at = freq[int(np.argmax(jumps))]
        raise MeasError(f"{path}: phase jumps by {np.max(jumps):.3g} rad near {at / 1e9:.4g} GHz, "
                        f"write the continuous phase (cph)")
    return freq, gain[:, 0], phase[:, 0]


def group_delay(path, freq, phase, centre):
    """Group delay at centre from a cubic through the nearest grid points."""
    index = int(np.searchsorted(freq, centre))
    start, stop = index - FIT_SIDE, index + FIT_SIDE
    if start < 0 or stop > len(freq):
        raise MeasError(f"{path}: {centre / 1e9:.5g} GHz needs {FIT_SIDE} sweep points on each side")

    offset = (freq[start:stop] - centre) / MAX_STEP
    slope = np.polyfit(offset, phase[start:stop], 3)[-2] / MAX_STEP
    return -slope / (2 * math.pi)


def measure(argv=None):
    parser = make_parser("Gain ripple, peak, channel fall and group delay from ac_band.txt "
                         "(differential gain in dB and continuous phase in rad)")
    args = parser.parse_args(argv)
    path = run_dir(args) / FILE_NAME
    freq, gain, phase = read_band(path)

    band = inside(freq, *BAND)
    figures = {
        "gain_ripple_db": float(np.max(gain[band]) - np.min(gain[band])),
        "gain_peak_ghz":  float(freq[band][np.argmax(gain[band])] / 1e9),
    }
    for name, (low, high, centre) in CHANNELS.items():
        values = band_values(freq, gain, low, high)
        figures[f"{name}_fall_db"] = float(np.max(values) - np.min(values))
        figures[f"{name}_delay_ps"] = float(group_delay(path, freq, phase, centre) * 1e12)
    report(figures)


def main(argv=None):
    return run("meas.band", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
