# ==============================================================================
# startup.py  bias start-up time from the branch current
# ==============================================================================

import os

import numpy as np

from meas.common import MeasError, load_table, make_parser, read_levels, report, require_rows
from meas.common import run, run_dir, split_vectors

FILE_NAME   = "startup.txt"
LEVEL_NAMES = ["record_ns", "vdd"]

# Design current of the beta multiplier at each corner, in A (derivation,
# section 10), the crossings of make crossings included
DESIGN_CURRENT = {
    "tt":          22.18e-6,
    "ss_cold":     17.82e-6,
    "ss_hot":      21.18e-6,
    "ff_cold":     23.97e-6,
    "ff_hot":      27.97e-6,
    "ss_rc_best":  29.98e-6,
    "ff_rc_worst": 17.61e-6,
    "sf_cold":     20.77e-6,
    "sf_hot":      24.54e-6,
    "fs_cold":     20.58e-6,
    "fs_hot":      23.94e-6,
}

# Settling
BAND           = 0.10      # branch current within this of its settled value
KICKER_SHARE   = 0.01      # kicker current below this share of the branch current
SETTLED_WINDOW = 200e-9    # end of the record that gives the settled value
STARTED_SHARE  = 0.10      # below this share of the design current the bias is dead
MIN_POINTS     = 100
END_MATCH      = 1e-3      # relative, last time point against the record length


def settle_time(time, branch, kicker, settled):
    """First time point after which the branch current stays inside the band and
    the kicker below its share, or None if the last point is still outside."""
    outside = (np.abs(branch - settled) > BAND * settled) | (np.abs(kicker) > KICKER_SHARE * settled)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1])


def measure(argv=None):
    parser = make_parser("Start-up time and settled branch current from startup.txt and level.txt")
    parser.add_argument("--corner", help="corner name for the design current (default: $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    folder = run_dir(args)

    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasError("no corner, give --corner or set SIGNOFF_CORNER")
    if corner not in DESIGN_CURRENT:
        raise MeasError(f"no design current for corner '{corner}'")
    design = DESIGN_CURRENT[corner]

    levels = read_levels(folder, LEVEL_NAMES)
    record = levels["record_ns"] * 1e-9
    vdd = levels["vdd"]
    if not record > SETTLED_WINDOW:
        raise MeasError(f"{folder / 'level.txt'}: record of {record * 1e9:g} ns is too short")
    if not vdd > 0:
        raise MeasError(f"{folder / 'level.txt'}: supply must be positive, got {vdd}")

    # Record at the solver's own time points
    # A linearized vector runs to the end of the analysis even when ngspice
    # stopped early, so the deck writes the raw points and the end is checked.
    path = folder / FILE_NAME
    table = load_table(path, 6)
    require_rows(path, table, MIN_POINTS)
    time, (branch, kicker, ready) = split_vectors(path, table, 2)
    branch, kicker, ready = branch[:, 0], kicker[:, 0], ready[:, 0]
    if time[0] != 0 or abs(time[-1] - record) > END_MATCH * record:
        raise MeasError(f"{path}: record runs {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                        f"expected 0 to {record * 1e9:g} ns")

    # The bench stops its clock after the sequencer's count, which must be done.
    if ready[-1] < vdd / 2:
        raise MeasError(f"{path}: ready is low at the end of the record, the sequencer did not finish")

    # Settled value and start
    window = time >= time[-1] - SETTLED_WINDOW
    settled = float(np.trapezoid(branch[window], time[window]) / (time[window][-1] - time[window][0]))
    if settled < STARTED_SHARE * design:
        print(f"bias did not start: branch current {settled * 1e6:.4g} uA at the end of the record")
        t_start = None
    else:
        t_start = settle_time(time, branch, kicker, settled)
        if t_start is None:
            print("branch current or kicker still outside its bounds at the end of the record")
    if t_start is None:
        t_start = float(time[-1])

    kicker_end = float(np.max(np.abs(kicker[window])))
    print(f"corner {corner}: settled {settled * 1e6:.3f} uA, design {design * 1e6:.3f} uA, "
          f"kicker at the end {kicker_end * 1e9:.4g} nA")

    report({
        "t_start_ns":   t_start * 1e9,
        "i_settled_ua": settled * 1e6,
        "i_design_ua":  design * 1e6,
        "i_ratio":      settled / design,
    })


def main(argv=None):
    return run("meas.startup", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
