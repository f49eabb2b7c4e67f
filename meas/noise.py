# ==============================================================================
# noise.py  noise figure from input-referred noise density
# ==============================================================================

import numpy as np

from meas.common import BOLTZMANN, T_REFERENCE, MeasError, band_values, inside, load_table
from meas.common import make_parser, report, require_cover, run, run_dir, split_vectors

FILE_NAME       = "noise.txt"
BAND            = (3.5e9, 7.0e9)
SPOT_FREQ       = 5.0e9
MIN_BAND_POINTS = 3


def noise_factor(inoise, rsource):
    return inoise ** 2 / (4 * BOLTZMANN * T_REFERENCE * rsource)


def measure(argv=None):
    parser = make_parser("Noise figure from noise.txt (inoise_spectrum in V/sqrt(Hz))")
    parser.add_argument("--rsource", type=float, default=100.0,
                        help="source resistance seen by Vsrc in ohm (default 100)")
    args = parser.parse_args(argv)
    if not args.rsource > 0:
        raise MeasError(f"--rsource must be positive, got {args.rsource}")
    path = run_dir(args) / FILE_NAME

    table = load_table(path, 2)
    freq, (inoise,) = split_vectors(path, table, 2)
    require_cover(path, freq, *BAND)
    count = int(np.count_nonzero(inside(freq, *BAND)))
    if count < MIN_BAND_POINTS:
        raise MeasError(f"{path}: {count} points in 3.5 to 7 GHz, at least {MIN_BAND_POINTS} needed")
    if np.any(inoise[:, 0] <= 0):
        raise MeasError(f"{path}: noise density is zero or negative")

    factor = noise_factor(inoise[:, 0], args.rsource)
    figures = {
        "nf_max_db": float(10 * np.log10(np.max(band_values(freq, factor, *BAND)))),
        "nf_5g_db":  float(10 * np.log10(np.interp(SPOT_FREQ, freq, factor))),
    }
    report(figures)


def main(argv=None):
    return run("meas.noise", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
