# ==============================================================================
# common.py  shared file reading and figure output
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN   = 1.380649e-23
T_REFERENCE = 290.0

# Tolerances
FREQ_MATCH  = 1e-6         # relative, for band edges printed by wrdata
STEP_SPREAD = 0.05         # relative spread allowed in a linearized time step


class MeasError(Exception):
    """Bad or missing input, reported on stderr with a non-zero exit."""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def make_parser(description: str) -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder written by the deck (default: $SIGNOFF_DIR)")
    return parser


def run_dir(args: argparse.Namespace) -> Path:
    text = args.dir or os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasError("no run folder, give --dir or set SIGNOFF_DIR")
    path = Path(text)
    if not path.is_dir():
        raise MeasError(f"run folder {path} does not exist")
    return path


def run(name: str, body, argv) -> int:
    try:
        body(argv)
    except MeasError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def load_table(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise MeasError(f"{path}: file missing")

    rows = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasError(f"{path}, line {number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasError(f"{path}, line {number}: unreadable number in '{line.strip()[:60]}'") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasError(f"{path}, line {number}: value is not finite")
            rows.append(values)

    if not rows:
        raise MeasError(f"{path}: file is empty")
    return np.array(rows)


def split_vectors(path: Path, table: np.ndarray, width: int):
    """Split wrdata columns into one scale and the vectors after each scale copy."""
    scale = table[:, 0]
    vectors = []
    for start in range(0, table.shape[1], width):
        if not np.array_equal(table[:, start], scale):
            raise MeasError(f"{path}: scale column {start + 1} differs from column 1")
        vectors.append(table[:, start + 1:start + width])
    if len(scale) > 1 and np.any(np.diff(scale) <= 0):
        raise MeasError(f"{path}: scale column is not increasing")
    return scale, vectors


def require_rows(path: Path, table: np.ndarray, count: int) -> None:
    if len(table) < count:
        raise MeasError(f"{path}: {len(table)} points, at least {count} needed")


def uniform_step(path: Path, time: np.ndarray) -> float:
    steps = np.diff(time)
    step = float(np.median(steps))
    worst = float(np.max(np.abs(steps - step)))
    if worst > STEP_SPREAD * step:
        raise MeasError(f"{path}: time step is not uniform (median {step:.4g} s, worst deviation "
                        f"{worst:.4g} s), linearize before wrdata")
    return step


# ------------------------------------------------------------------------------
# Source level written by the deck
# ------------------------------------------------------------------------------

LEVEL_FILE = "level.txt"


def read_level(folder: Path, name: str) -> float:
    """The one value that the deck wrote to level.txt as 'name = number'."""
    return read_levels(folder, [name])[name]


def read_levels(folder: Path, names: list) -> dict:
    """The values that the deck wrote to level.txt, one 'name = number' line each, in order."""
    path = folder / LEVEL_FILE
    if not path.is_file():
        raise MeasError(f"{path}: file missing, the deck must write its source level")

    lines = [line.strip() for line in path.read_text(encoding="utf-8", errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if len(lines) != len(names):
        wanted = " and ".join(f"'{name} = number'" for name in names)
        count = "one line" if len(names) == 1 else f"{len(names)} lines"
        found = "1 line" if len(lines) == 1 else f"{len(lines)} lines"
        raise MeasError(f"{path}: {found}, expected {count} {wanted}")

    return {name: level_value(path, name, line) for name, line in zip(names, lines)}


def level_value(path: Path, name: str, line: str) -> float:
    """The number of one 'name = number' line of level.txt."""
    key, sign, text = line.partition("=")
    if not sign or key.strip() != name:
        raise MeasError(f"{path}: expected '{name} = number', got '{line[:60]}'")
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{path}: unreadable number in '{line[:60]}'") from None
    if not math.isfinite(value):
        raise MeasError(f"{path}: {name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Frequency bands
# ------------------------------------------------------------------------------

def require_cover(path: Path, freq: np.ndarray, low: float, high: float) -> None:
    if freq[0] > low * (1 + FREQ_MATCH) or freq[-1] < high * (1 - FREQ_MATCH):
        raise MeasError(f"{path}: sweep {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz does not "
                        f"cover {low / 1e9:.4g} to {high / 1e9:.4g} GHz")


def inside(freq: np.ndarray, low: float, high: float) -> np.ndarray:
    return (freq >= low * (1 - FREQ_MATCH)) & (freq <= high * (1 + FREQ_MATCH))


def band_values(freq: np.ndarray, values: np.ndarray, low: float, high: float) -> np.ndarray:
    """Values at the sweep points in the band plus both edges, interpolated."""
    edges = np.interp([low, high], freq, values)
    return np.concatenate([values[inside(freq, low, high)], edges])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def report(figures: dict) -> None:
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasError(f"figure {name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def db20(value):
    # Clip at -300 dB so that an exact zero from an ideal network stays finite.
    return 20.0 * np.log10(np.maximum(value, 1e-15))
