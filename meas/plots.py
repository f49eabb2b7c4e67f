# ==============================================================================
# plots.py  datasheet curves from sign-off output folders
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import iip3, noise, sp
from meas.common import MeasError, db20, load_table, split_vectors, uniform_step

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
BAND    = (3.5e9, 7.0e9)
TONE    = 5.0e9
DPI     = 100

# Limits of the specification, drawn as dashed lines
GAIN_MIN_DB = 11.0
NF_MAX_DB   = 5.0
S11_MAX_DB  = -7.0
K_MIN       = 1.0
DELTA_MAX   = 1.0


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def bench_folder(runs, bench, corner):
    """The one spec/BENCH/CORNER folder among the sign-off output folders."""
    found = [run / "spec" / bench / corner for run in runs if (run / "spec" / bench / corner).is_dir()]
    if not found:
        names = ", ".join(str(run) for run in runs)
        raise MeasError(f"no spec/{bench}/{corner} in {names}")
    if len(found) > 1:
        raise MeasError(f"spec/{bench}/{corner} is in more than one folder: "
                        + ", ".join(str(path) for path in found))
    return found[0]


def read_columns(path, vectors, complex_values=False):
    width = 3 if complex_values else 2
    table = load_table(path, width * vectors)
    scale, columns = split_vectors(path, table, width)
    if complex_values:
        return scale, [column[:, 0] + 1j * column[:, 1] for column in columns]
    return scale, [column[:, 0] for column in columns]


# ------------------------------------------------------------------------------
# Curves at the corners
# ------------------------------------------------------------------------------

def load_corners(runs):
    curves = {}
    for corner in CORNERS:
        freq_ac, (gain,) = read_columns(bench_folder(runs, "ac", corner) / "ac.txt", 1)

        path = bench_folder(runs, "noise", corner) / noise.FILE_NAME
        freq_nf, (inoise,) = read_columns(path, 1)
        if np.any(inoise <= 0):
            raise MeasError(f"{path}: noise density is zero or negative")
        nf = 10 * np.log10(noise.noise_factor(inoise, 100.0))

        freq_sp, s = sp.read_sparameters(bench_folder(runs, "sp", corner) / sp.FILE_NAME)
        sdd = sp.differential(freq_sp, s)
        k, delta = sp.rollett(sdd)

        curves[corner] = {
            "ac":    (freq_ac, gain),
            "nf":    (freq_nf, nf),
            "s11":   (freq_sp, db20(np.abs(sdd[:, 0, 0]))),
            "k":     (freq_sp, k),
            "delta": (freq_sp, delta),
        }
    return curves


def band_shade(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)


def corner_plot(curves, key, ylabel, limit, path, xlim=None, ylim=None, legend="best"):
    figure, axis = plt.subplots(figsize=(6.0, 3.4))
    if xlim != (BAND[0] / 1e9, BAND[1] / 1e9):
        band_shade(axis)
    for corner in CORNERS:
        freq, values = curves[corner][key]
        axis.plot(freq / 1e9, values, color=COLOURS[corner], linewidth=1.2, label=corner)
    axis.hlines(limit, BAND[0] / 1e9, BAND[1] / 1e9, color="0.3", linestyle="--", linewidth=1.0,
                label="limit, 3.5 to 7 GHz")
    if xlim:
        axis.set_xlim(*xlim)
    if ylim:
        axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.4, color="0.8")
    axis.legend(fontsize=7, ncol=3, loc=legend)
    save(figure, path)


def stability_plot(curves, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner in CORNERS:
        freq, k = curves[corner]["k"]
        upper.semilogy(freq / 1e9, k, color=COLOURS[corner], linewidth=1.2, label=corner)
        freq, delta = curves[corner]["delta"]
        lower.plot(freq / 1e9, delta, color=COLOURS[corner], linewidth=1.2, label=corner)
    upper.axhline(K_MIN, color="0.3", linestyle="--", linewidth=0.9, label="limit")
    lower.axhline(DELTA_MAX, color="0.3", linestyle="--", linewidth=0.9, label="limit")
    upper.set_ylabel("Rollett K")
    lower.set_ylabel("|Delta|")
    lower.set_ylim(0, 1.1)
    lower.set_xlabel("frequency (GHz)")
    for axis in (upper, lower):
        band_shade(axis)
        axis.set_xlim(0, 20)
        axis.grid(True, which="both", linewidth=0.4, color="0.8")
    upper.legend(fontsize=7, ncol=3, loc="best")
    save(figure, path)


# ------------------------------------------------------------------------------
# Two-tone spectrum at tt
# ------------------------------------------------------------------------------

def load_spectrum(runs):
    folder = bench_folder(runs, "iip3", "tt")
    path = folder / iip3.RECORDS["pavail_low"]
    levels, tones = iip3.read_setup(folder)
    time, (vout,) = read_columns(path, 1)
    step = uniform_step(path, time)

    # The last whole period, as meas.iip3 takes it
    count = int(round(iip3.PERIOD / step))
    if count < 16 or count > len(vout):
        raise MeasError(f"{path}: record does not hold a whole {iip3.PERIOD * 1e9:g} ns period")
    spectrum = 2 * np.abs(np.fft.rfft(vout[-count:])) / count
    freq = np.fft.rfftfreq(count, step)
    return freq, spectrum, levels["pavail_low"], tones


def spectrum_plot(freq, spectrum, pin_dbm, tones, path):
    level = db20(spectrum)
    keep = (freq > 0) & (freq <= 20e9)
    figure, (wide, close) = plt.subplots(1, 2, figsize=(7.0, 3.2), gridspec_kw={"width_ratios": [3, 2]})
    wide.vlines(freq[keep] / 1e9, -200, level[keep], color="tab:blue", linewidth=0.8)
    wide.set_xlim(0, 20)
    low, high = tones
    shown = (low - 0.5e9, high + 0.5e9)
    near = (freq >= shown[0]) & (freq <= shown[1])
    close.vlines(freq[near] / 1e9, -200, level[near], color="tab:blue", linewidth=1.2)
    im3_low, im3_high = iip3.products(tones)
    marks = [level[int(np.argmin(np.abs(freq - line)))] for line in (im3_low, low, high, im3_high)]
    close.text(0.03, 0.04, f"tones {marks[1]:.1f} and {marks[2]:.1f} dBV\n"
               f"IM3 {marks[0]:.1f} and {marks[3]:.1f} dBV", transform=close.transAxes, fontsize=7,
               bbox={"facecolor": "white", "edgecolor": "0.7"})
    close.set_xlim(shown[0] / 1e9, shown[1] / 1e9)
    floor = max(np.min(level[keep]), -160)
    for axis in (wide, close):
        axis.set_ylim(floor - 5, np.max(level[keep]) + 10)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.4, color="0.8")
    wide.set_ylabel("differential output (dBV)")
    figure.suptitle(f"tt, two tones of {pin_dbm:g} dBm available at {low / 1e9:g} and {high / 1e9:g} GHz",
                    fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------
# Wake-up at tt
# ------------------------------------------------------------------------------

def envelope(time, signal, freq):
    """Amplitude of one tone over consecutive whole periods."""
    step = float(np.median(np.diff(time)))
    width = int(round(1 / (freq * step)))
    blocks = len(signal) // width
    centres, amplitudes = [], []
    for block in range(blocks):
        window = slice(block * width, (block + 1) * width)
        phase = 2 * np.pi * freq * time[window]
        basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
        weights, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
        centres.append(np.mean(time[window]))
        amplitudes.append(np.hypot(weights[0], weights[1]))
    return np.array(centres), np.array(amplitudes)


def load_wake(runs):
    folder = bench_folder(runs, "wake", "tt")
    path = folder / "wake_ahead.txt"
    time, (enable, ready, vout) = read_columns(path, 3)
    uniform_step(path, time)
    bias_path = folder / "bias_ahead.txt"
    bias_time, lines = read_columns(bias_path, 5)
    centres, amplitudes = envelope(time, vout, TONE)
    return {
        "time": time, "enable": enable, "ready": ready,
        "bias_time": bias_time, "lines": dict(zip(["VBCG", "VBNC", "VBSF", "VCAS", "FC"], lines)),
        "centres": centres, "amplitudes": amplitudes,
    }


def wake_plot(wake, path):
    figure, (logic, bias, output) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 3, 2]})
    time = wake["time"] * 1e9
    supply = max(np.max(wake["enable"]), 1e-3)
    traces = [("EN", time, wake["enable"]), ("FC", wake["bias_time"] * 1e9, wake["lines"]["FC"]),
              ("READY", time, wake["ready"])]
    for offset, (name, x, y) in enumerate(reversed(traces)):
        logic.plot(x, y / supply + 1.5 * offset, color="black", linewidth=1.0)
    logic.set_yticks([1.5 * offset + 0.5 for offset in range(3)])
    logic.set_yticklabels([name for name, *_ in reversed(traces)])
    logic.set_ylim(-0.3, 4.3)

    for name in ["VBCG", "VBNC", "VBSF", "VCAS"]:
        bias.plot(wake["bias_time"] * 1e9, wake["lines"][name], linewidth=1.1, label=name)
    bias.set_ylabel("bias line (V)")
    bias.legend(fontsize=7, ncol=4, loc="lower right")

    output.plot(wake["centres"] * 1e9, wake["amplitudes"] * 1e3, color="tab:blue", linewidth=1.0)
    output.set_ylabel("5 GHz output (mV)")
    output.set_xlabel("time (ns)")

    ready_at = time[np.argmax(wake["ready"] > supply / 2)]
    for axis in (logic, bias, output):
        axis.axvline(ready_at, color="0.5", linestyle=":", linewidth=0.9)
        axis.grid(True, linewidth=0.4, color="0.85")
        axis.set_xlim(0, time[-1])
    figure.suptitle("tt, EN just ahead of a clock edge", fontsize=9)
    save(figure, path)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from sign-off output folders")
    parser.add_argument("runs", nargs="+", type=Path,
                        help="output folders of signoff sim --out or signoff run, holding spec/BENCH/CORNER")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files (default doc)")
    args = parser.parse_args(argv)

    # Every input is read before the first picture is drawn, so a missing file
    # leaves no picture behind.
    try:
        for run in args.runs:
            if not run.is_dir():
                raise MeasError(f"run folder {run} does not exist")
        curves = load_corners(args.runs)
        spectrum = load_spectrum(args.runs)
        wake = load_wake(args.runs)
    except MeasError as error:
        print(f"meas.plots: error: {error}", file=sys.stderr)
        return 1

    out = args.out
    out.mkdir(parents=True, exist_ok=True)
    corner_plot(curves, "ac", "gain (dB)", GAIN_MIN_DB, out / "gain_corners.png", xlim=(0, 20), ylim=(-10, 35))
    corner_plot(curves, "nf", "noise figure (dB)", NF_MAX_DB, out / "nf_corners.png", xlim=(3.5, 7),
                ylim=(2.6, 5.2), legend="lower center")
    corner_plot(curves, "s11", "Sdd11 (dB)", S11_MAX_DB, out / "sdd11_corners.png", xlim=(0, 20))
    stability_plot(curves, out / "stability_corners.png")
    spectrum_plot(*spectrum, out / "two_tone_tt.png")
    wake_plot(wake, out / "wake_tt.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
