"""The Makefile's rules, as dry runs (make -n): each target names the commands it must run, and the plots'
titles name their runs by command and commit. Nothing is simulated or drawn: make -n prints the recipes
(and runs only $(MAKE) lines, themselves with -n).

The margin and training-sweep rules are read in a copy of the Makefile in pytest's tmp_path, where no
run folder exists, so that the rule that makes the blocks run's parameter file shows; the plots' rules
in the project's root, where git names the worktree's commit, with SIM and MARGIN_BLOCKS set to run
folders written here, each with its `commit` file.
"""

import re
import shutil
import subprocess

import pytest

from celsi import ngspice

ROOT = ngspice.ROOT
BLOCKS = "build/signoff/celsi.sim.blocks/spec/blocks/tt_025C_1v80"


def dry_run(target, cwd, *variables):
    """make -n TARGET in cwd (PYTHON=python3, so that the lines do not depend on the machine's Python);
    the printed lines, refused where make fails."""
    result = subprocess.run(["make", "--no-print-directory", "-n", target, "PYTHON=python3", *variables], cwd=cwd,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


@pytest.fixture
def copy(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


def test_make_margins_runs_the_margin_plot_on_the_blocks_run(copy):
    lines = dry_run("margins", copy)
    assert [line for line in lines if "celsi.margins" in line] == [
        f"python3 -m celsi.margins plot --blocks {BLOCKS} --points build/margins --out docs/img "
        f"--run \"signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80 at commit \""]


def test_make_margin_points_runs_the_lane_points_of_the_blocks_run(copy):
    assert dry_run("margin-points", copy) == [f"python3 -m celsi.margins points --blocks {BLOCKS} --out build/margins"]


def test_make_train_sweep_makes_its_default_parameter_file_first_then_sweeps(copy):
    text = "\n".join(dry_run("train-sweep", copy))
    # the blocks run that writes PARAMS's default, with its commit written after it, then the sweep on it
    blocks = text.index("CELSI_BLOCK_WORKERS=3 signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80")
    sweep = text.index(f"python3 -u -m celsi.train_sweep --params {BLOCKS}/params.json --out build/train_sweep "
                       "--cases 200")
    assert blocks < text.index('> build/signoff/celsi.sim.blocks/commit') < sweep
    assert "--jobs 3 --first-seed 1 --offset-sigma-mv 5.00" in text and "tee build/train_sweep.log" in text


def test_a_given_parameter_file_is_swept_without_a_blocks_run(copy):
    (copy / "params.json").write_text("{}\n")
    text = "\n".join(dry_run("train-sweep", copy, "PARAMS=params.json"))
    assert "signoff sim" not in text and "celsi.train_sweep --params params.json" in text


def quoted_runs(lines):
    """The --run "..." values of the lines, in order."""
    return [value for line in lines for value in re.findall(r'--run "([^"]*)"', line)]


def test_the_plots_name_their_runs_by_command_and_commit_never_by_a_machine_path(tmp_path):
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    lane_run, blocks_run = tmp_path / "celsi.sim.lane", tmp_path / "celsi.sim.blocks"
    for folder, commit in ((lane_run, "0123456789abcdef0123456789abcdef01234567"),
                           (blocks_run, "89abcdef0123456789abcdef0123456789abcdef")):
        folder.mkdir()
        (folder / "commit").write_text(commit + "\n")
    # the folders are absolute paths of this machine: no title may take them in
    sim = lane_run / "spec" / "lane" / "tt_025C_1v80"
    layout, lane = quoted_runs(dry_run("plots", ROOT, f"SIM={sim}"))
    assert re.fullmatch(rf"make layout \(layout/rx_fe.py build/gds/rx_fe.gds\) at commit {head}"
                        r"( with uncommitted changes)?", layout), layout
    assert lane == "make lane (signoff sim signoff/celsi.toml lane --corner tt_025C_1v80) at commit 0123456789ab"
    margins, = quoted_runs(dry_run("margins", ROOT, f"MARGIN_BLOCKS={blocks_run / 'spec' / 'blocks' / 'tt_025C_1v80'}"))
    assert margins == "signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80 at commit 89abcdef0123"
    for run in (layout, lane, margins):
        assert ngspice.machine_paths(run) == [] and ngspice.run_name(run) == run


def test_the_runs_write_their_commit_in_their_folders_after_the_run(copy):
    text = "\n".join(dry_run("signoff", copy))
    for name in ("rx_fe", "celsi"):
        assert text.index(f"signoff/{name}.toml") < text.index(f'echo "$commit" > build/signoff/{name}/commit')
    assert 'commit="$(git rev-parse HEAD)"' in text and "with uncommitted changes" in text
    text = "\n".join(dry_run("lane", copy))
    assert text.index("signoff sim signoff/celsi.toml lane") < text.index("> build/signoff/celsi.sim.lane/commit")
