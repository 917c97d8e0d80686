"""The repaired byte's run (celsi.lane_repair): the steering of the streams, the dead lane's compare at the
live lanes' alignment, the repair's figures and the checks of the training's result, each on inputs of known
answer; a garbled or missing input must fail."""

import subprocess
import sys

import numpy as np
import pytest

from celsi import lane, lane_repair, prbs, training

VDD = 1.8


@pytest.mark.parametrize("repair_map, lanes", [(3, [0, 1, 2, 4, 5, 6, 7, 8]), (0, [1, 2, 3, 4, 5, 6, 7, 8]),
                                               (7, [0, 1, 2, 3, 4, 5, 6, 8]), (8, [0, 1, 2, 3, 4, 5, 6, 7])])
def test_each_data_bit_is_received_on_its_lane_through_the_map(repair_map, lanes):
    assert lane_repair.data_lanes(repair_map) == lanes
    # the logic's own reading of the map (celsi.training) gives the same lanes
    assert training.data_lanes(repair_map, 9) == lanes


@pytest.mark.parametrize("repair_map", range(9))
def test_the_streams_follow_the_steering(repair_map):
    """Generator i's stream goes to data bit i's lane, the unused lane (the map's, or the spare with map
    none) carries generator 8's; every generator once."""
    generators = lane_repair.lane_generators(repair_map)
    assert sorted(generators.values()) == list(range(9))
    for bit, j in enumerate(lane_repair.data_lanes(repair_map)):
        assert generators[j] == bit
    assert generators[repair_map] == 8
    states = lane_repair.lane_states(repair_map)
    assert states[repair_map] == 0x47 == lane.DATA_STATES[8]


def test_lane_3_out_sends_data_bit_3_on_lane_4_and_bit_7_on_the_spare():
    generators = lane_repair.lane_generators(3)
    assert generators == {0: 0, 1: 1, 2: 2, 3: 8, 4: 3, 5: 4, 6: 5, 7: 6, 8: 7}
    assert lane_repair.lane_states(3)[4] == lane.DATA_STATES[3] and lane_repair.lane_states(3)[8] == lane.DATA_STATES[7]


@pytest.mark.parametrize("repair_map", [9, -1, True, 3.0, "3", None])
def test_a_map_out_of_range_is_refused(repair_map):
    with pytest.raises(lane.LaneError, match="repair map"):
        lane_repair.data_lanes(repair_map)


def words_of(stream, offset, count):
    """count received words of a stream repeating its period, starting `offset` bits in (word 0 the aligner)."""
    period = stream[:prbs.PERIOD]
    return [[int(period[(offset + 8 * w + k) % prbs.PERIOD]) for k in range(8)] for w in range(count)]


def test_errors_at_a_given_alignment_known_answers():
    stream = prbs.prbs7(200, 0x47)
    words = words_of(stream, 11, 17)
    assert lane_repair.errors_at(stream[:prbs.PERIOD], words, 11)[:2] == (0, 128)
    words[4][2] ^= 1
    words[9][7] ^= 1
    words[0][0] ^= 1                      # the aligning word is not compared
    errors, checked, ones = lane_repair.errors_at(stream[:prbs.PERIOD], words, 11)
    assert (errors, checked) == (2, 128)
    # a dead lane's constant word: every 1 of the sent bits is an error, no bit received is 1 (and the other
    # way round for a constant 1)
    expected = np.array([bit for word in words_of(stream, 11, 17)[1:] for bit in word])
    zeros = [[0] * 8] * 17
    assert lane_repair.errors_at(stream[:prbs.PERIOD], zeros, 11) == (int(expected.sum()), 128, 0)
    ones_ = [[1] * 8] * 17
    assert lane_repair.errors_at(stream[:prbs.PERIOD], ones_, 11) == (128 - int(expected.sum()), 128, 128)
    # about half: PRBS7 holds 64 ones in 127
    assert 0.35 < expected.mean() < 0.65
    # the alignment one bit off: the stream against itself shifted, about half its bits wrong
    assert lane_repair.errors_at(stream[:prbs.PERIOD], words_of(stream, 11, 17), 12)[0] > 40


@pytest.mark.parametrize("words", [[[0] * 8], [[0] * 8, [0] * 7], [[0] * 8, [0, 1, 2, 0, 0, 0, 0, 0]]])
def test_errors_at_refuses_garbled_or_too_few_words(words):
    with pytest.raises((lane.LaneError, ValueError)):
        lane_repair.errors_at(prbs.prbs7(127, 0x47), words, 0)


def test_the_dead_lane_is_read_at_the_live_lanes_common_alignment():
    streams = {j: prbs.prbs7(160, lane.DATA_STATES[j]) for j in (2, 4, 5)}
    words = {j: words_of(streams[j], 23, 6) for j in streams}
    assert lane_repair.common_alignment(streams, words, [2, 4, 5]) == 23
    words[5] = words_of(streams[5], 24, 6)
    with pytest.raises(lane.LaneError, match="differ"):
        lane_repair.common_alignment(streams, words, [2, 4, 5])
    words[5] = [[1, 1, 1, 1, 1, 1, 1, 1]] + words[5][1:]      # a first word that occurs nowhere in a PRBS7
    with pytest.raises(lane.LaneError, match="lane 5"):
        lane_repair.common_alignment(streams, words, [5])
    with pytest.raises(lane.LaneError, match="no live lane"):
        lane_repair.common_alignment(streams, words, [])


def write_part(folder, lanes, words_by_lane, t):
    """A part's lane.dat holding each lane's v(rxN) (flat) and its des8 words on a 4 ns word clock."""
    folder.mkdir(parents=True)
    rises = 1.2e-9 + np.arange(len(next(iter(words_by_lane.values())))) * lane.WORD_S
    data = {"time": t, "v(wclk)": np.where(np.mod(t - 1.2e-9, lane.WORD_S) < 2e-9, VDD, 0.0)}
    for j in lanes:
        data[f"v(rx{j})"] = np.full(t.shape, 0.9)
        for k in range(8):
            level = np.zeros(t.shape)
            for w, word in enumerate(words_by_lane[j]):
                level[t >= rises[w] - 1e-9] = VDD * word[k]
            data[f"v(dout{j}_{k})"] = level
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    (folder / "lane.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows))


def test_dead_lane_figures_from_the_parts_records(tmp_path):
    """Lane 3 dead (a constant 0 word), lanes 2 and 4 live in two parts: its errors are its sent stream's
    ones over the words after the settling time, at the live lanes' alignment."""
    t = np.arange(0.0, 90e-9, 20e-12)
    streams = {j: prbs.prbs7(200, state) for j, state in lane_repair.lane_states(3).items() if j in (2, 3, 4)}
    words = {2: words_of(streams[2], 30, 22), 4: words_of(streams[4], 30, 22), 3: [[0] * 8] * 22}
    write_part(tmp_path / "part0", [2, 3], words, t)
    write_part(tmp_path / "part1", [4], words, t)
    figures = lane_repair.dead_lane_figures(tmp_path, streams, 3, [2, 4], VDD)
    # the words read: wclk rises after SETTLE_S (9 ns) with their middle in the record: 1.2 + 4 w ns for
    # w = 2 .. 21; the first of them aligns (offset 30 + 16 bits), the other 19 are compared
    read = words_of(streams[2], 30 + 16, 20)
    assert figures["dead_lane_alignment_bits"] == 46
    expected = np.array([bit for word in words_of(streams[3], 46, 20)[1:] for bit in word])
    assert read[0] == words[2][2]
    assert figures["dead_lane_bits_checked"] == 152
    assert figures["dead_lane_bit_errors"] == int(expected.sum())
    assert figures["dead_lane_ones_pct"] == 0.0
    # a live lane's words from another alignment: refused, no figure
    words[4] = words_of(streams[4], 31, 22)
    (tmp_path / "part1" / "lane.dat").unlink()
    (tmp_path / "part1").rmdir()
    write_part(tmp_path / "part1", [4], words, t)
    with pytest.raises(lane.LaneError, match="differ"):
        lane_repair.dead_lane_figures(tmp_path, streams, 3, [2, 4], VDD)


def test_the_repair_figures_count_the_data_bits_lanes_only():
    figures = {f"bit{j}_errors": 0 for j in range(9)}
    figures.update({f"bit{j}_bits_checked": 1024 for j in range(9)})
    figures["bit3_errors"] = 500                 # the dead lane: not a data bit's
    figures["bit8_errors"] = 2                   # data bit 7's lane through map 3
    figures["bit4_errors"] = 1                   # data bit 3's
    found = lane_repair.repair_figures(figures, 3)
    assert found["repair_bit_errors"] == 3 and found["repair_bits_checked"] == 8 * 1024
    assert found["data_bit3_lane"] == 4 and found["data_bit3_errors"] == 1
    assert found["data_bit7_lane"] == 8 and found["data_bit7_errors"] == 2
    with pytest.raises(KeyError):
        lane_repair.repair_figures({"bit0_errors": 0}, 3)


def result(repair_map=3, repaired=True, repair_error=False, spare_dead=False, codes=9):
    return {"vref_codes": [31] * codes, "delay_code": 15, "setting": 0,
            "repair": {"map": repair_map, "repaired": repaired, "repair_error": repair_error, "spare_dead": spare_dead}}


def test_a_training_that_repaired_the_dead_lane_is_taken():
    repair_map, flags, codes = lane_repair.check_repair(result(), 3)
    assert repair_map == 3 and flags == {"repaired": 1, "repair_error": 0, "spare_dead": 0} and codes == [31] * 9


@pytest.mark.parametrize("found, words", [
    (result(repair_map=8), "map 8"), (result(repair_map=4), "map 4"), (result(repaired=False), "repaired 0"),
    (result(repair_error=True), "repair error 1"), (result(spare_dead=True), "spare dead 1"),
    (result(codes=8), "8 Vref codes"), ({"vref_codes": [31] * 9}, "no repair"),
    ({"vref_codes": [31] * 9, "repair": {"map": 3}}, "no 'repaired'"), (result(repair_map="3"), "repair map")])
def test_a_training_that_did_not_repair_the_dead_lane_is_refused(found, words):
    with pytest.raises(lane.LaneError, match=words):
        lane_repair.check_repair(found, 3)


def command(*args, env=None):
    return subprocess.run([sys.executable, "-m", "celsi.lane_repair", *args], capture_output=True, text=True,
                          env=env, cwd=lane.ROOT, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("args, words", [(["--dead", "8"], "--dead 8"), (["--dead", "-1"], "--dead -1"),
                                         (["--words", "3"], "--words 3"), ([], "signoff's environment")])
def test_bad_inputs_are_one_line_before_any_run(args, words, tmp_path):
    env = {name: value for name, value in __import__("os").environ.items() if not name.startswith("SIGNOFF_")}
    found = command(*args, env=env)
    assert found.returncode == 1 and found.stdout == ""
    assert found.stderr.count("\n") == 1 and words in found.stderr and "Traceback" not in found.stderr


def test_make_lane_repair_runs_the_repair_on_a_signoff_sim_folders_header_and_netlist(tmp_path):
    """make -n lane-repair in a copy of the Makefile (no run folder there): the blocks bench's sim run at tt
    first, then the repair on its header and netlist with signoff's variables set, lane 3 dead by default,
    two block runs at a time and none at the idle priority, its log in build/lane_repair.txt."""
    import shutil
    shutil.copy(lane.ROOT / "Makefile", tmp_path / "Makefile")
    def dry(*variables):
        found = subprocess.run(["make", "--no-print-directory", "-n", "lane-repair", "PYTHON=python3", *variables],
                               cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert found.returncode == 0, found.stdout + found.stderr
        return found.stdout
    text = dry()
    sim = "build/signoff/celsi.sim.blocks/spec/blocks/tt_025C_1v80"
    assert text.index(f"signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80") < text.index("celsi.lane_repair")
    assert f"SIGNOFF_HEADER={tmp_path}/{sim}/header.spice" in text
    assert f"SIGNOFF_NETLIST={tmp_path}/{sim}/cells.spice" in text and "SIGNOFF_CORNER=tt_025C_1v80" in text
    assert f"SIGNOFF_DIR={tmp_path}/build/lane_repair" in text
    assert "CELSI_LANE_BLOCK_WORKERS=2 CELSI_BLOCK_IDLE_WORKERS=0" in text
    assert "python3 -m celsi.lane_repair --dead 3 2>&1 | tee build/lane_repair.txt" in text
    assert "--dead 5 " in dry("LANE_REPAIR_DEAD=5")
    other = dry("LANE_REPAIR_SIM=build/signoff/celsi.sim.lane/spec/lane/tt_025C_1v80")
    assert f"SIGNOFF_NETLIST={tmp_path}/build/signoff/celsi.sim.lane/spec/lane/tt_025C_1v80/cells.spice" in other


def test_the_run_trains_with_the_lane_dead_then_steers_and_opens_it(tmp_path, monkeypatch, capsys):
    """main's steps with the block runs, the training and the transistor run stood in for: the training
    is asked for lane 5 dead as open; the lane runs on its nine codes with lane 5's microbump open, the
    streams through map 5, the rows over the eight data bits' lanes, lane 5 unread; the figures printed."""
    from test_commands import all_cells_but, header_text
    from celsi import blocks
    (tmp_path / "run").mkdir()
    (tmp_path / "header.spice").write_text(header_text("tt_025C_1v80", named=True))
    (tmp_path / "cells.spice").write_text(all_cells_but())
    env = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt_025C_1v80",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_VTT": "0.9"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    asked = {}
    monkeypatch.setattr(blocks, "fit", lambda *args: (None, tmp_path / "params.json", {}))
    monkeypatch.setattr(blocks, "check_model", lambda path: None)
    codes = [30, 31, 32, 33, 0, 34, 35, 36, 37]

    def train(params_path, folder, wclk_phase_ns=None, bits=8, dead=None):
        asked.update(dead=dead, bits=bits, phase=wclk_phase_ns)
        return {"vref_codes": codes, "delay_code": 14, "setting": 0, "word_clocks": 3500,
                "timeouts": {"bits": [0] * 5 + [1] + [0] * 3},
                "repair": {"map": 5, "repaired": True, "repair_error": False, "spare_dead": False}}
    monkeypatch.setattr(training, "train", train)
    monkeypatch.setattr(lane, "slicer_lags", lambda path: {"e": 40e-12, "o": 40e-12})

    def run(folder, cells, header, vdd, vtt, vref_codes, trim, words, parts, lags, setting, **named):
        asked.update(vref_codes=vref_codes, trim=trim, parts=parts, **named)
        figures = {f"bit{j}_errors": j for j in range(9)}
        figures.update({f"bit{j}_bits_checked": 1024 for j in range(9)})
        return figures, {j: prbs.prbs7(160, state) for j, state in named["states"].items()}
    monkeypatch.setattr(lane, "run", run)
    monkeypatch.setattr(lane_repair, "dead_lane_figures", lambda folder, streams, dead, live, vdd: {
        "dead_lane": dead, "dead_lane_bit_errors": 520, "dead_lane_bits_checked": 1024})
    assert lane_repair.main(["--dead", "5"]) == 0
    assert asked["dead"] == {5: "open"} and asked["bits"] == 9 and asked["phase"] == training.MODEL_PHASE
    assert (tmp_path / "run" / "blocks" / "training.json").is_file()
    assert asked["vref_codes"] == dict(enumerate(codes)) and asked["trim"] == 14 and asked["parts"] == lane.PARTS
    assert asked["opened"] == (5,) and asked["unread"] == (5,) and asked["rows"] == [0, 1, 2, 3, 4, 6, 7, 8]
    assert asked["states"][5] == 0x47 and asked["states"][6] == lane.DATA_STATES[5]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # each data bit's errors are its lane's (bit j's errors = j here): 0+1+2+3+4+6+7+8
    assert printed["repair_bit_errors"] == "31" and printed["repair_bits_checked"] == "8192"
    assert printed["repair_map"] == "5" and printed["repair_repaired"] == "1" and printed["repair_error"] == "0"
    assert printed["data_bit5_lane"] == "6" and printed["dead_lane_bit_errors"] == "520"
    assert printed["training_word_clocks"] == "3500" and printed["training_flagged_lanes"] == "1"


def test_a_training_that_did_not_repair_stops_the_run_before_the_lane(tmp_path, monkeypatch, capsys):
    from test_commands import all_cells_but, header_text
    from celsi import blocks
    (tmp_path / "run").mkdir()
    (tmp_path / "header.spice").write_text(header_text("tt_025C_1v80", named=True))
    (tmp_path / "cells.spice").write_text(all_cells_but())
    for name, value in {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt_025C_1v80",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_VTT": "0.9"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(blocks, "fit", lambda *args: (None, tmp_path / "params.json", {}))
    monkeypatch.setattr(blocks, "check_model", lambda path: None)
    monkeypatch.setattr(training, "train", lambda params_path, folder, **named: {
        "vref_codes": [31] * 9, "delay_code": 14, "setting": 0, "word_clocks": 3600, "timeouts": {"bits": [0] * 9},
        "repair": {"map": 8, "repaired": False, "repair_error": True, "spare_dead": False}})
    monkeypatch.setattr(lane, "run", lambda *args, **named: pytest.fail("the lane ran on a failed repair"))
    assert lane_repair.main([]) == 1
    found = capsys.readouterr()
    assert found.out == "" and "ended with map 8" in found.err and found.err.count("\n") == 1
