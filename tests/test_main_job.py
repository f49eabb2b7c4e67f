# ==============================================================================
# test_main_job.py  benches of the main job against the sign-off configuration
# ==============================================================================

import re
import tomllib

from conftest import ROOT


def make_list(name):
    match = re.search(rf"(?m)^{name}\s*:=\s*(.*)$", (ROOT / "Makefile").read_text())
    assert match, f"no {name} in the Makefile"
    return match.group(1).split()


def test_every_bench_in_the_main_job():
    config = tomllib.loads((ROOT / "signoff" / "nailna.toml").read_text())
    benches = [bench["name"] for bench in config["bench"]]
    short, wake = make_list("RUN_SHORT"), make_list("RUN_WAKE")
    assert sorted(short + wake) == sorted(benches)
    assert len(set(short + wake)) == len(short + wake)


def test_wake_benches_start_last():
    assert all(name.startswith("wake") for name in make_list("RUN_WAKE"))
    assert not any(name.startswith("wake") for name in make_list("RUN_SHORT"))
    targets = make_list("RUN_TARGETS")
    assert targets == ["$(RUN_SHORT:%=run-%)", "$(RUN_WAKE:%=run-%)"]


def test_ci_runs_the_readme_commands_in_order():
    lines = [line.strip() for line in (ROOT / ".ci" / "run").read_text().splitlines()]
    assert lines.index("make venv run") < lines.index("make venv test")
