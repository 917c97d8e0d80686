"""Every command (python3 -m celsi.X) on bad input: one line on stderr, a non-zero exit, nothing written.

Each case runs the command as signoff or a designer would, in a subprocess from the project's root, and
checks the exit code, that stderr is exactly one line naming what is wrong, and that the run folder,
the output folder or the README is as it was. --help prints the usage and exits 0 for every command.
The corner headers, netlists, logs and run folders are written here by the tests, in signoff's layout
(a header's first line, the kit's corner includes as text that no case loads, .temp, .param vdd and
.param vtt). A bad case makes no simulation: a command that got past its checks would start its runs,
and its run folder would then not be empty. The good cases run the trim and dac readers on known
ramps, the datasheet on a whole run written here, the channel's netlist writer, and one RC divider
through celsi.ngspice (ngspice, no kit).
"""

import csv
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from celsi import datasheet, ngspice

ROOT = Path(__file__).resolve().parent.parent
COMMANDS = ["lane", "blocks", "ngspice", "trim", "dac", "plots", "datasheet", "channel", "logic_bench", "margins",
            "train_sweep"]


@pytest.fixture(scope="module", autouse=True)
def matplotlib_font_cache():
    """matplotlib builds its font cache at its first import under a new HOME and says so on stderr; it is
    built here first, so that the plots command's stderr holds its own line only."""
    import matplotlib.font_manager  # noqa: F401


def command(module, *args, env=None, cwd=ROOT):
    """python3 -m celsi.MODULE ARGS in cwd, with the environment `env` in place of signoff's variables."""
    base = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", f"celsi.{module}", *map(str, args)], cwd=cwd,
                          env=base | (env or {}), capture_output=True, text=True, stdin=subprocess.DEVNULL)


def refused(result, *words):
    """The command refused: non-zero exit, one line on stderr holding each of words, nothing on stdout."""
    lines = result.stderr.splitlines()
    assert result.returncode != 0, result.stdout + result.stderr
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in lines[0], lines[0]
    assert result.stdout == ""
    return lines[0]


def listing(folder):
    """Every file and folder under folder, as sorted relative paths (a folder not there: None)."""
    folder = Path(folder)
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*")) if folder.exists() else None


KIT = "$PDK_ROOT/sky130A/libs.tech/combined"        # as text only: no case here loads the kit


def header_text(corner, drop=None, first=None, named=False):
    """A corner header in signoff's layout for a locked corner: a command bench's (named: its first line
    the corner's name, then the kit's corner includes) or a deck's ('* run at ...', no include)."""
    c = ngspice.CORNERS[corner]
    if named:
        rescap = {"typ": "typical"}.get(c.passives, c.passives)
        head = [f"* {corner}", f".include {KIT}/corners/{c.process}.spice",
                f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice"]
    else:
        passives = "" if c.passives == "typ" else f", res {c.passives}, cap {c.passives}"
        head = [f"* run at {c.process}, {c.vdd:g} V, {c.temp:g} C{passives}"]
    if first is not None:
        head[0] = first
    lines = head + [".option seed=1", f".temp {c.temp:g}", f".param vdd={c.vdd:g}", f".param vtt={c.vtt:g}"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


@pytest.fixture
def signoff_env(tmp_path):
    """A good environment of signoff's command bench at tt_025C_1v80, with an empty run folder."""
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text(header_text("tt_025C_1v80", named=True))
    (tmp_path / "cells.spice").write_text(".subckt nokit_cell a b\nr1 a b 1k\n.ends nokit_cell\n")
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt_025C_1v80",
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8", "SIGNOFF_VTT": "0.9",
            "SIGNOFF_SEED": "1"}


# ---- --help and a garbled command line ----------------------------------------------------------

@pytest.mark.parametrize("module", COMMANDS)
def test_help_prints_the_usage_and_exits_0(module, tmp_path):
    result = command(module, "--help", cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"usage: python3 -m celsi.{module}")
    assert result.stderr == ""


@pytest.mark.parametrize("module", COMMANDS)
def test_an_unknown_option_is_one_line_and_exit_2(module):
    result = command(module, "--nokit-option")
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    # argparse names the missing required arguments first, where a command has them
    assert len(lines) == 1 and lines[0].startswith(f"python3 -m celsi.{module}: ") and "see --help" in lines[0]


# ---- signoff's command benches: blocks and lane -------------------------------------------------

SIGNOFF_CASES = {
    # name: (change to the good environment or header, words the line must hold)
    "no environment": (lambda env, tmp: {}, ["SIGNOFF_DIR"]),
    "no vtt": (lambda env, tmp: env | {"SIGNOFF_VTT": ""}, ["$SIGNOFF_VTT", "not set"]),
    "non-numeric vdd": (lambda env, tmp: env | {"SIGNOFF_VDD": "1.8V"}, ["$SIGNOFF_VDD", "not a number"]),
    "vdd not the corner's": (lambda env, tmp: env | {"SIGNOFF_VDD": "1.71"}, ["vdd 1.71", "tt_025C_1v80"]),
    "vtt not the corner's": (lambda env, tmp: env | {"SIGNOFF_VTT": "0.8"}, ["vtt 0.8", "tt_025C_1v80"]),
    "corner not locked": (lambda env, tmp: env | {"SIGNOFF_CORNER": "nokit_025C_1v80"}, ["nokit_025C_1v80"]),
    "process not the corner's": (lambda env, tmp: env | {"SIGNOFF_PROCESS": "ss"}, ["$SIGNOFF_PROCESS"]),
    "temperature not the corner's": (lambda env, tmp: env | {"SIGNOFF_TEMP": "125"}, ["$SIGNOFF_TEMP"]),
    "no run folder": (lambda env, tmp: env | {"SIGNOFF_DIR": str(tmp / "absent")}, ["$SIGNOFF_DIR"]),
    "empty header": (lambda env, tmp: _write(tmp / "header.spice", "") or env, ["empty"]),
    "header without vdd": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "tt_025C_1v80", ".param vdd", named=True)) or env, ["0 lines .param vdd"]),
    "header without a first line": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "tt_025C_1v80", first=".temp 25", named=True)) or env, ["first line"]),
    "header without the kit's corner": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "tt_025C_1v80", ".include", named=True)) or env, ["no kit include"]),
    "header's name against its settings": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "tt_025C_1v80", named=True).replace("* tt_025C_1v80", "* ff_n40C_1v89")) or env,
        ["names ff_n40C_1v89, its settings are tt_025C_1v80"]),
    "header's vdd against its first line": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "tt_025C_1v80").replace(".param vdd=1.8", ".param vdd=1.89")) or env, [".param vdd 1.89"]),
    "header of another corner": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "ss_125C_1v71", named=True)) or env, ["ss_125C_1v71, not tt_025C_1v80"]),
    "header of a deck at another corner": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "ff_n40C_1v89")) or env, ["ff_n40C_1v89, not tt_025C_1v80"]),
    "header of no corner": (lambda env, tmp: _write(tmp / "header.spice", header_text(
        "tt_025C_1v80", named=True).replace(".temp 25", ".temp 27")) or env, ["none of the locked corners"]),
    "empty netlist": (lambda env, tmp: _write(tmp / "cells.spice", "\n") or env, ["$SIGNOFF_NETLIST", "empty"]),
    "netlist without a subcircuit": (lambda env, tmp: _write(tmp / "cells.spice", "r1 a b 1k\n") or env,
                                     ["no .subckt"]),
}


def _write(path, text):
    Path(path).write_text(text)


# Both benches check signoff's inputs with celsi.ngspice.signoff_inputs: the lane (quick to start) on every
# case, the blocks bench (whose start loads scipy, about 2 s) on a bad environment, header and netlist each.
BLOCKS_CASES = ["no environment", "non-numeric vdd", "vdd not the corner's", "empty header", "header without vdd",
                "header of another corner", "empty netlist"]


@pytest.mark.parametrize("module, case", [("lane", case) for case in SIGNOFF_CASES] +
                         [("blocks", case) for case in BLOCKS_CASES])
def test_a_bad_signoff_input_is_refused_before_any_block_run(module, case, signoff_env, tmp_path):
    change, words = SIGNOFF_CASES[case]
    env = change(dict(signoff_env), tmp_path)
    if module == "lane" and not env:
        words = ["outside signoff", "--standins"]               # without $SIGNOFF_DIR the lane is a design run
    refused(command(module, env=env), *words)
    assert listing(tmp_path / "run") == []                   # no block run, no copy, no parameter file


CELLS = ngspice.signoff_cells()          # the project's leaf cells (a kit cell listed for its extraction is none)


def all_cells_but(*left_out):
    """A netlist with a .subckt (a resistor) of every leaf cell of signoff/celsi.toml but `left_out`."""
    return "".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in CELLS if name not in left_out)


@pytest.mark.parametrize("module", ["lane", "blocks"])
def test_a_netlist_without_the_cells_is_refused_in_one_short_line_before_any_block_run(module, signoff_env):
    # the good environment's netlist holds one cell of no kit: all 14 leaf cells are missing
    cells = CELLS
    line = refused(command(module, env=signoff_env), "$SIGNOFF_NETLIST", f"no .subckt of {len(cells)} of the "
                   f"{len(cells)} cells", ", ".join(cells[:4]), f"and {len(cells) - 4} more")
    assert len(line) < 240, line
    assert listing(signoff_env["SIGNOFF_DIR"]) == []
    # two cells left out, in both orders of the configuration: the line names those two
    for left_out in (("rx_fe", "des8"), ("des_div", "ser_retime")):
        Path(signoff_env["SIGNOFF_NETLIST"]).write_text(all_cells_but(*left_out))
        line = refused(command(module, env=signoff_env), f"no .subckt of 2 of the {len(CELLS)} cells")
        assert line.endswith(": " + ", ".join(name for name in cells if name in left_out)), line
        assert listing(signoff_env["SIGNOFF_DIR"]) == []


@pytest.mark.parametrize("module, variable", [("lane", "CELSI_LANE_BLOCK_WORKERS"), ("blocks", "CELSI_BLOCK_WORKERS")])
@pytest.mark.parametrize("workers", ["abc", "0", "-2", "1.5"])
def test_a_garbled_block_worker_count_is_one_line_before_any_block_run(module, variable, workers, signoff_env):
    Path(signoff_env["SIGNOFF_NETLIST"]).write_text(all_cells_but())
    refused(command(module, env=signoff_env | {variable: workers}),
            f"{variable}={workers!r} is not a whole number from 1 up")
    assert listing(signoff_env["SIGNOFF_DIR"]) == []


def test_the_lane_under_signoff_refuses_the_design_options(signoff_env):
    for option in (["--standins"], ["--trim", "16"], ["--vref", "32"], ["--bits", "1"], ["--whole"],
                   ["--words", "30"], ["--out", "build/nokit_lane"]):
        refused(command("lane", *option, env=signoff_env), "under signoff")
    assert listing(signoff_env["SIGNOFF_DIR"]) == []


# ---- the lane's design runs ----------------------------------------------------------------------

@pytest.fixture
def design(tmp_path):
    """A good tt header for a design run, and the run folder that must not be made when refused."""
    (tmp_path / "header.spice").write_text(header_text("tt_025C_1v80"))
    return {"header": tmp_path / "header.spice", "out": tmp_path / "lane"}


LANE_DESIGN_CASES = {
    "no --standins": ([], ["--standins"]),
    "no --trim": (["--standins", "--vref", "32"], ["--trim and --vref"]),
    "trim out of range": (["--standins", "--trim", "32", "--vref", "32"], ["--trim 32"]),
    "vref out of range": (["--standins", "--trim", "16", "--vref", "-1"], ["--vref -1"]),
    "too few words": (["--standins", "--trim", "16", "--vref", "32", "--words", "17"], ["--words 17"]),
    "too many bits": (["--standins", "--trim", "16", "--vref", "32", "--bits", "9"], ["--bits 9"]),
    "no bits": (["--standins", "--trim", "16", "--vref", "32", "--bits", "0"], ["--bits 0"]),
    "an unknown block": (["--standins", "--trim", "16", "--vref", "32", "--transistors", "rx_sa,nokit_block"],
                         ["nokit_block"]),
    "transistors without stand-ins": (["--transistors", "rx_sa", "--trim", "16", "--vref", "32"], ["--standins"]),
}


@pytest.mark.parametrize("case", list(LANE_DESIGN_CASES))
def test_a_bad_design_run_is_refused_before_its_folder_is_made(case, design):
    args, words = LANE_DESIGN_CASES[case]
    refused(command("lane", *args, "--header", design["header"], "--out", design["out"]), *words)
    assert listing(design["out"]) is None


@pytest.mark.parametrize("header, words", [("", ["empty"]), (None, ["no header"]),
                                           (header_text("tt_025C_1v80", ".param vtt"), ["0 lines .param vtt"]),
                                           ("* run at nokit, 1.8 V, 25 C\n.temp 25\n.param vdd=1.8\n.param vtt=0.9\n",
                                            ["none of the locked corners"])])
def test_a_design_run_on_a_bad_header_is_refused(header, words, design):
    if header is None:
        design["header"].unlink()
    else:
        design["header"].write_text(header)
    refused(command("lane", "--standins", "--trim", "16", "--vref", "32", "--header", design["header"],
                    "--out", design["out"]), *words)
    assert listing(design["out"]) is None


def test_a_design_run_into_a_file_is_refused(design):
    design["out"].write_text("a file in place of the run folder\n")
    refused(command("lane", "--standins", "--trim", "16", "--vref", "32", "--header", design["header"],
                    "--out", design["out"]), "a file, not a folder")
    assert design["out"].read_text() == "a file in place of the run folder\n"


def test_a_garbled_number_on_the_lane_command_line_is_one_line(design):
    result = command("lane", "--standins", "--trim", "sixteen", "--vref", "32", "--header", design["header"],
                     "--out", design["out"])
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1 and "sixteen" in result.stderr
    assert listing(design["out"]) is None


# ---- celsi.ngspice --------------------------------------------------------------------------------

@pytest.fixture
def deck_run(tmp_path):
    (tmp_path / "rc.spice").write_text("rc divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n"
                                       ".endc\n.end\n")
    (tmp_path / "header.spice").write_text(header_text("ff_n40C_1v89"))
    return {"deck": tmp_path / "rc.spice", "header": tmp_path / "header.spice", "out": tmp_path / "out"}


@pytest.mark.parametrize("case, words", [("no deck", ["deck", "no such file"]), ("empty deck", ["deck", "empty"]),
                                         ("no header", ["no such file"]), ("empty header", ["empty"]),
                                         ("garbled header", ["first line"]),
                                         ("header without temperature", ["0 lines .temp"])])
def test_ngspice_refuses_a_bad_deck_or_header_before_the_run_folder(case, words, deck_run):
    if case == "no deck":
        deck_run["deck"].unlink()
    elif case == "empty deck":
        deck_run["deck"].write_text("")
    elif case == "no header":
        deck_run["header"].unlink()
    elif case == "empty header":
        deck_run["header"].write_text(" \n")
    elif case == "garbled header":
        deck_run["header"].write_text(".temp -40\n.param vdd=1.89\n.param vtt=0.945\n")
    else:
        deck_run["header"].write_text(header_text("ff_n40C_1v89", ".temp"))
    refused(command("ngspice", deck_run["deck"], "--header", deck_run["header"], "--out", deck_run["out"]), *words)
    assert listing(deck_run["out"]) is None


@pytest.mark.parametrize("case, words", [
    ("no .end", ["last card is 'print'", "not .end"]),
    ("control block cut", [".control and .endc", "do not pair up"]),
    ("subcircuit cut", [".subckt and .ends", "do not pair up"]),
    ("comments only", ["no card"])])
def test_ngspice_refuses_a_deck_cut_short_before_the_run_folder(case, words, deck_run):
    whole = deck_run["deck"].read_text()
    cut = {"no .end": whole.split(".endc")[0],
           "control block cut": whole.replace(".endc\n", ""),
           "subcircuit cut": whole.replace("r2 b 0 1k\n", "r2 b 0 1k\n.subckt half a b\nr3 a b 1k\n"),
           "comments only": "* a title\n* and a comment\n"}[case]
    deck_run["deck"].write_text(cut)
    refused(command("ngspice", deck_run["deck"], "--header", deck_run["header"], "--out", deck_run["out"]),
            "ngspice:", *words)
    assert listing(deck_run["out"]) is None


def test_ngspice_not_on_path_is_refused_before_the_run_folder(deck_run, tmp_path):
    # a PATH that holds nice and no ngspice
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "nice").symlink_to(shutil.which("nice"))
    refused(command("ngspice", deck_run["deck"], "--header", deck_run["header"], "--out", deck_run["out"],
                    env={"PATH": str(bin_dir)}), "ngspice is not on PATH")
    assert listing(deck_run["out"]) is None
    # the runner that the benches call: the same, before it makes the folder
    original = os.environ["PATH"]
    try:
        os.environ["PATH"] = str(bin_dir)
        with pytest.raises(ngspice.CannotRun, match="ngspice is not on PATH"):
            ngspice.run(deck_run["deck"], deck_run["out"])
    finally:
        os.environ["PATH"] = original
    assert listing(deck_run["out"]) is None


def test_ngspice_without_a_header_is_one_line(deck_run):
    result = command("ngspice", deck_run["deck"], "--out", deck_run["out"])
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1 and "--header" in result.stderr
    assert listing(deck_run["out"]) is None


def test_ngspice_runs_a_good_deck_on_a_corner_header(deck_run):
    result = command("ngspice", deck_run["deck"], "--header", deck_run["header"], "--out", deck_run["out"])
    assert result.returncode == 0, result.stderr
    assert "v(b) = 5.0000000000e-01" in result.stdout and "ff_n40C_1v89" in result.stdout.splitlines()[-1]
    assert (deck_run["out"] / "header.spice").read_text() == deck_run["header"].read_text()


def test_a_failed_simulation_is_one_line(deck_run):
    deck_run["deck"].write_text("a deck that names a subcircuit nobody defines\nx1 a b nokit_undefined_cell\n.end\n")
    refused(command("ngspice", deck_run["deck"], "--header", deck_run["header"], "--out", deck_run["out"]),
            "ngspice failed")


# ---- celsi.trim and celsi.dac ---------------------------------------------------------------------

def trim_log(codes=range(32)):
    return "".join(f"trim_code {k} delay_ps {300 + 14 * k:.3f}\n" for k in codes)


def dac_log(codes=range(64)):
    return "dac_vdd_v 1.8 dac_vtt_v 0.9\n" + "".join(f"dac_code {k} vref_v {0.76 + 0.0044 * k:.6f}\n" for k in codes)


@pytest.mark.parametrize("module, text, words", [
    ("trim", "", ["empty"]), ("trim", trim_log(range(31)), ["missing", "31"]),
    ("trim", trim_log().replace("delay_ps 398.000", "delay_ps x.5"), []),
    ("dac", "", ["empty"]), ("dac", dac_log(range(63)), ["missing", "63"]),
    ("dac", dac_log().replace("vref_v 0.760000", "vref_v nan"), [])])
def test_a_short_empty_or_garbled_log_is_refused(module, text, words, tmp_path):
    log = tmp_path / "bench.log"
    log.write_text(text)
    refused(command(module, log), f"{module}:", *words)


def test_the_trim_and_dac_logs_of_the_known_ramp_print_their_figures(tmp_path):
    (tmp_path / "trim.log").write_text(trim_log())
    result = command("trim", tmp_path / "trim.log")
    assert result.returncode == 0 and result.stdout.splitlines() == [
        "step_max_ps = 14.000", "range_ps = 434.000", "reversals = 0"]
    (tmp_path / "dac.log").write_text(dac_log())
    result = command("dac", tmp_path / "dac.log")
    assert result.returncode == 0, result.stderr
    # codes 0 and 63: 0.76 V and 1.0372 V against vtt 0.9 V: 140 mV below, 137.2 mV above
    assert result.stdout.splitlines() == ["vref_below_vtt_mv = 140.000", "vref_above_vtt_mv = 137.200",
                                          "vref_reversals = 0"]


@pytest.mark.parametrize("module", ["trim", "dac"])
def test_a_missing_log_is_refused(module, tmp_path):
    refused(command(module, tmp_path / "absent.log"), "no such file")


def test_trim_refuses_two_logs_and_dac_refuses_none(tmp_path):
    result = command("trim", tmp_path / "a.log", "--path", tmp_path / "b.log")
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1
    result = command("dac")
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1 and "LOG" in result.stderr


def test_the_trim_bench_needs_signoff_inputs_and_runs_nothing_without_them(tmp_path):
    refused(command("trim", "--bench"), "SIGNOFF_DIR")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "absent.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ss_125C_1v71",
           "SIGNOFF_VDD": "1.71", "SIGNOFF_VTT": "0.855"}
    refused(command("trim", "--bench", env=env), "SIGNOFF_HEADER")
    assert listing(tmp_path) == []


# ---- celsi.channel ---------------------------------------------------------------------------------

@pytest.mark.parametrize("args, words", [(["--sections", "0"], ["--sections 0"]),
                                         (["--sections", "-3"], ["--sections -3"])])
def test_channel_refuses_a_section_count_below_one(args, words, tmp_path):
    out = tmp_path / "chan.spice"
    refused(command("channel", *args, "--out", out), *words)
    assert not out.exists()


def test_channel_refuses_an_output_in_a_missing_folder(tmp_path):
    refused(command("channel", "--out", tmp_path / "absent" / "chan.spice"), "does not exist")
    assert listing(tmp_path) == []


def test_channel_writes_the_committed_netlist(tmp_path):
    result = command("channel", "--out", tmp_path / "chan.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "chan.spice").read_text() == (ROOT / "channel" / "chan_3mm.spice").read_text()


# ---- celsi.train_sweep -----------------------------------------------------------------------------

PARAMS_TT = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.mark.parametrize("args, words", [
    ([], ["no parameter file given"]),
    (["--params", "tests/cases/absent_params.json"], ["absent_params.json", "no such file"]),
    (["--params", "GARBLED"], ["parameter file", "garbled.json: corner"]),
    (["--params", PARAMS_TT, "--cases", "0"], ["number of cases", "0"]),
    (["--params", PARAMS_TT, "--jobs", "0"], ["--jobs", "0"]),
    (["--params", PARAMS_TT, "--first-seed", "-1"], ["seed", "-1"]),
    (["--params", PARAMS_TT, "--offset-sigma-mv", "-5"], ["offset's sigma"]),
    (["--params", PARAMS_TT, "--skew-sigma-ps", "nan"], ["skew's sigma"]),
    (["--params", PARAMS_TT, "--skew-bound-sigmas", "-1"], ["skew's bound"]),
    (["--offset-run", "tests/cases/absent_offset_run"], ["offset run", "no such folder"])])
def test_train_sweep_refuses_a_bad_input_and_writes_nothing(args, words, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "celsi-model-params 1", "corner": {}}')
    args = [str(garbled) if a == "GARBLED" else a for a in args]
    out = tmp_path / "sweep"
    refused(command("train_sweep", *args, "--out", out), "train_sweep:", *words)
    assert not out.exists() and listing(tmp_path) == ["garbled.json"]


@pytest.mark.parametrize("where", ["the folder", "its parent"])
def test_train_sweep_into_a_file_is_refused_before_any_case_runs(where, tmp_path):
    stray = tmp_path / "a_file"
    stray.write_text("a file in place of the sweep's folder\n")
    out = stray if where == "the folder" else stray / "sweep"
    line = refused(command("train_sweep", "--params", PARAMS_TT, "--out", out, "--cases", "1", "--jobs", "1"),
                   "train_sweep:", f"--out {out}", "not a folder")
    assert ("its parent" in line) == (where == "its parent")
    assert stray.read_text() == "a file in place of the sweep's folder\n" and listing(tmp_path) == ["a_file"]


# ---- celsi.plots -----------------------------------------------------------------------------------

@pytest.mark.parametrize("run, words", [
    (None, ["no --run given"]), ("make lane", ["names no commit"]),
    ("make lane at commit 0123abc (build/signoff/celsi.sim.lane)", None),
    ("make lane at commit 0123abc in TMP/clean/build/signoff/celsi", ["machine path TMP/clean/build/signoff/celsi"]),
    ("make layout (TMP/bin/python3 layout/rx_fe.py) at commit 0123abc", ["machine path TMP/bin/python3"]),
    ("at commit 0123abc in ~/clone", ["machine path ~/clone"])])
def test_plots_and_margins_refuse_a_run_named_by_no_commit_or_a_machine_path(run, words, tmp_path):
    # TMP: pytest's folder for the case, a machine path (the project's files name none)
    run = run and run.replace("TMP", str(tmp_path))
    words = words and [word.replace("TMP", str(tmp_path)) for word in words]
    out = tmp_path / "img"
    (tmp_path / "lane").mkdir()
    (tmp_path / "blocks").mkdir()
    given = [] if run is None else ["--run", run]
    plots = command("plots", "--lane", tmp_path / "lane", "--blocks", tmp_path / "blocks", "--out", out, *given)
    margins = command("margins", "plot", "--blocks", tmp_path / "blocks", "--out", out, *given)
    if words is None:                             # a good name: refused further on, for the empty runs
        assert "--run" not in plots.stderr and "--run" not in margins.stderr
    else:
        refused(plots, "plots:", *words)
        refused(margins, "margins:", *words)
    assert listing(out) is None


RUN = ["--run", "make lane at commit 0123abc"]


def test_plots_refuses_missing_runs_and_writes_nothing(tmp_path):
    out = tmp_path / "img"
    (tmp_path / "lane").mkdir()
    (tmp_path / "blocks").mkdir()
    refused(command("plots", "--lane", tmp_path / "absent", "--blocks", tmp_path / "blocks", "--out", out, *RUN),
            "--lane", "no such folder")
    refused(command("plots", "--lane", tmp_path / "lane", "--blocks", tmp_path / "blocks", "--out", out, *RUN),
            "data bit 0")
    refused(command("plots", "--lane", tmp_path / "lane", "--blocks", tmp_path / "blocks", "--out", out,
                    "--corner", "nokit_025C_1v80", *RUN), "nokit_025C_1v80")
    assert listing(out) is None


def test_plots_refuses_a_blocks_run_without_the_channel_or_the_training(tmp_path):
    out = tmp_path / "img"
    part = tmp_path / "lane" / "part0"
    part.mkdir(parents=True)
    names = ["time", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(rx0)", "v(xrx0.vref)"]
    rows = [" ".join(f"{(k + 1) * 1e-12 if n == 0 else 0.9:.6e}" for n in range(len(names))) for k in range(4)]
    (part / "lane.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    refused(command("plots", "--lane", tmp_path / "lane", "--blocks", blocks, "--out", out, *RUN), "S21")
    ac = blocks / "runs" / "chan_ac"
    ac.mkdir(parents=True)
    from celsi import channel
    (ac / channel.AC_FILE).write_text(" frequency s21_re s21_im\n 1e7 0.9 -0.1\n 2e7 0.8 -0.2\n")
    refused(command("plots", "--lane", tmp_path / "lane", "--blocks", blocks, "--out", out, *RUN), "training.json")
    (blocks / "training.json").write_text("{}")
    refused(command("plots", "--lane", tmp_path / "lane", "--blocks", blocks, "--out", out, *RUN), "no trace")
    assert listing(out) is None


# ---- celsi.datasheet -------------------------------------------------------------------------------

LIMITS = tomllib.loads((ROOT / "signoff" / "celsi.limits.toml").read_text())
NOT_MEASURED = {row["name"] for row in LIMITS["spec"] if row["name"].startswith(("flow_", "slack_"))}
README = "# A README\n\nBefore.\n\n<!-- results: begin -->\nold table\n<!-- results: end -->\n\nAfter.\n"


# the commit that the datasheet's cases name as their run's (tests/cases/gen_datasheet_run.py's)
CASE_COMMIT = (ROOT / "tests" / "cases" / "datasheet_run" / "commit").read_text().strip()


def write_whole_run(folder):
    """A whole run's folder, as a sign-off run lays it out: report.json, spec/values.csv and table.md with
    every locked row (one value at each corner a row is run at: 1.5 at the first, 2.5 at the second, ...;
    the flow's rows not measured), and the lane's and the blocks bench's command logs at each corner; and
    the run's commit (`commit`), as make signoff and .ci/run write it after the run."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN", "checks": []}))
    (folder / "commit").write_text(CASE_COMMIT + "\n")
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        corners = datasheet.locked_corners_of_rows()      # rx_offset's mismatch samples: typical only
        for row in LIMITS["spec"]:
            if row["name"] in NOT_MEASURED:
                continue
            for index, corner in enumerate(corners[row["name"]]):
                writer.writerow([row["name"], corner, f"{index + 1.5}", row.get("unit", ""), "schematic"])
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in LIMITS["spec"]:
        status = "not measured" if row["name"] in NOT_MEASURED else "met on the schematic"
        lines.append(f"| {row.get('about', '')} | at most 1 | 1.5 | {row.get('unit', '')} | tt_025C_1v80 | 1.5 | "
                     f"1.5 | {status} |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    for bench, figures in (("lane", datasheet.LANE_FIGURES), ("blocks", datasheet.BLOCKS_FIGURES)):
        for index, corner in enumerate(datasheet.CORNERS):
            log = spec / bench / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("".join(f"{name} = {index + 7}\n" for name, _ in figures))
    return folder


@pytest.fixture
def whole_run(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    return {"folder": write_whole_run(tmp_path / "celsi"), "readme": readme}


@pytest.mark.parametrize("verdict, line", [("SIGNOFF OPEN", "SIGNOFF OPEN"), ("PASS", "SIGNOFF PASS")])
def test_datasheet_writes_a_whole_run(verdict, line, whole_run):
    (whole_run["folder"] / "report.json").write_text(json.dumps({"verdict": verdict}))
    result = command("datasheet", whole_run["folder"], whole_run["readme"])
    assert result.returncode == 0, result.stderr
    text = whole_run["readme"].read_text()
    # the table's heading line states the run's verdict, as its last line prints it
    assert f"| Status (the run's verdict: {line}) |\n" in text and text.count("the run's verdict") == 1
    assert text.startswith("# A README\n\nBefore.\n\n<!-- results: begin -->\n") and text.endswith(
        "<!-- results: end -->\n\nAfter.\n")
    assert "old table" not in text
    # prbs (every corner): 1.5, 2.5, 3.5 at tt, ss, ff; eye_height (ss only): 1.5 in the ss column
    assert "| prbs: PRBS7 bit errors at 2 Gb/s, all eight data bits, every corner (transistors) | <= 0 bits | 1.5 | 2.5 | 3.5 |" in text
    assert "| >= 200 mV |  | 1.5 |  | met on the schematic |" in text
    assert "| flow_derate:" in text and text.count("| not measured |") == len(NOT_MEASURED)
    assert "| data bits compared | 7 | 8 | 9 |" in text
    assert "| rx_offset: " in text and "worst of 30 mismatch samples at typical (transistors) | <= 25 mV | 1.5 |  |  |" in text
    # the run is named by its command and commit, never by its folder (an absolute path of this machine)
    assert f"<!-- written by python3 -m celsi.datasheet from the run of signoff run signoff/celsi.toml at commit " \
           f"{CASE_COMMIT} -->" in text
    assert ngspice.machine_paths(text) == [] and str(whole_run["folder"]) not in text


OWN = tomllib.loads((ROOT / "signoff" / "celsi.toml").read_text())["spec"]   # signoff/celsi.toml's own rows


def add_own_rows(folder):
    """The run's values and table with each of signoff/celsi.toml's own rows (des_*) added: 20.5 at the
    first corner that it is run at, 21.5 at the second, ...; a row with a temperature of its own (des_*_cold)
    at its corner, written as signoff writes it (ss_125C_1v71 temp=-40)."""
    corners = datasheet.locked_corners_of_rows(own=True)
    with open(folder / "spec" / "values.csv", "a", newline="") as stream:
        writer = csv.writer(stream)
        for row in OWN:
            at = "".join(f" {key}={value:g}" for key, value in row.get("at", {}).items())
            for index, corner in enumerate(corners[row["name"]]):
                writer.writerow([row["name"], corner + at, f"{index + 20.5}", row.get("unit", ""), "schematic"])
    with open(folder / "spec" / "table.md", "a") as stream:
        for row in OWN:
            stream.write(f"| {row['about']} | at least 1 | 20.5 | {row.get('unit', '')} | tt_025C_1v80 | 20.5 | 20.5 "
                         f"| met on the schematic |\n")


def test_datasheet_shows_the_configurations_own_rows_that_the_run_holds(whole_run):
    assert {row["name"] for row in OWN} >= {"des_word_setup", "des_word_hold_cold"}
    add_own_rows(whole_run["folder"])
    result = command("datasheet", whole_run["folder"], whole_run["readme"])
    assert result.returncode == 0, result.stderr
    text = whole_run["readme"].read_text()
    # each own row after the locked ones, named as the project's; des_word_setup at tt, ss, ff: 20.5, 21.5, 22.5
    assert text.index("| des_word_setup (the project's row, not the specification's): ") > text.index("| prbs: ")
    assert "| >= 200 ps | 20.5 | 21.5 | 22.5 | met on the schematic |" in text
    # the cold twin, run at the slow corner alone, stands in the slow corner's column
    assert "| des_word_hold_cold (the project's row, not the specification's): " in text
    line = next(line for line in text.splitlines() if line.startswith("| des_word_hold_cold "))
    assert line.endswith("| >= 200 ps |  | 20.5 |  | met on the schematic |")
    assert text.count("(the project's row, not the specification's)") == len(OWN)


def test_datasheet_leaves_out_the_own_rows_that_the_run_lacks(whole_run):
    # a run of the locked rows alone is whole; no own row is shown
    result = command("datasheet", whole_run["folder"], whole_run["readme"])
    assert result.returncode == 0, result.stderr
    assert "the project's row" not in whole_run["readme"].read_text()


@pytest.mark.parametrize("case, words", [
    ("an own row missing at a corner", ["row des_word_setup", "ff_n40C_1v89"]),
    ("an own row of another name", ["'des_nokit'", "no locked row"]),
    ("an own row in the values, not in the table", ["row des_bits is missing"]),
])
def test_datasheet_refuses_a_broken_own_row(case, words, whole_run):
    folder = whole_run["folder"]
    add_own_rows(folder)
    if case == "an own row missing at a corner":
        _drop_matching(folder / "spec" / "values.csv", "des_word_setup,ff_n40C_1v89")
    elif case == "an own row in the values, not in the table":
        _drop_matching(folder / "spec" / "table.md", "| bits compared in des8's words, every corner")
    else:
        _replace(folder / "spec" / "values.csv", "des_bits,", "des_nokit,")
    refused(command("datasheet", folder, whole_run["readme"]), "datasheet:", *words)
    assert whole_run["readme"].read_text() == README


BROKEN_RUNS = {
    # name: (how the whole run is broken, words the line must hold)
    "no folder": (lambda f: __import__("shutil").rmtree(f), ["no such folder"]),
    "no report": (lambda f: (f / "report.json").unlink(), ["report", "no such file"]),
    "empty report": (lambda f: (f / "report.json").write_text(""), ["report", "empty"]),
    "garbled report": (lambda f: (f / "report.json").write_text("{verdict"), ["not JSON"]),
    "report without verdict": (lambda f: (f / "report.json").write_text("{}"), ["no verdict"]),
    "a partial run": (lambda f: (f / "report.json").write_text('{"verdict": "SIGNOFF PARTIAL"}'), ["PARTIAL"]),
    "a failed run": (lambda f: (f / "report.json").write_text('{"verdict": "SIGNOFF FAIL"}'),
                     ["verdict SIGNOFF FAIL", "not written"]),
    "a failed run, its verdict as a word alone": (lambda f: (f / "report.json").write_text('{"verdict": "fail"}'),
                                                  ["verdict SIGNOFF FAIL"]),
    "a verdict that is no text": (lambda f: (f / "report.json").write_text('{"verdict": null}'), ["no verdict"]),
    "a run that could not read its configuration": (lambda f: (f / "report.json").write_text('{"verdict": "ERROR"}'),
                                                    ["'ERROR'"]),
    "no commit": (lambda f: (f / "commit").unlink(), ["commit", "no such file"]),
    "an empty commit": (lambda f: (f / "commit").write_text("\n"), ["commit", "empty"]),
    "a garbled commit": (lambda f: (f / "commit").write_text("ef9818b\n"), ["'ef9818b'", "40 hexadecimal digits"]),
    "a commit of a changed tree": (lambda f: (f / "commit").write_text(CASE_COMMIT + " with uncommitted changes\n"),
                                   ["uncommitted changes", "no commit names it"]),
    "a commit that the project does not hold": (lambda f: (f / "commit").write_text("0" * 40 + "\n"),
                                                ["no commit of the project"]),
    "no values": (lambda f: (f / "spec" / "values.csv").unlink(), ["values", "no such file"]),
    "empty values": (lambda f: (f / "spec" / "values.csv").write_text(""), ["values", "empty"]),
    "values with names only": (lambda f: (f / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"),
                               ["no rows"]),
    "values without names": (lambda f: _cut_lines(f / "spec" / "values.csv", 0), ["lacks the columns"]),
    "a value missing at a corner": (lambda f: _drop_matching(f / "spec" / "values.csv", "prbs,ss_125C_1v71"),
                                    ["row prbs", "ss_125C_1v71"]),
    "a garbled value": (lambda f: _replace(f / "spec" / "values.csv", "prbs,ss_125C_1v71,2.5", "prbs,ss_125C_1v71,x"),
                        ["'x'", "not a finite number"]),
    "a ragged value line": (lambda f: _replace(f / "spec" / "values.csv", "prbs,ss_125C_1v71,2.5,bits,schematic",
                                               "prbs,ss_125C_1v71,2.5,bits,schematic,extra"), ["fields"]),
    "a row of no limits file": (lambda f: _replace(f / "spec" / "values.csv", "prbs,ss_125C", "nokit_row,ss_125C"),
                                ["nokit_row"]),
    "no table": (lambda f: (f / "spec" / "table.md").unlink(), ["table", "no such file"]),
    "empty table": (lambda f: (f / "spec" / "table.md").write_text("\n"), ["table", "empty"]),
    "a row missing from the table": (lambda f: _drop_matching(f / "spec" / "table.md",
                                                                                    "| lane energy per data bit with"),
                                     ["row energy is missing"]),
    "a machine path in a row's status": (lambda f: _replace(f / "spec" / "table.md", "| met on the schematic |",
                                                            f"| met on the schematic of {f} |"), ["machine path"]),
    "no lane log": (lambda f: (f / "spec" / "lane" / "ff_n40C_1v89" / "command.log").unlink(), ["lane", "no such file"]),
    "a figure missing from the blocks log": (lambda f: _drop_matching(
        f / "spec" / "blocks" / "tt_025C_1v80" / "command.log", "term_ohm"), ["no figure term_ohm"]),
}


def _cut_lines(path, index):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:index] + lines[index + 1:]))


def _drop_matching(path, *starts):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(starts)))


def _replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("case", list(BROKEN_RUNS))
def test_datasheet_never_writes_an_incomplete_run(case, whole_run):
    breaking, words = BROKEN_RUNS[case]
    breaking(whole_run["folder"])
    refused(command("datasheet", whole_run["folder"], whole_run["readme"]), "datasheet:", *words)
    assert whole_run["readme"].read_text() == README
    assert sorted(p.name for p in whole_run["readme"].parent.iterdir() if p.name.startswith(".")) == []


@pytest.mark.parametrize("text", ["# no markers\n", README.replace("<!-- results: end -->", ""),
                                  README + "<!-- results: begin -->\n"])
def test_datasheet_refuses_a_readme_without_one_pair_of_markers(text, whole_run):
    whole_run["readme"].write_text(text)
    refused(command("datasheet", whole_run["folder"], whole_run["readme"]), "markers")
    assert whole_run["readme"].read_text() == text



# ---- celsi.datasheet --drawn: the drawn front end's run (tests/cases/datasheet_drawn_run) -------------

DRAWN_RUN = ROOT / "tests" / "cases" / "datasheet_drawn_run"
DRAWN_README = README + "\n<!-- drawn results: begin -->\nold drawn table\n<!-- drawn results: end -->\n"


@pytest.fixture
def drawn_run(tmp_path, whole_run):
    import shutil
    shutil.copytree(DRAWN_RUN, tmp_path / "rx_fe")
    whole_run["readme"].write_text(DRAWN_README)
    return dict(whole_run, drawn=tmp_path / "rx_fe")


def test_datasheet_writes_the_drawn_run_beside_the_lanes(drawn_run):
    result = command("datasheet", drawn_run["folder"], drawn_run["readme"], "--drawn", drawn_run["drawn"])
    assert result.returncode == 0, result.stderr
    text = drawn_run["readme"].read_text()
    assert "old drawn table" not in text and "old table" not in text
    drawn = text.split("<!-- drawn results: begin -->")[1].split("<!-- drawn results: end -->")[0]
    # decision_time at each corner in the corners' order (tt 249.5, ss 333.2, ff 185.6), met
    assert "| <= 350 ps | 249.5 | 333.2 | 185.6 | met |" in drawn
    assert "| area of the drawn cell (um2; signoff's lvs figure) | 2071 |" in drawn
    assert "| wiring capacitance that the extraction adds (fF; signoff's pex figure) | 388.5 |" in drawn
    assert "rx_fe" in drawn and "prbs" not in drawn
    assert f"from the run of signoff run signoff/rx_fe.toml at commit {CASE_COMMIT} -->" in drawn
    assert ngspice.machine_paths(text) == []


DRAWN_BROKEN = {
    "no drawn report": (lambda f: (f / "report.json").unlink(), ["report", "no such file"]),
    "a partial drawn run": (lambda f: _replace(f / "report.json", '"OPEN"', '"PARTIAL"'), ["PARTIAL"]),
    "no area figure": (lambda f: _replace(f / "report.json", '"rx_fe.area_um2"', '"rx_fe.other"'),
                       ["no figure rx_fe.area_um2"]),
    "a garbled wiring figure": (lambda f: _replace(f / "report.json", "388.5", '"x"'), ["no figure rx_fe.wiring_fF"]),
    "a corner missing": (lambda f: _drop_matching(f / "spec" / "values.csv", "decision_time,ff_n40C_1v89"),
                         ["decision_time", "ff_n40C_1v89"]),
    "a lane row in the drawn run": (lambda f: _replace(f / "spec" / "values.csv", "decision_time,tt", "prbs,tt"),
                                    ["'prbs'", "no locked row"]),
    "no drawn commit": (lambda f: (f / "commit").unlink(), ["commit", "no such file"]),
}


@pytest.mark.parametrize("case", list(DRAWN_BROKEN))
def test_datasheet_never_writes_an_incomplete_drawn_run(case, drawn_run):
    breaking, words = DRAWN_BROKEN[case]
    breaking(drawn_run["drawn"])
    refused(command("datasheet", drawn_run["folder"], drawn_run["readme"], "--drawn", drawn_run["drawn"]),
            "datasheet:", *words)
    assert drawn_run["readme"].read_text() == DRAWN_README


def test_datasheet_refuses_a_readme_without_the_drawn_markers(drawn_run):
    drawn_run["readme"].write_text(README)
    refused(command("datasheet", drawn_run["folder"], drawn_run["readme"], "--drawn", drawn_run["drawn"]),
            "drawn results")
    assert drawn_run["readme"].read_text() == README
