# ==============================================================================
# iip3.py  two-tone input third-order intercept
# ==============================================================================

import numpy as np

from meas.common import MeasError, db20, load_table, make_parser, read_level, report, require_rows
from meas.common import run, run_dir, split_vectors, uniform_step

FILE_NAME            = "iip3.txt"
LEVEL_NAME           = "pavail_dbm"                 # available power of each tone
TONE_LOW             = 5.0e9
TONE_HIGH            = 5.1e9
IM3_LOW              = 2 * TONE_LOW - TONE_HIGH     # 4.9 GHz
IM3_HIGH             = 2 * TONE_HIGH - TONE_LOW     # 5.2 GHz
PERIOD               = 10e-9                        # common period of both tones
PERIOD_MATCH         = 0.01
MIN_POINTS_PER_CYCLE = 4


def tone_amplitudes(path, time, signal):
    """Output amplitudes at 4.9, 5.0, 5.1 and 5.2 GHz from one coherent FFT."""
    step = uniform_step(path, time)
    periods = (time[-1] - time[0]) / PERIOD
    whole = round(periods)
    if whole < 1:
        raise MeasError(f"{path}: record is {periods * PERIOD * 1e9:.4g} ns, "
                        f"at least one {PERIOD * 1e9:g} ns period needed")
    if abs(periods - whole) > PERIOD_MATCH:
        raise MeasError(f"{path}: record is {periods:.4f} periods of {PERIOD * 1e9:g} ns, "
                        f"not a whole number")
    if 1 / step < MIN_POINTS_PER_CYCLE * IM3_HIGH:
        raise MeasError(f"{path}: step {step * 1e12:.4g} ps is too coarse for {IM3_HIGH / 1e9:g} GHz")

    # A record of n periods holds one sample more than n periods need. Only the
    # last samples that span the periods exactly go into the FFT.
    count = int(round(whole * PERIOD / step))
    if count > len(signal):
        raise MeasError(f"{path}: {len(signal)} points, {count} needed for {whole} periods")
    spectrum = np.fft.rfft(signal[-count:])
    span = count * step

    amplitudes = {}
    for freq in (IM3_LOW, TONE_LOW, TONE_HIGH, IM3_HIGH):
        amplitudes[freq] = 2 * abs(spectrum[int(round(freq * span))]) / count
    return amplitudes


def measure(argv=None):
    parser = make_parser("Input IP3 from a two-tone transient in iip3.txt and the tone level in level.txt")
    args = parser.parse_args(argv)
    folder = run_dir(args)
    path = folder / FILE_NAME
    pin_dbm = read_level(folder, LEVEL_NAME)

    table = load_table(path, 2)
    require_rows(path, table, 16)
    time, (output,) = split_vectors(path, table, 2)
    amplitudes = tone_amplitudes(path, time, output[:, 0])

    for freq, amplitude in amplitudes.items():
        if amplitude <= 0:
            raise MeasError(f"{path}: no output at {freq / 1e9:g} GHz")

    # Lower side against 5.0 GHz, upper side against 5.1 GHz
    level = {freq: float(db20(amplitude)) for freq, amplitude in amplitudes.items()}
    lower = pin_dbm + (level[TONE_LOW] - level[IM3_LOW]) / 2
    upper = pin_dbm + (level[TONE_HIGH] - level[IM3_HIGH]) / 2
    print(f"iip3 at {pin_dbm:g} dBm per tone: lower side {lower:.3f} dBm, upper side {upper:.3f} dBm")
    report({"iip3_dbm": min(lower, upper)})


def main(argv=None):
    return run("meas.iip3", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
