# ==============================================================================
# sp.py  mixed-mode S-parameters, match and stability
# ==============================================================================

import os

import numpy as np
import skrf

from meas.common import MeasError, band_values, db20, inside, load_table, make_parser
from meas.common import report, require_cover, run, run_dir, split_vectors

FILE_NAME       = "sp.txt"
TOUCHSTONE_NAME = "nailna.s4p"
PORT_NAMES      = ["INP", "INN", "OUTP", "OUTN"]
PORTS           = len(PORT_NAMES)
Z0              = 50.0
BAND            = (3.5e9, 7.0e9)
SWEEP           = (0.1e9, 20.0e9)
GAIN_FREQ       = 5.0e9
MIN_BAND_POINTS = 5
LOOP_FLOOR      = 1e-15


def read_sparameters(path):
    table = load_table(path, 3 * PORTS * PORTS)
    freq, vectors = split_vectors(path, table, 3)

    # S_i_j is b_i / a_j, written row by row
    s = np.empty((len(freq), PORTS, PORTS), dtype=complex)
    for index, vector in enumerate(vectors):
        s[:, index // PORTS, index % PORTS] = vector[:, 0] + 1j * vector[:, 1]
    return freq, s


def differential(freq, s):
    """Sdd two-port at a 100 ohm differential reference."""
    # scikit-rf pairs consecutive ports (0, 1) and (2, 3), which is exactly the
    # INP, INN, OUTP, OUTN order of the deck, so no renumbering is done.
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)
    network.se2gmm(p=2)
    return network.s[:, :2, :2]


# ------------------------------------------------------------------------------
# Touchstone output
# ------------------------------------------------------------------------------

def single_ended_network(freq, s, corner=None):
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)
    network.frequency.unit = "ghz"
    network.port_names = list(PORT_NAMES)
    lines = ["nailna single-ended S-parameters, 50 ohm ports, from the sp bench"]
    if corner:
        lines.append(f"corner {corner}")
    network.comments = "\n".join(" " + line for line in lines)
    return network


def write_touchstone(path, freq, s, corner=None):
    network = single_ended_network(freq, s, corner)
    try:
        network.write_touchstone(str(path), skrf_comment=False, form="ri")
    except OSError as error:
        raise MeasError(f"{path}: cannot write the Touchstone file ({error.strerror})") from None


def rollett(sdd):
    s11, s12, s21, s22 = sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    # A loop gain below LOOP_FLOOR is rounding residue of the conversion, and K
    # is taken as unbounded there.
    k = np.where(loop > LOOP_FLOOR, k, np.inf)
    return k, np.abs(delta)


def measure(argv=None):
    parser = make_parser("Differential match, gain and stability from sp.txt, with nailna.s4p written beside it")
    args = parser.parse_args(argv)
    folder = run_dir(args)
    path = folder / FILE_NAME

    freq, s = read_sparameters(path)
    require_cover(path, freq, *SWEEP)
    count = int(np.count_nonzero(inside(freq, *BAND)))
    if count < MIN_BAND_POINTS:
        raise MeasError(f"{path}: {count} points in 3.5 to 7 GHz, at least {MIN_BAND_POINTS} needed")
    write_touchstone(folder / TOUCHSTONE_NAME, freq, s, os.environ.get("SIGNOFF_CORNER"))

    sdd = differential(freq, s)
    k, delta = rollett(sdd)

    # Stability over the sweep
    sweep = inside(freq, *SWEEP)
    k_min = float(np.min(k[sweep]))
    if not np.isfinite(k_min):
        raise MeasError(f"{path}: Sdd12 * Sdd21 is zero at every point, K is undefined")

    figures = {
        "s11_max_db":       float(np.max(band_values(freq, db20(np.abs(sdd[:, 0, 0])), *BAND))),
        "k_min":            k_min,
        "delta_max":        float(np.max(delta[sweep])),
        "gain_sdd21_5g_db": float(np.interp(GAIN_FREQ, freq, db20(np.abs(sdd[:, 1, 0])))),
    }
    report(figures)


def main(argv=None):
    return run("meas.sp", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
