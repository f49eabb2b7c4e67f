# ==============================================================================
# wake.py  enable-to-ready time and gain after wake-up
# ==============================================================================

import math
import os

import numpy as np

from meas.common import MeasError, db20, load_table, make_parser, read_level, report, require_rows
from meas.common import run, run_dir, split_vectors, uniform_step

FILE_PATTERN         = "wake_*.txt"
STEADY_FILE          = "steady.txt"
INTEGRATION_FILE     = "integration.txt"
INTEGRATION_HEADER   = "record method trtol tick"
LEVEL_NAME           = "vavail"   # available differential source amplitude, V peak
READY_HOLDOFF        = 2e-9       # ready must still be low this long after en
MIN_POINTS_PER_CYCLE = 4
MIN_AMPLITUDE        = 1e-6       # V, below this the reference has no tone

# Integration of the wake benches. Trapezoidal steps left to themselves read
# the tone 0.8 dB high and cut at a clock edge, where the gain step then reads
# the solver, so a run on any other settings is refused.
BENCH_INTEGRATION = {"method": "trap", "trtol": 1.0, "tick": 25e-12}


def rising_crossings(time, signal, level):
    """Times where the signal rises through the level, linearly interpolated."""
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tone_amplitude(time, signal, freq, start, stop):
    """Least-squares amplitude of one tone plus offset over [start, stop]."""
    window = (time >= start) & (time <= stop)
    phase = 2 * np.pi * freq * time[window]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    weights, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
    return float(np.hypot(weights[0], weights[1]))


def scenario(path, name, vdd, freq, window):
    table = load_table(path, 6)
    require_rows(path, table, 16)
    time, (enable, ready, output) = split_vectors(path, table, 2)
    enable, ready, output = enable[:, 0], ready[:, 0], output[:, 0]
    check_step(path, time, freq, f"scenario {name}")

    # Enable and ready edges
    level = vdd / 2
    enable_edges = rising_crossings(time, enable, level)
    if len(enable_edges) == 0:
        raise MeasError(f"scenario {name}: en never rises through {level:.3g} V")
    t_enable = enable_edges[-1]

    if np.interp(t_enable + READY_HOLDOFF, time, ready) > level:
        raise MeasError(f"scenario {name}: ready is already high 2 ns after en rises")
    ready_edges = rising_crossings(time, ready, level)
    ready_edges = ready_edges[ready_edges > t_enable]
    if len(ready_edges) == 0:
        raise MeasError(f"scenario {name}: ready never rises after en")
    t_ready = ready_edges[0]

    # Amplitude windows
    if t_ready + window > time[-1]:
        raise MeasError(f"scenario {name}: record ends less than {window * 1e9:g} ns after ready")
    amplitude_ready = tone_amplitude(time, output, freq, t_ready, t_ready + window)
    return t_ready - t_enable, amplitude_ready


def check_step(path, time, freq, what):
    step = uniform_step(path, time)
    if 1 / step < MIN_POINTS_PER_CYCLE * freq:
        raise MeasError(f"{what}: step {step * 1e12:.4g} ps is too coarse for {freq / 1e9:g} GHz")


def steady_state(path, vdd, freq, window, settle):
    """Tone amplitude at the end of the reference record, which starts enabled
    and done, with the tone on from its first point."""
    if not path.is_file():
        raise MeasError(f"{path}: file missing, the deck must write the steady-state reference")
    table = load_table(path, 8)
    require_rows(path, table, 16)
    time, (enable, ready, fast_charge, output) = split_vectors(path, table, 2)
    enable, ready, fast_charge, output = enable[:, 0], ready[:, 0], fast_charge[:, 0], output[:, 0]
    check_step(path, time, freq, "reference")

    # The reference is only steady if nothing switches inside it
    level = vdd / 2
    for name, signal, high in (("en", enable, True), ("ready", ready, True), ("fc", fast_charge, False)):
        if (np.min(signal) < level) if high else (np.max(signal) > level):
            raise MeasError(f"{path}: {name} is not {'high' if high else 'low'} throughout the reference")

    length = time[-1] - time[0]
    if length - window < settle:
        raise MeasError(f"{path}: reference is {length * 1e9:.4g} ns long, its last {window * 1e9:g} ns "
                        f"window must start at least {settle * 1e9:g} ns after the tone")
    amplitude = tone_amplitude(time, output, freq, time[-1] - window, time[-1])
    if not amplitude > MIN_AMPLITUDE:
        raise MeasError(f"{path}: no output at {freq / 1e9:g} GHz")
    return amplitude


def read_integration(folder, records, wanted):
    """Checks integration.txt, where each run of the deck writes a line
    'RECORD method=M trtol=T tick=S', against the wanted settings."""
    path = folder / INTEGRATION_FILE
    if not path.is_file():
        raise MeasError(f"{path}: file missing, the deck must write the integration of each run")
    lines = [line.strip() for line in path.read_text(encoding="utf-8", errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if not lines or lines[0] != INTEGRATION_HEADER:
        raise MeasError(f"{path}: first line must be '{INTEGRATION_HEADER}'")

    runs = {}
    for line in lines[1:]:
        record, *pairs = line.split()
        settings = dict(pair.partition("=")[::2] for pair in pairs)
        if len(pairs) != len(wanted) or set(settings) != set(wanted):
            raise MeasError(f"{path}: expected '{record} "
                            + " ".join(f"{key}=VALUE" for key in wanted) + f"', got '{line[:80]}'")
        if record in runs:
            raise MeasError(f"{path}: two runs wrote record {record}")
        runs[record] = settings

    for record in records:
        if record not in runs:
            raise MeasError(f"{path}: no line for record {record}")
        for key, value in wanted.items():
            text = runs[record][key]
            if isinstance(value, str):
                same = text.lower() == value
            else:
                try:
                    same = math.isclose(float(text), value, rel_tol=1e-6, abs_tol=1e-18)
                except ValueError:
                    raise MeasError(f"{path}: record {record}: unreadable {key} '{text[:40]}'") from None
            if not same:
                shown = value if isinstance(value, str) else f"{value:g}"
                raise MeasError(f"{path}: record {record} ran with {key}={text}, expected {key}={shown}")
    unknown = sorted(set(runs) - set(records))
    if unknown:
        raise MeasError(f"{path}: lines for {', '.join(unknown)}, which left no record")


def measure(argv=None, integration=BENCH_INTEGRATION):
    parser = make_parser("Wake-up time and gain step from wake_*.txt against the reference in steady.txt, "
                         "with the tone level in level.txt")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--settle-ns", type=float, default=5.0,
                        help="least time from the reference's start to its fit window, in ns (default 5)")
    parser.add_argument("--tone-ghz", type=float, default=5.0, help="tone frequency in GHz (default 5)")
    parser.add_argument("--window-ns", type=float, default=1.0,
                        help="amplitude fit window in ns (default 1)")
    args = parser.parse_args(argv)
    folder = run_dir(args)

    vdd = args.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasError("no supply voltage, give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasError(f"SIGNOFF_VDD is not a number: '{text}'") from None
    if not vdd > 0:
        raise MeasError(f"supply must be positive, got {vdd}")
    freq = args.tone_ghz * 1e9
    window = args.window_ns * 1e-9
    if not freq > 0 or window * freq < 1:
        raise MeasError("the fit window must hold at least one period of the tone")
    if not args.settle_ns > 0:
        raise MeasError(f"--settle-ns must be positive, got {args.settle_ns}")

    paths = sorted(folder.glob(FILE_PATTERN))
    if not paths:
        raise MeasError(f"{folder}: no {FILE_PATTERN} files")
    vavail = read_level(folder, LEVEL_NAME)
    if not vavail > 0:
        raise MeasError(f"{folder / 'level.txt'}: {LEVEL_NAME} must be positive, got {vavail}")

    # Steady state from the reference
    # A short record's own end would hide a slow recovery after ready, so every
    # scenario is judged against the reference that ran in the same deck.
    amplitude_steady = steady_state(folder / STEADY_FILE, vdd, freq, window, args.settle_ns * 1e-9)

    # Worst over scenarios, once every record is known to be on the wanted integration
    names = [path.stem[len("wake_"):] for path in paths]
    results = [scenario(path, name, vdd, freq, window) for path, name in zip(paths, names)]
    read_integration(folder, names + ["steady"], integration)
    delays, steps = [], []
    for name, (delay, amplitude_ready) in zip(names, results):
        change_db = float(db20(amplitude_ready / amplitude_steady))
        step_db = abs(change_db)
        print(f"scenario {name}: t_ready {delay * 1e9:.3f} ns, gain step {step_db:.3f} dB, "
              f"gain at ready {change_db:+.4f} dB from steady state")
        delays.append(delay * 1e9)
        steps.append(step_db)
    gain_db = float(db20(amplitude_steady / vavail))
    print(f"steady state: gain {gain_db:.3f} dB at {vavail:g} V available")

    report({
        "t_ready_ns":   max(delays),
        "gain_step_db": max(steps),
        "gain_on_db":   gain_db,
    })


def main(argv=None, integration=BENCH_INTEGRATION, name="meas.wake"):
    return run(name, lambda args: measure(args, integration), argv)


if __name__ == "__main__":
    raise SystemExit(main())
