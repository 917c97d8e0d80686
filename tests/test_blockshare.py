"""celsi.blockshare: the key of a corner's block-run inputs, the lane's record, and what the bench blocks
takes from it (or not). Every case writes its own tree, header, netlist and run folders in tmp_path, in
signoff's layout (spec/lane/CORNER/blocks beside spec/blocks/CORNER); nothing is simulated."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from celsi import blocks, blockshare

CORNER = "tt_025C_1v80"
HEADER = "* tt_025C_1v80\n.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice\n.option seed=1\n.temp 25\n.param vdd=1.8\n.param vtt=0.9\n"
CELLS = "* The cells of bench {bench}\n.subckt inv a y vdd vss\nxm1 y a vss vss nfet w=1 l=0.15\n.ends inv\n"
FIT = ["vref_below_vtt_mv = 139.32", "block_runs_wall_s = 317.36"]
TRAINING = ["training_word_clocks = 3122", "training_delay_code = 20"]


def tree(root):
    """A small project tree: a cell, a script, a build folder and Python's caches (the last two not read)."""
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "inv.spice").write_text(".subckt inv a y vdd vss\n.ends inv\n")
    (root / "celsi").mkdir()
    (root / "celsi" / "blocks.py").write_text("print('blocks')\n")
    (root / "build" / "signoff").mkdir(parents=True)
    (root / "build" / "signoff" / "run.log").write_text("a run\n")
    (root / "celsi" / "__pycache__").mkdir()
    (root / "celsi" / "__pycache__" / "blocks.cpython-311.pyc").write_bytes(b"\0compiled")
    return root


def inputs(folder, bench, header=HEADER, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells or CELLS.format(bench=bench))
    return folder / "header.spice", folder / "cells.spice"


def key_of(root, folder, bench, **changes):
    header, cells = inputs(folder, bench, **changes)
    return blockshare.inputs_key(header, cells, CORNER, 1.8, 0.9, root=root)


# ---- the key ---------------------------------------------------------------------------------------------

def test_the_key_is_the_same_for_both_benches_whose_netlists_differ_in_their_comment_only(tmp_path):
    root = tree(tmp_path / "project")
    lane = key_of(root, tmp_path / "lane", "lane")
    assert lane == key_of(root, tmp_path / "blocks", "blocks")
    assert len(lane) == 64 and int(lane, 16) >= 0


@pytest.mark.parametrize("change", ["netlist", "header", "tree", "new file", "corner"])
def test_the_key_changes_with_any_input_a_fault_could_patch(tmp_path, change):
    root = tree(tmp_path / "project")
    before = key_of(root, tmp_path / "a", "lane")
    header, cells = inputs(tmp_path / "b", "blocks")
    corner, vdd = CORNER, 1.8
    if change == "netlist":
        cells.write_text(CELLS.format(bench="blocks").replace("w=1 ", "w=0.1 "))
    elif change == "header":
        header.write_text(HEADER.replace(".option seed=1", ".option seed=2"))
    elif change == "tree":
        (root / "cells" / "inv.spice").write_text(".subckt inv a y vdd vss\n* slipped\n.ends inv\n")
    elif change == "new file":
        (root / "celsi" / "extra.py").write_text("\n")
    else:
        corner, vdd = "ss_125C_1v71", 1.71
    assert blockshare.inputs_key(header, cells, corner, vdd, 0.9, root=root) != before


def test_the_key_reads_no_build_folder_and_no_python_cache(tmp_path):
    root = tree(tmp_path / "project")
    before = key_of(root, tmp_path / "a", "lane")
    (root / "build" / "signoff" / "run.log").write_text("another run\n")
    (root / "celsi" / "__pycache__" / "blocks.cpython-311.pyc").write_bytes(b"\0other")
    (root / "celsi" / "stray.pyc").write_bytes(b"\0")
    (root / "bsim4v5.out").write_text("ngspice's warnings\n")
    assert key_of(root, tmp_path / "a", "lane") == before
    assert blockshare.tree_files(root) == ["cells/inv.spice", "celsi/blocks.py"]


def test_what_the_tree_leaves_out_is_what_gitignore_leaves_out():
    """Each .gitignore line is a folder or a file pattern that tree_files skips (a comment aside)."""
    lines = [line.strip() for line in (blockshare.ROOT / ".gitignore").read_text().splitlines()]
    patterns = [line for line in lines if line and not line.startswith("#")]
    skipped = {f"{name}/" for name in blockshare.SKIPPED_DIRS} | blockshare.SKIPPED_FILES | {"*.pyc"}
    assert set(patterns) <= skipped, sorted(set(patterns) - skipped)


def test_the_key_fails_on_a_missing_netlist_and_key_or_none_says_so(tmp_path, monkeypatch):
    header, _ = inputs(tmp_path / "a", "lane")
    root = tree(tmp_path / "p")
    with pytest.raises(OSError):
        blockshare.inputs_key(header, tmp_path / "a" / "none.spice", CORNER, 1.8, 0.9, root=root)
    # a file of the tree that can't be read (a link to nothing): no key, a note, and nothing is taken
    (root / "cells" / "gone.spice").symlink_to(root / "nowhere.spice")
    monkeypatch.setattr(blockshare, "ROOT", root)
    notes = []
    assert blockshare.key_or_none(header, header, CORNER, 1.8, 0.9, note=notes.append) is None
    assert len(notes) == 1 and "nothing shared" in notes[0] and " = " not in notes[0]
    lane, own = run_folders(tmp_path)
    lane_made(lane, "k" * 64)
    assert blockshare.take(own, CORNER, None, note=notes.append) is None and len(notes) == 1


# ---- the record and what is taken --------------------------------------------------------------------------

def run_folders(tmp_path, corner=CORNER):
    """(the lane's blocks folder, the bench blocks' folder) of one run in signoff's layout."""
    run = tmp_path / "build" / "signoff" / "celsi" / "spec"
    lane, own = run / "lane" / corner / "blocks", run / "blocks" / corner
    own.mkdir(parents=True)
    return lane, own


def lane_made(lane, key, state="done"):
    """The lane's blocks folder as fit_and_train leaves it, its record in `state`."""
    lane.mkdir(parents=True, exist_ok=True)
    (lane / "params.json").write_text('{"parameters": {}}\n')
    (lane / "training.json").write_text('{"delay_code": 20}\n')
    for name in ("runs/dac_codes", "training/sim"):
        (lane / name).mkdir(parents=True, exist_ok=True)
    (lane / "runs" / "dac_codes" / "dac_codes.log").write_text("vref = 0.7\n")
    (lane / "training" / "sim" / "results.xml").write_text("<x/>\n")
    blockshare.claim(lane, key)
    if state == "done":
        blockshare.publish(lane, key, FIT, TRAINING)
    elif state == "failed":
        blockshare.fail(lane, key, "BlocksError: block runs failed: pa_fit")


def quiet_take(own, key, notes, **wait):
    return blockshare.take(own, CORNER, key, note=notes.append, sleep=lambda s: None, **wait)


def test_a_done_record_of_the_same_key_is_taken_and_copied_like_an_own_run(tmp_path):
    lane, own = run_folders(tmp_path)
    lane_made(lane, "k" * 64)
    notes = []
    assert quiet_take(own, "k" * 64, notes) == (FIT, TRAINING)
    assert (own / "params.json").read_text() == '{"parameters": {}}\n'
    assert (own / "training.json").read_text() == '{"delay_code": 20}\n'
    assert (own / "runs" / "dac_codes" / "dac_codes.log").read_text() == "vref = 0.7\n"
    assert (own / "training" / "sim" / "results.xml").is_file()
    assert len(notes) == 1 and "copied from" in notes[0] and " = " not in notes[0]


@pytest.mark.parametrize("case, reason", [
    ("other key", "not this bench's"), ("failed", "failed (BlocksError: block runs failed: pa_fit)"),
    ("garbled", "can't be read"), ("no state", "garbled"), ("params changed", "params.json is not the file"),
    ("figures changed", "figures.json is not the file"), ("figures missing", "can't be taken"),
    ("dead lane", "ended before")])
def test_nothing_is_taken_from_a_record_that_does_not_hold(tmp_path, case, reason):
    lane, own = run_folders(tmp_path)
    lane_made(lane, "k" * 64, state="failed" if case == "failed" else "running" if case == "dead lane" else "done")
    key = "k" * 64
    if case == "other key":
        key = "j" * 64
    elif case == "garbled":
        (lane / "share.json").write_text('{"key": "kkk", "state": ')
    elif case == "no state":
        (lane / "share.json").write_text(json.dumps({"key": key}))
    elif case == "params changed":
        (lane / "params.json").write_text('{"parameters": {"x": 1}}\n')
    elif case == "figures changed":
        (lane / "figures.json").write_text('{"fit": [], "training": []}')
    elif case == "figures missing":
        (lane / "figures.json").unlink()
    notes = []
    assert quiet_take(own, key, notes, is_alive=lambda pid, start: False) is None
    assert len(notes) == 1 and notes[0].startswith("blocks: own block runs:") and reason in notes[0], notes
    assert not (own / "params.json").exists()


def test_no_record_and_a_folder_outside_signoffs_layout_take_nothing_and_say_nothing(tmp_path):
    lane, own = run_folders(tmp_path)
    notes = []
    assert quiet_take(own, "k" * 64, notes) is None
    other = tmp_path / "somewhere" / CORNER
    other.mkdir(parents=True)
    lane_made(tmp_path / "somewhere" / "lane" / CORNER / "blocks", "k" * 64)
    assert quiet_take(other, "k" * 64, notes) is None
    assert blockshare.lane_folder(own, "ss_125C_1v71") is None
    assert notes == []


def test_a_lane_folder_without_a_record_yet_is_looked_at_again_then_given_up(tmp_path):
    lane, own = run_folders(tmp_path)
    lane.parent.mkdir(parents=True)                  # signoff made the lane's folder; its record comes later
    looks, notes = [], []

    def sleep(seconds):
        looks.append(seconds)
        if len(looks) == 2:
            lane_made(lane, "k" * 64)
    assert blockshare.take(own, CORNER, "k" * 64, note=notes.append, sleep=sleep) == (FIT, TRAINING)
    assert looks == [2.0, 2.0]
    # a lane that never writes one: the bench gives up after the bounded looks and says so
    lane2, own2 = run_folders(tmp_path, "ss_125C_1v71")
    lane2.parent.mkdir(parents=True)
    looks.clear()
    assert blockshare.take(own2, "ss_125C_1v71", "k" * 64, note=notes.append, sleep=looks.append,
                           appear_polls=3) is None
    assert looks == [2.0] * 3 and "holds no record after 3 looks" in notes[-1]


def test_the_bench_waits_while_the_lane_runs_then_takes_its_result(tmp_path):
    lane, own = run_folders(tmp_path)
    lane_made(lane, "k" * 64, state="running")
    looks, notes = [], []

    def sleep(seconds):
        looks.append(seconds)
        if len(looks) == 3:
            blockshare.publish(lane, "k" * 64, FIT, TRAINING)
    found = blockshare.take(own, CORNER, "k" * 64, note=notes.append, sleep=sleep, poll_s=5.0,
                            is_alive=lambda pid, start: pid == os.getpid() and start is not None)
    assert found == (FIT, TRAINING) and looks == [5.0, 5.0, 5.0]
    assert notes[0].startswith("blocks: waiting for the lane bench") and "copied from" in notes[1]


def test_the_bench_stops_waiting_when_the_lane_ends_without_a_result(tmp_path):
    lane, own = run_folders(tmp_path)
    lane_made(lane, "k" * 64, state="running")
    there = iter([True, True, False])
    notes = []
    assert quiet_take(own, "k" * 64, notes, is_alive=lambda pid, start: next(there)) is None
    assert "ended before" in notes[-1]


def test_a_process_is_known_by_its_pid_and_its_start_time():
    start = blockshare.process_start(os.getpid())
    assert isinstance(start, int) and start > 0
    assert blockshare.alive(os.getpid(), start)
    assert not blockshare.alive(os.getpid(), start + 1)
    assert not blockshare.alive(os.getpid(), None)
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    assert blockshare.process_start(child.pid) is None


# ---- the lane's side: celsi.blocks.fit_and_train ------------------------------------------------------------

def test_the_lane_records_running_then_done_with_the_lines_the_bench_prints(tmp_path, monkeypatch):
    root = tree(tmp_path / "project")
    monkeypatch.setattr(blockshare, "ROOT", root)
    header, cells = inputs(tmp_path / "in", "lane")
    folder = tmp_path / "lane" / "blocks"
    seen = []

    def fake_fit(folder_, *args):
        seen.append(json.loads((Path(folder_) / "share.json").read_text())["state"])
        seen.append(args[-1])                                   # the lane's block runs at a time
        (Path(folder_) / "params.json").write_text("{}\n")
        return {}, Path(folder_) / "params.json", {"vref_below_vtt_mv": 139.317, "vref_reversals": 0}

    def fake_train(params_path, folder_):
        (Path(folder_) / "training.json").write_text("{}\n")
        return {"delay_code": 20}, {"training_word_clocks": 3122, "training_delay_error_steps": 0.5}
    monkeypatch.setattr(blocks, "fit", fake_fit)
    monkeypatch.setattr(blocks, "check_model", lambda path: None)
    monkeypatch.setattr(blocks, "train", fake_train)
    params_path, found, figures = blocks.fit_and_train(folder, header, cells, CORNER, 1.8, 0.9, workers=2)
    assert seen == ["running", 2] and found == {"delay_code": 20} and figures["training_word_clocks"] == 3122
    record = json.loads((folder / "share.json").read_text())
    assert record["state"] == "done"
    assert record["key"] == blockshare.inputs_key(header, cells, CORNER, 1.8, 0.9, root=root)
    assert json.loads((folder / "figures.json").read_text()) == {
        "fit": ["vref_below_vtt_mv = 139.317", "vref_reversals = 0"],
        "training": ["training_word_clocks = 3122", "training_delay_error_steps = 0.5"]}


def test_the_lane_writes_no_record_where_no_key_can_be_made(tmp_path, monkeypatch):
    monkeypatch.setattr(blockshare, "key_or_none", lambda *args, **kw: None)
    monkeypatch.setattr(blocks, "fit", lambda folder_, *args: ({}, Path(folder_) / "params.json", {"x": 1.0}))
    monkeypatch.setattr(blocks, "check_model", lambda path: None)
    monkeypatch.setattr(blocks, "train", lambda params_path, folder_: ({"delay_code": 20}, {"y": 2.0}))
    header, cells = inputs(tmp_path / "in", "lane")
    folder = tmp_path / "lane" / "blocks"
    assert blocks.fit_and_train(folder, header, cells, CORNER, 1.8, 0.9)[1] == {"delay_code": 20}
    assert not (folder / "share.json").exists()


def test_the_lane_records_a_failed_step_and_raises_it_on(tmp_path, monkeypatch):
    root = tree(tmp_path / "project")
    monkeypatch.setattr(blockshare, "ROOT", root)
    header, cells = inputs(tmp_path / "in", "lane")
    folder = tmp_path / "lane" / "blocks"

    def broken_fit(*args):
        raise blocks.BlocksError("block runs failed: pa_fit: ngspice failed")
    monkeypatch.setattr(blocks, "fit", broken_fit)
    with pytest.raises(blocks.BlocksError):
        blocks.fit_and_train(folder, header, cells, CORNER, 1.8, 0.9)
    record = json.loads((folder / "share.json").read_text())
    assert record["state"] == "failed" and "pa_fit" in record["reason"]


def test_the_bench_prints_the_lanes_lines_and_makes_no_block_run(tmp_path, monkeypatch, capsys):
    lane, own = run_folders(tmp_path)
    header, cells = inputs(own, "blocks")
    lane_made(lane, "k" * 64)
    monkeypatch.setattr(blockshare, "inputs_key", lambda *args, **kw: "k" * 64)
    monkeypatch.setattr(blocks.ngspice, "signoff_inputs", lambda: blocks.ngspice.SignoffInputs(
        own, header, cells, CORNER, 1.8, 0.9))
    monkeypatch.setattr(blocks.ngspice, "need_cells", lambda cells: None)
    checked = []
    monkeypatch.setattr(blocks, "check_model", checked.append)

    def no_runs(*args, **kw):
        raise blocks.blockruns.BlockRunError("a block run was made")
    monkeypatch.setattr(blocks.blockruns, "run_all", no_runs)
    assert blocks.main([]) == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == FIT + TRAINING
    assert checked == [own / "params.json"] and "copied from" in out.err
    # with another key the bench makes its own runs
    monkeypatch.setattr(blockshare, "inputs_key", lambda *args, **kw: "j" * 64)
    assert blocks.main([]) == 1
    assert "a block run was made" in capsys.readouterr().err
