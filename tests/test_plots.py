# ==============================================================================
# test_plots.py  datasheet curves from a made-up sign-off folder
# ==============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from meas import plots
from test_sp import SWEEP, constant, single_ended, write_sp

PICTURES = ["gain_corners.png", "nf_corners.png", "sdd11_corners.png", "stability_corners.png",
            "two_tone_tt.png", "wake_tt.png"]
PICTURE_LIMIT = 100 * 1024


def bench(run, name, corner):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def make_run(run):
    for index, corner in enumerate(plots.CORNERS):
        gain = 16 + index - ((SWEEP - 5e9) / 4e9) ** 2
        write_wrdata(bench(run, "ac", corner) / "ac.txt", SWEEP, gain)

        freq = np.linspace(3.5e9, 7e9, 36)
        write_wrdata(bench(run, "noise", corner) / "noise.txt", freq, 1.9e-9 * (1 + 0.02 * index) * (freq / 5e9))

        write_sp(bench(run, "sp", corner), SWEEP, single_ended(constant([[0.2, 0.05], [3.0 + index, 0.4]])))

    # Two tones and their third-order products
    folder = bench(run, "iip3", "tt")
    time = np.arange(10001) * 2e-12 + 20e-9
    vout = sum(amplitude * np.sin(2 * np.pi * freq * time)
               for freq, amplitude in [(4.9e9, 1e-4), (5.0e9, 0.05), (5.1e9, 0.05), (5.2e9, 1e-4)])
    write_wrdata(folder / "iip3_low.txt", time, vout)
    write_wrdata(folder / "iip3_high.txt", time, 2 * vout)
    (folder / "level.txt").write_text("pavail_low = -40\npavail_high = -34\ntone_low = 5e9\ntone_high = 5.1e9\n")

    # Wake-up with a tone that starts at READY
    folder = bench(run, "wake", "tt")
    time = np.arange(10001) * 10e-12
    enable = np.where(time > 10e-9, 1.2, 0.0)
    ready = np.where(time > 60e-9, 1.2, 0.0)
    vout = np.where(time > 60e-9, 0.02, 0.0) * np.sin(2 * np.pi * 5e9 * time)
    write_wrdata(folder / "wake_ahead.txt", time, enable, ready, vout)
    lines = [0.6 * (1 - np.exp(-time / 20e-9)), 0.5 + 0 * time, 0.7 + 0 * time, 1.0 + 0 * time,
             np.where((time > 10e-9) & (time < 30e-9), 1.2, 0.0)]
    write_wrdata(folder / "bias_ahead.txt", time[::10], *[line[::10] for line in lines])
    return run


def test_all_pictures(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    assert plots.main([str(run), "--out", str(tmp_path / "doc")]) == 0
    for name in PICTURES:
        path = tmp_path / "doc" / name
        assert path.is_file(), name
        assert 0 < path.stat().st_size < PICTURE_LIMIT, name


def test_benches_spread_over_folders(tmp_path):
    run = make_run(tmp_path / "run")
    other = tmp_path / "other" / "spec"
    other.mkdir(parents=True)
    (run / "spec" / "wake").rename(other / "wake")
    assert plots.main([str(run), str(tmp_path / "other"), "--out", str(tmp_path / "doc")]) == 0


@pytest.mark.parametrize("missing", ["ac/ff_hot/ac.txt", "noise/ss_cold/noise.txt", "sp/tt/sp.txt",
                                     "iip3/tt/level.txt", "wake/tt/bias_ahead.txt"])
def test_missing_file_draws_nothing(tmp_path, capsys, missing):
    run = make_run(tmp_path / "run")
    (run / "spec" / missing).unlink()
    assert plots.main([str(run), "--out", str(tmp_path / "doc")]) != 0
    assert missing.split("/")[-1] in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_corner(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    for path in (run / "spec" / "sp" / "ss_hot").iterdir():
        path.unlink()
    (run / "spec" / "sp" / "ss_hot").rmdir()
    assert plots.main([str(run), "--out", str(tmp_path / "doc")]) != 0
    assert "spec/sp/ss_hot" in capsys.readouterr().err


def test_bench_in_two_folders(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    make_run(tmp_path / "again")
    assert plots.main([str(run), str(tmp_path / "again"), "--out", str(tmp_path / "doc")]) != 0
    assert "more than one folder" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "wake" / "tt" / "wake_ahead.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plots.main([str(run), "--out", str(tmp_path / "doc")]) != 0
    assert "line 301" in capsys.readouterr().err
