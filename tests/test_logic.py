"""Tests of the logic (rtl/) and of its bench's pieces: the RTL blocks against Python references in
Icarus (benches/cocotb/test_units.py), the lane emulation's bit packing, the emulations' words against
slot-by-slot and bit-list references, the case files of the logic bench (model and window-table cases),
its checks of a case's result, the reset test's list of output ports against the top's declaration,
and the bench's runs on one build of the logic."""

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "cocotb"))

from celsi import logic_bench, training   # noqa: E402


def run_unit(tmp_path, toplevel, sources, testcase, harness=()):
    """Build `toplevel` from `sources` (rtl/ file names) and `harness` (benches/cocotb/ file names) in
    Icarus and run one test of test_units."""
    from cocotb_tools.runner import get_runner
    if str(ROOT / "benches" / "cocotb") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches" / "cocotb"))
    runner = get_runner("icarus")
    files = [ROOT / "rtl" / s for s in sources] + [ROOT / "benches" / "cocotb" / h for h in harness]
    runner.build(sources=files, hdl_toplevel=toplevel,
                 build_args=["-g2012"], build_dir=tmp_path / "sim_build", always=True)
    xml = runner.test(hdl_toplevel=toplevel, test_module="test_units", testcase=testcase,
                      build_dir=tmp_path / "sim_build", test_dir=tmp_path)
    failed = training._failed_tests(xml)
    assert not failed, f"{testcase} failed; see {tmp_path}"


def test_prbs_generator_matches_python_reference(tmp_path):
    run_unit(tmp_path, "prbs7_gen16", ["prbs7_gen16.sv"], "prbs_gen")


def test_prbs_checker_counts_known_errors(tmp_path):
    run_unit(tmp_path, "prbs7_chk16", ["prbs7_chk16.sv"], "prbs_chk")


def test_error_counts_never_zero_for_a_dead_bit(tmp_path):
    run_unit(tmp_path, "prbs_count_tb", ["prbs7_chk16.sv", "celsi_regs.sv", "clk_gate.sv"], "prbs_count",
             harness=["prbs_count_tb.sv"])


def test_clock_gate_passes_whole_pulses_on_enable(tmp_path):
    run_unit(tmp_path, "clk_gate", ["clk_gate.sv"], "clk_gate")


def test_crossing_keeps_order_at_every_phase(tmp_path):
    run_unit(tmp_path, "rx_cdc_fifo", ["rx_cdc_fifo.sv", "reset_sync.sv"], "fifo_phase")


def test_point_engine_counts_its_window_only(tmp_path):
    run_unit(tmp_path, "train_point", ["train_point.sv"], "train_point")


def test_transmit_order_low_half_first(tmp_path):
    run_unit(tmp_path, "tx_16to8", ["tx_16to8.sv"], "tx_order")


def test_receive_slip_known_answer(tmp_path):
    run_unit(tmp_path, "rx_8to16", ["rx_8to16.sv"], "rx_slip")


def test_emulation_packing_known_answer():
    import lane_emul
    words = [[1, 0, 0, 0, 0, 0, 0, 0]] + [[0] * 8] * 6 + [[0, 0, 0, 0, 0, 0, 0, 1]]
    value = lane_emul.pack_words(words)
    assert value == (1 << 0) | (1 << (8 * 7 + 7))
    assert lane_emul.word_bits(value, 0).tolist() == words[0]
    assert lane_emul.word_bits(value, 7).tolist() == words[7]
    assert lane_emul.unpack_codes((5 << 6) | 63, 6)[:2] == [63, 5]
    with pytest.raises(lane_emul.EmulationError):
        lane_emul.pack_words([[1, 0, 1]])
    # every bit's word at once: the same map, bit 0 of bit b's word at bit 8 b of the bus
    value = 0x80_01_00_00_00_00_C3_05
    rows = lane_emul.word_bits_all(value)
    assert rows.shape == (8, 8)
    assert rows[0].tolist() == [1, 0, 1, 0, 0, 0, 0, 0] and rows[1].tolist() == [1, 1, 0, 0, 0, 0, 1, 1]
    assert rows[6].tolist() == [1, 0, 0, 0, 0, 0, 0, 0] and rows[7].tolist() == [0] * 7 + [1]
    assert [lane_emul.word_bits(value, b).tolist() for b in range(8)] == rows.tolist()
    assert lane_emul.pack_word_array(rows) == value == lane_emul.pack_words(rows.tolist())
    assert lane_emul.pack_word_array(np.array(words)) == (1 << 0) | (1 << (8 * 7 + 7))
    for bad in (np.full((8, 8), 2), np.zeros((8, 3), int), np.zeros(8, int), -np.ones((8, 8), int)):
        with pytest.raises(lane_emul.EmulationError):
            lane_emul.pack_word_array(bad)


def _des8_reference(emu, clke_s, code):
    """des8's word slot by slot, each slot's instant from slot_time, as LaneEmulator.des8_word describes it."""
    import lane_emul
    words = []
    for bit in range(8):
        word = []
        for m in range(8):
            edge = clke_s - 4e-9 + m * lane_emul.UI_S
            best, best_dt = None, None
            for n in emu.times.slots_near(bit, code, emu.t0_s, edge):
                if n <= emu.last_slot[bit] or n < 0 or n >= emu.n_pushed:
                    continue
                t = emu.slot_time(bit, n)
                if best is None or abs(t - edge) < best_dt:
                    best, best_dt = n, abs(t - edge)
            if best is None or best_dt > lane_emul.UI_S / 2:
                word.append(emu.last_bit[bit])
                continue
            emu.last_slot[bit] = best
            emu.last_bit[bit] = int(emu.decisions[bit, best])
            word.append(emu.last_bit[bit])
        words.append(word)
    return lane_emul.pack_words(words)


def test_lane_emulation_words_match_the_slot_by_slot_reference():
    """LaneEmulator's des8 words (all edges of all bits at once, then the edges whose nearest slot is not
    a later one taken one by one) against the slot-by-slot reference, on the bench's model: the delay
    code changing often (the lag grows and shrinks: a slot taken twice or skipped), the word's edges at
    times a clk_e period off the grid, the launch moved once as at des_div's first release."""
    import random
    import lane_emul
    case = json.loads((ROOT / "tests" / "cases" / "logic_skew_offset_a.json").read_text())
    emus = [lane_emul.LaneEmulator(None, training.make_model(logic_bench.PARAMS_PATH, case["offsets_v"],
                                                             case["skews_s"], 1), wclk_phase_ns=1.625)
            for _ in range(2)]
    rng = random.Random(3)
    delay, vref, stood_in = 16, [32] * 8, 0
    for k in range(360):
        if rng.random() < 0.3:
            delay = rng.randrange(32)
        if rng.random() < 0.05:
            vref = [rng.randrange(24, 40) for _ in range(8)]
        ser = rng.getrandbits(64)
        for emu in emus:
            emu.push_word(4e-9 * (k + 3), ser, vref, delay)
        if k == 20:
            for emu in emus:
                emu.t0_s += 0.37e-9
        if k >= 24:
            code = emus[0].delay_code
            clke = emus[0].times.clke_phase_s(code, emus[0].t0_s) + (k - 10) * 4e-9 + (rng.random() < 0.05) * 1e-9
            before = list(emus[0].last_slot)
            want = _des8_reference(emus[0], clke, code)
            got = emus[1].des8_word(clke, code)
            assert got == want, k
            assert emus[1].last_slot == emus[0].last_slot and emus[1].last_bit == emus[0].last_bit, k
            stood_in += sum(emus[0].last_slot[b] - before[b] != 8 for b in range(8))
    assert stood_in > 20          # the slots taken twice or skipped were met, not only the plain words


def _loopback_reference_push(lb, t, ser, codes, delay, streams):
    """TableLoopback's decisions of one word as lists of bits (table_loop's module docstring), into streams."""
    import table_loop
    offsets = [table_loop.LAUNCH_S + k * table_loop.UI_S + table_loop.DECIDE_S for k in range(8)]
    slip = 0
    if lb.prev_delay is not None and (lb.prev_delay < table_loop.SLIP_AT) != (delay < table_loop.SLIP_AT):
        slip = 1 if delay >= table_loop.SLIP_AT else -1
    lb.prev_delay = delay
    times = [t + o for o in offsets]
    for bit in range(8):
        dac = lb.dacs[bit]
        dac.set(codes[bit], t)
        sent = (ser >> (8 * bit)) & 0xFF
        if lb.modes[bit] is not None:
            got = table_loop.decide_word(sent, None, lb.rng, lb.modes[bit])
        else:
            row = lb.probs[0][bit][delay]                 # setting 0 (the table gives one for every setting)
            probs = [row[dac.code(tk)] for tk in times]
            got = table_loop.decide_word(sent, probs, lb.rng)     # a settled word draws as one number would
        bits = [(got >> k) & 1 for k in range(8)]
        streams[bit].extend(bits[:1] + bits if slip > 0 else bits[1:] if slip < 0 else bits)
    lb.decided_at.extend(times[:1] + times if slip > 0 else times[1:] if slip < 0 else times)


def test_loopback_words_match_a_bit_list_reference():
    """TableLoopback's streams (each bit's decisions as the bits of one integer, dropped behind the read
    position) against lists of bits, on a table with an edge band and on one with dead bits: the words
    read, the random draws made (one generator, in bit order), with slips both ways and the Vref codes
    changing while the DAC settles."""
    import random
    import lane_emul
    import table_loop
    for name in ("logic_table_edge_lens_both", "logic_table_dead_mix"):
        table = json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())["table"]
        ref, new = (table_loop.TableLoopback(None, table, seed=1, wclk_phase_ns=1.625) for _ in range(2))
        streams = [[] for _ in range(8)]
        rng = random.Random(5)
        delay, codes, read, slips = 16, [32] * 8, None, 0
        for k in range(700):
            if rng.random() < 0.05:
                delay = rng.randrange(32)
            if rng.random() < 0.1:
                codes = [rng.randrange(64) for _ in range(8)]
            ser = rng.getrandbits(64)
            before = len(ref.decided_at)
            _loopback_reference_push(ref, 4e-9 * (k + 1), ser, codes, delay, streams)
            new.push_word(4e-9 * (k + 1), ser, codes, delay)
            slips += len(ref.decided_at) - before != 8
            assert new.decided_at == ref.decided_at
            if k == 10 or (k > 10 and rng.random() < 0.01):       # a release: read from near the end
                read = new.read = len(ref.decided_at) - 12
            if k > 10:
                assert new.take_word() == lane_emul.pack_words([s[read:read + 8] for s in streams]), (name, k)
                read += 8
        assert ref.rng.getstate() == new.rng.getstate()
        assert slips > 10


def test_reset_port_list_matches_the_top():
    import test_celsi_lane
    text = (ROOT / "rtl" / "celsi_logic.sv").read_text()
    start = text.index("module celsi_logic")
    header = text[start:text.index(");", start)]
    outputs = re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header)
    assert sorted(outputs) == sorted(test_celsi_lane.OUTPUT_PORTS)


def test_case_files_are_valid_and_name_an_out_of_range_case():
    cases = sorted((ROOT / "tests" / "cases").glob("logic_*.json"))
    assert len(cases) >= 3
    loaded = [logic_bench.load_case(p) for p in cases]
    assert any(c["out_of_range_bits"] for c in loaded), "no case with an offset beyond the DAC's reach"
    for c in loaded:
        if c["kind"] == "model":
            assert len(set(c["offsets_v"])) > 1 and len(set(c["skews_s"])) > 1, f"{c['name']}: equal bits"


def test_garbled_case_is_refused(tmp_path):
    bad = tmp_path / "logic_bad.json"
    bad.write_text(json.dumps({"name": "x", "about": "", "offsets_v": [0] * 7, "skews_s": [0] * 8,
                               "out_of_range_bits": []}))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(bad)
    bad.write_text("{not json")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(bad)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(tmp_path / "missing.json")


def _result(delay=15, vref=None, flags=None, centre=15.0, no_common=False, run_length=24, phase=1.625,
            errors=None, dead=()):
    vref = [31] * 8 if vref is None else vref
    return {"finished": True, "word_clocks": 1200, "setting": 0, "sweep_setting": 0,
            "timeouts": {"delay_loop": False, "vref_loop": False, "align_loop": False,
                         "bits": [False] * 8 if flags is None else flags},
            "training_delay_error_steps": abs(delay - centre), "delay_code": delay, "delay_centre": centre,
            "vref_codes": vref, "vref_centres": [31.5] * 8, "slips": [8] * 8, "eye_cut": False,
            "min_window": [0] * 4 + [48] * 24 + [0] * 4,
            "no_common": no_common, "wclk_phase_ns": phase,
            "best_run": {"start": 4, "length": run_length, "min_window": 48},
            "prbs": {"checker_errors": [0] * 8 if errors is None else errors,
                     "reference": [{"errors": 0, "checked": 900}] * 8},
            "latency_by_bit": [4] * 8, "tx_take_off_edges_ns": [],
            "dead_bits": list(dead),
            "held_out": {"setting": 0, "delay_centre": centre, "vref_centres": [31.5] * 8}}


def test_case_checks_known_answers():
    case = {"name": "t", "out_of_range_bits": []}
    assert logic_bench.case_failures(case, _result()) == []
    assert len(logic_bench.case_failures(case, _result(delay=17))) == 1      # 2 steps off
    assert len(logic_bench.case_failures(case, _result(vref=[31] * 7 + [34]))) == 1
    flags = [False] * 5 + [True] + [False] * 2
    assert len(logic_bench.case_failures(case, _result(flags=flags))) == 1   # a bit flagged wrongly
    oor = {"name": "t", "out_of_range_bits": [5]}
    dead5 = [0] * 5 + [1024] + [0] * 2                                       # bit 5 dead: 16 a word
    r = _result(flags=flags, errors=dead5)
    r["dead_bits"] = [5]
    assert logic_bench.case_failures(oor, r) == []
    r = _result(errors=dead5)
    r["dead_bits"] = [5]
    assert len(logic_bench.case_failures(oor, r)) == 1                     # its flag missing


def test_case_checks_the_dead_verdict():
    oor = {"name": "t", "out_of_range_bits": [2, 5]}
    flags = [i in (2, 5) for i in range(8)]
    dead = [0, 0, 1024, 0, 0, 1024, 0, 0]
    r = _result(flags=flags, errors=dead)
    r["dead_bits"] = [5, 2]
    assert logic_bench.case_failures(oor, r) == []                         # in either order
    for wrong in ([5], [2, 5, 6], []):
        r["dead_bits"] = wrong
        found = logic_bench.case_failures(oor, r)
        assert len(found) == 1 and "dead bits" in found[0], (wrong, found)
    del r["dead_bits"]                                                       # not read: a failure
    assert any("no dead bits" in f for f in logic_bench.case_failures(oor, r))


def test_case_checks_the_16to8_stages_take_edges():
    case = {"name": "t", "out_of_range_bits": []}
    r = _result()
    r["tx_take_off_edges_ns"] = [1252.0, 1260.0]
    found = logic_bench.case_failures(case, r)
    assert len(found) == 1 and "on 2 clk250 edges" in found[0] and "1252.0 ns" in found[0]
    del r["tx_take_off_edges_ns"]                                            # not watched: a failure, not a pass
    assert len(logic_bench.case_failures(case, r)) == 1
    r["tx_take_off_edges_ns"] = "none"
    assert len(logic_bench.case_failures(case, r)) == 1


def test_the_16to8_stages_take_is_judged_on_the_middle_edges_only():
    import lane_emul
    low, high, word = 0x11, 0x22, (0x33, 0x44)
    # a middle edge (4 ns after clk125's) moves high into low and holds high: no finding
    assert not lane_emul.tx_take_off_edge(1252.0, (low, high), (high, high))
    # the same edge taking a new word, or swapping the halves (low and high in the other order), is one
    assert lane_emul.tx_take_off_edge(1252.0, (low, high), word)
    assert lane_emul.tx_take_off_edge(1252.0, (low, high), (high, low))
    assert lane_emul.tx_take_off_edge(1252.0, (high, low), (high, high))
    # on clk125's own edges (every 8 ns from 0) the stage takes the next word
    assert not lane_emul.tx_take_off_edge(1256.0, (low, high), word)
    assert not lane_emul.tx_take_off_edge(0.0, (low, high), word)
    # a clk125 period of 4 ns would make every clk250 edge coincident: the period is the bench's, 8 ns
    assert lane_emul.tx_take_off_edge(1252.0, (low, high), word, clk125_period_ns=8.0)
    assert not lane_emul.tx_take_off_edge(1252.0, (low, high), word, clk125_period_ns=4.0)


def test_case_checks_a_flagged_bit_counts_errors():
    oor = {"name": "t", "out_of_range_bits": [5]}
    flags = [False] * 5 + [True] + [False] * 2
    assert logic_bench.case_failures(oor, _result(flags=flags, errors=[0] * 5 + [1] + [0] * 2, dead=[5])) == []
    assert len(logic_bench.case_failures(oor, _result(flags=flags, dead=[5]))) == 1    # the dead bit reads 0
    dead = {"name": "t", "out_of_range_bits": list(range(8))}
    r = _result(flags=[True] * 8, errors=[0, 7, 0, 7, 7, 7, 7, 0], dead=range(8))   # every bit dead, three at 0
    r["delay_centre"] = None
    assert len(logic_bench.case_failures(dead, r)) == 3
    wrong = {"name": "t", "out_of_range_bits": []}                           # a live bit flagged wrongly,
    assert len(logic_bench.case_failures(wrong, _result(flags=flags))) == 1  # 0 errors: one failure only


def test_case_checks_bits_that_the_dacs_end_cuts():
    cut = {"name": "t", "out_of_range_bits": [], "vref_cut_bits": [3]}
    flags = [i == 3 for i in range(8)]
    # flagged, not dead, left at code 32 where it may pass (0 errors): no failure
    assert logic_bench.case_failures(cut, _result(flags=flags, vref=[31, 31, 31, 32, 31, 31, 31, 31])) == []
    found = logic_bench.case_failures(cut, _result())                        # not flagged
    assert len(found) == 1 and "flagged bits [], expected [3]" in found[0]
    found = logic_bench.case_failures(cut, _result(flags=flags, dead=[3]))   # flagged, but read dead
    assert len(found) == 1 and "dead bits" in found[0]
    both = {"name": "t", "out_of_range_bits": [5], "vref_cut_bits": [3]}     # beside a dead bit
    flags = [i in (3, 5) for i in range(8)]
    errors = [0] * 5 + [1024] + [0] * 2
    assert logic_bench.case_failures(both, _result(flags=flags, errors=errors, dead=[5])) == []
    assert len(logic_bench.case_failures(both, _result(flags=flags, dead=[5]))) == 1   # the dead bit at 0


def test_case_checks_bits_that_the_dacs_end_cuts_against_the_others_without_them():
    cut = {"name": "t", "out_of_range_bits": [], "vref_cut_bits": [3]}
    flags = [i == 3 for i in range(8)]
    vref = [31, 31, 31, 32, 31, 31, 31, 31]

    def run(setting=0, centre=15.0, centres=None):
        r = _result(flags=flags, vref=vref)
        r["held_out"] = {"setting": setting, "delay_centre": centre,
                         "vref_centres": [31.5] * 8 if centres is None else centres}
        return logic_bench.case_failures(cut, r)
    assert run() == []
    found = run(setting=2)                                       # the others train setting 2 without it
    assert len(found) == 1 and "trim setting 0, without the cut bits the sweep's rule picks 2" in found[0]
    assert len(run(centre=17.0)) == 1 and len(run(centre=16.0)) == 0 and len(run(centre=13.0)) == 1
    found = run(centres=[31.5] * 6 + [33.5, 31.5])               # bit 6 two steps off its centre
    assert len(found) == 1 and "bit 6" in found[0]
    found = run(centres=[31.5] * 3 + [None] + [31.5] * 4)        # the cut bit's own centre is not asked
    assert found == []
    found = run(centres=[None] + [31.5] * 7)                     # a trained bit with no centre there
    assert len(found) == 1 and "bit 0" in found[0]
    r = _result(flags=flags, vref=vref)
    del r["held_out"]                                            # no reference: a failure
    assert logic_bench.case_failures(cut, r) == ["the run gives no reference without the cut bits (held_out)"]


def _load_written(case, folder):
    path = folder / "logic_written.json"
    path.write_text(json.dumps(case))
    return logic_bench.load_case(path)


def test_cut_bits_of_a_table_case_are_held_to_its_table(tmp_path):
    good = json.loads((ROOT / "tests" / "cases" / "logic_table_vref_cut.json").read_text())
    assert _load_written(good, tmp_path)["vref_cut_bits"] == [1, 2, 6]
    for wrong in ([1, 2], [1, 2, 4, 6], []):
        with pytest.raises(logic_bench.BenchError, match="vref_cut_bits"):
            _load_written(dict(good, vref_cut_bits=wrong), tmp_path)
    with pytest.raises(logic_bench.BenchError, match="both"):
        _load_written(dict(good, vref_cut_bits=[1, 2, 6], out_of_range_bits=[2]), tmp_path)
    with pytest.raises(logic_bench.BenchError):
        _load_written(dict(good, vref_cut_bits="1"), tmp_path)
    model = json.loads((ROOT / "tests" / "cases" / "logic_offset_cut.json").read_text())
    assert _load_written(model, tmp_path)["vref_cut_bits"] == [3]
    with pytest.raises(logic_bench.BenchError, match="expect_no_common"):
        _load_written(dict(model, expect_no_common=True, expect_flagged_bits=[3]), tmp_path)


def test_table_cases_name_their_generator_and_their_dead_bits():
    cases = sorted((ROOT / "tests" / "cases").glob("logic_table_*.json"))
    assert len(cases) >= 14
    loaded = [logic_bench.load_case(p) for p in cases]
    for c in loaded:
        assert c["kind"] == "table" and c["generator"] == "tests/cases/gen_logic_cases.py", c["name"]
    names = {c["name"] for c in loaded}
    for needed in ("vref_high", "vref_low", "vref_mid", "narrow", "gap", "hole", "eye_start", "eye_middle",
                   "eye_end", "flat24", "lens24", "stuck", "dead", "win2", "win2_off", "win3", "skew_common",
                   "skew_split", "skew_one_out", "retrain_flat", "retrain_edge_lens", "dead_mix",
                   "dead_mix_b", "edge_flat_both_r64", "edge_lens_both_r256"):
        assert f"logic_table_{needed}" in names
    for shape in ("flat", "lens", "gap", "narrow", "hole"):
        for axis in ("vref", "delay", "both"):
            assert f"logic_table_edge_{shape}_{axis}" in names
    assert any(c["out_of_range_bits"] and len(c["out_of_range_bits"]) < 8 for c in loaded)
    rates = {c["table"].get("edge_error_rate") for c in loaded}
    assert {1 / 64, 1 / 128, 1 / 256} <= rates
    assert any(c["retrain"] for c in loaded) and any(c["expect_no_common"] for c in loaded)


def test_table_case_with_a_wrong_dead_list_is_refused(tmp_path):
    good = json.loads((ROOT / "tests" / "cases" / "logic_table_one_dead.json").read_text())
    bad = dict(good, out_of_range_bits=[])
    path = tmp_path / "logic_bad.json"
    path.write_text(json.dumps(bad))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(path)
    bad = dict(good, table={"windows": good["table"]["windows"][:7]})
    path.write_text(json.dumps(bad))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(path)
    bad = dict(good)
    del bad["generator"]
    path.write_text(json.dumps(bad))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(path)


def test_expected_eye_cut_known_answers():
    m = [0] * 32
    m[0:5] = [40] * 5
    assert logic_bench.expected_eye_cut(m)                       # run at 0..4
    m = [0] * 32
    m[27:32] = [40] * 5
    assert logic_bench.expected_eye_cut(m)                       # run at 27..31
    m = [0] * 32
    m[0:5] = [30] * 5
    m[10:15] = [40] * 5
    assert not logic_bench.expected_eye_cut(m)                   # the larger m's run is inside
    m = [10] * 32
    m[3] = 20
    assert not logic_bench.expected_eye_cut(m)
    assert not logic_bench.expected_eye_cut([0] * 32)


def test_case_checks_lock_and_all_flagged():
    case = {"name": "t", "out_of_range_bits": []}
    r = _result()
    r["prbs"]["locked"] = [True] * 7 + [False]
    r["prbs"]["losses_of_lock"] = [0] * 8
    assert len(logic_bench.case_failures(case, r)) == 1
    r = _result()
    r["prbs"]["locked"] = [True] * 8
    r["prbs"]["losses_of_lock"] = [0, 2] + [0] * 6
    assert len(logic_bench.case_failures(case, r)) == 1
    dead = {"name": "t", "out_of_range_bits": list(range(8))}
    r = _result(flags=[True] * 8, errors=[1024] * 8, dead=range(8))
    r["delay_centre"] = None
    assert logic_bench.case_failures(dead, r) == []
    r = _result(flags=[True] * 7 + [False], errors=[1024] * 8)
    r["dead_bits"] = list(range(8))
    assert len(logic_bench.case_failures(dead, r)) == 1


def test_loopback_dac_settling_known_answers():
    import table_loop
    assert table_loop.settle_s(1) == pytest.approx(20.5e-9)
    assert table_loop.settle_s(63) == pytest.approx(127.1e-9)
    assert table_loop.settle_s(8) == pytest.approx(20.5e-9 + 106.6e-9 * np.log(8) / np.log(63))
    dac = table_loop.Dac(32)
    dac.set(40, 0.0)
    assert dac.code(1e-12) == 32                          # just after the change: still the old code
    assert dac.code(0.5 * table_loop.settle_s(8)) < 40    # half-way in time: not there yet
    assert dac.code(table_loop.settle_s(8) * 1.01) == 40  # within half an LSB after t_s(8)
    t1 = table_loop.settle_s(8) * 1.01                    # a one-code change before the last settled:
    dac.set(41, t1)                                       # about 1.5 codes to go, 30.7 ns to half an LSB
    assert dac.code(t1 + 21e-9) == 40 and dac.code(t1 + 31e-9) == 41
    dac = table_loop.Dac(40)
    dac.set(41, 1e-6)                                     # from a settled code: 20.5 ns
    assert dac.code(1e-6 + 19e-9) == 40 and dac.code(1e-6 + 21e-9) == 41
    dac = table_loop.Dac(40)
    dac.set(32, 0.0)                                      # downwards, the same in the other sign
    assert dac.code(1e-12) == 40 and dac.code(table_loop.settle_s(8) * 1.01) == 32


def test_worker_count_is_read_or_refused(monkeypatch):
    monkeypatch.delenv("LOGIC_JOBS", raising=False)
    assert logic_bench.jobs() == logic_bench.JOBS
    monkeypatch.setenv("LOGIC_JOBS", "3")
    assert logic_bench.jobs() == 3
    for bad in ("0", "-2", "two", "1.5"):
        monkeypatch.setenv("LOGIC_JOBS", bad)
        with pytest.raises(logic_bench.BenchError):
            logic_bench.jobs()


def test_idle_worker_count_is_read_or_refused(monkeypatch):
    monkeypatch.delenv("LOGIC_IDLE_JOBS", raising=False)
    assert logic_bench.idle_jobs() == 0
    for text, count in (("0", 0), ("2", 2)):
        monkeypatch.setenv("LOGIC_IDLE_JOBS", text)
        assert logic_bench.idle_jobs() == count
    for bad in ("-1", "two", "1.5"):
        monkeypatch.setenv("LOGIC_IDLE_JOBS", bad)
        with pytest.raises(logic_bench.BenchError):
            logic_bench.idle_jobs()


def _policy(_):
    import os
    return os.sched_getscheduler(0)


_TOGETHER = None            # a barrier of the pool's workers, inherited by the forked workers


def _policy_after_all(_):
    import os
    _TOGETHER.wait(timeout=60)          # a guard against a hang, not a limit on the work
    return os.sched_getscheduler(0)


def test_worker_pool_puts_the_workers_beyond_the_normal_ones_at_the_idle_priority():
    """Two workers and two idle ones: four processes, two of them at SCHED_IDLE, whichever runs a task;
    with no idle worker every process keeps the bench's own policy."""
    import multiprocessing
    import os
    global _TOGETHER
    _TOGETHER = multiprocessing.get_context("fork").Barrier(4)
    with logic_bench.worker_pool(2, 2) as pool:
        # four tasks that each hold their worker until all four have started, so that each runs in its own
        policies = list(pool.map(_policy_after_all, range(4)))
    own = os.sched_getscheduler(0)         # the normal workers keep the bench's own (SCHED_OTHER in CI)
    assert sorted(policies) == sorted([own] * 2 + [os.SCHED_IDLE] * 2)
    with logic_bench.worker_pool(2, 0) as pool:
        assert set(pool.map(_policy, range(4))) == {own}


# ---- the loopback's edge band, dead bits and wclk's phase ----------------------------------------

def _band_table(band, rate=1 / 128):
    """Bit 0 passes Vref 20..30 at delay 10 only; every other bit passes nowhere else than 0..63 at 0."""
    windows = [[[] for _ in range(32)] for _ in range(8)]
    windows[0][10] = [[20, 30]]
    for b in range(1, 8):
        windows[b][0] = [[0, 63]]
    return {"windows": windows, "edge_error_rate": rate, "edge_band": band}


def test_edge_band_map_known_answers():
    import table_loop
    rate, flip = 1 / 128, table_loop.FLIP_P
    p = table_loop.error_map(_band_table(1))
    assert p[0, 10, 25] == 0.0 and p[0, 10, 20] == 0.0 and p[0, 10, 30] == 0.0       # passing
    assert p[0, 10, 19] == rate and p[0, 10, 31] == rate                            # Vref edges
    assert p[0, 10, 18] == flip and p[0, 10, 32] == flip                            # beyond the band
    assert p[0, 9, 25] == rate and p[0, 11, 25] == rate                             # delay edges
    assert p[0, 8, 25] == flip and p[0, 12, 25] == flip
    assert p[0, 9, 19] == flip and p[0, 11, 31] == flip     # diagonal: no pass on its delay or its Vref
    assert p[0, 9, 20] == rate                              # a passing point one delay code away
    p = table_loop.error_map(_band_table({"vref": 1, "delay": 0}))
    assert p[0, 10, 19] == rate and p[0, 9, 25] == flip                             # Vref edges only
    p = table_loop.error_map(_band_table({"vref": 0, "delay": 2}))
    assert p[0, 10, 19] == flip and p[0, 8, 25] == rate and p[0, 7, 25] == flip     # delay edges only
    p = table_loop.error_map(_band_table({"vref": 3, "delay": 0}))
    assert p[0, 10, 17] == rate and p[0, 10, 16] == flip and p[0, 10, 33] == rate and p[0, 10, 34] == flip
    plain = _band_table(1)
    del plain["edge_error_rate"], plain["edge_band"]
    p = table_loop.error_map(plain)
    assert p[0, 10, 19] == flip and p[0, 9, 25] == flip and p[0, 10, 25] == 0.0       # no band: FLIP_P
    assert p[1, 0, 0] == 0.0 and p[1, 1, 0] == flip


def _error_count(probs, words, seed=7):
    import random
    import table_loop
    rng = random.Random(seed)
    errors = 0
    for k in range(words):
        sent = (k * 37) & 0xFF
        errors += bin(table_loop.decide_word(sent, probs, rng) ^ sent).count("1")
    return errors


def test_edge_band_error_rate_known_answer():
    import table_loop
    p = table_loop.error_map(_band_table(1))
    # 20,000 words of 8 decisions at an edge point: 1,250 expected (sd 35); a factor 2 lands far outside
    assert 1100 <= _error_count(p[0, 10, 19], 20000) <= 1400
    assert 1100 <= _error_count(p[0, 9, 25], 20000) <= 1400
    # outside the band: FLIP_P, 40,000 decisions, 10,000 expected (sd 87)
    assert 9600 <= _error_count(p[0, 10, 17], 5000) <= 10400
    # the rate 1/64 doubles it, 1/256 halves it
    p64 = table_loop.error_map(_band_table(1, rate=1 / 64))
    assert 2250 <= _error_count(p64[0, 10, 19], 20000) <= 2750
    p256 = table_loop.error_map(_band_table(1, rate=1 / 256))
    assert 530 <= _error_count(p256[0, 10, 19], 20000) <= 720
    # a passing point never errs and draws nothing; per-decision probabilities follow their decision
    import random
    rng = random.Random(3)
    state = rng.getstate()
    assert table_loop.decide_word(0xA5, 0.0, rng) == 0xA5 and rng.getstate() == state
    assert table_loop.decide_word(0xA5, [1.0] + [0.0] * 7, rng) == 0xA4
    assert table_loop.decide_word(0xA5, [0.0] * 7 + [1.0], rng) == 0x25


def test_dead_bits_known_answers():
    import random
    import table_loop
    rng = random.Random(1)
    assert table_loop.decide_word(0x5A, 0.0, rng, "stuck0") == 0x00
    assert table_loop.decide_word(0x5A, 0.0, rng, "stuck1") == 0xFF
    assert table_loop.decide_word(0x5A, 0.0, rng, "invert") == 0xA5
    noisy = [table_loop.decide_word(0x00, 0.0, rng, "noise") for _ in range(2000)]
    ones = sum(bin(w).count("1") for w in noisy)
    assert 7600 <= ones <= 8400                                         # 16,000 bits, half of them ones
    windows = [[[[0, 63]]] * 32 for _ in range(8)]
    modes = table_loop.dead_modes({"windows": windows, "stuck": [None, 0, 1] + [None] * 5,
                                   "noise": [False] * 6 + [True, False], "invert": [True] + [False] * 7})
    assert modes == ["invert", "stuck0", "stuck1", None, None, None, "noise", None]
    passes = table_loop.pass_map({"windows": windows, "invert": [False] * 7 + [True]})
    assert not passes[7].any() and passes[6].all()
    for bad in [{"stuck": [0] + [None] * 7, "invert": [True] + [False] * 7},       # marked twice
                {"invert": [1] + [False] * 7}, {"invert": [False] * 7}, {"noise": [None] * 8}]:
        with pytest.raises(table_loop.TableError):
            table_loop.dead_modes(dict(bad, windows=windows))


@pytest.mark.parametrize("keys", [
    {"edge_band": 0}, {"edge_band": -1}, {"edge_band": 1.5}, {"edge_band": True}, {"edge_band": "1"},
    {"edge_band": {"vref": 1}}, {"edge_band": {"vref": 0, "delay": 0}},
    {"edge_band": {"vref": 1, "delay": 1, "bit": 2}}, {"edge_band": {"vref": -1, "delay": 1}},
    {"edge_band": {"vref": 1, "delay": 1.0}}, {"edge_error_rate": 0}, {"edge_error_rate": 1.5},
    {"edge_error_rate": float("nan")}, {"edge_error_rate": "1/128"}, {"edge_error_rate": True},
    {"edge_error_rate": None}, {"edge_error_rate": -0.01},
])
def test_garbled_edge_band_is_refused(keys, tmp_path):
    import table_loop
    table = dict(_band_table(1), **keys)
    with pytest.raises(table_loop.TableError):
        table_loop.error_map(table)
    with pytest.raises(training.TrainingError):
        training.table_sweeps(table)
    good = json.loads((ROOT / "tests" / "cases" / "logic_table_edge_flat_both.json").read_text())
    good["table"].update(keys)
    path = tmp_path / "logic_bad.json"
    path.write_text(json.dumps(good))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(path)


def test_half_given_edge_band_is_refused():
    import table_loop
    for drop in ("edge_error_rate", "edge_band"):
        table = _band_table(1)
        del table[drop]
        with pytest.raises(table_loop.TableError):
            table_loop.error_map(table)


def test_wclk_phase_key_is_read_or_refused():
    import lane_emul
    assert lane_emul.check_phase_ns(0) == 0.0
    assert lane_emul.check_phase_ns(1.7) == 1.7
    assert lane_emul.check_phase_ns(3.999) == 3.999
    for bad in (None, "1.7", True, -0.001, 4.0, 7, float("nan"), float("inf"), [1.7]):
        with pytest.raises(lane_emul.EmulationError):
            lane_emul.check_phase_ns(bad)
    with pytest.raises(training.TrainingError):
        training.check_phase(None)
    # the model's own phase, unshifted: for lane_emul alone (the lane's benches), never the table's
    assert lane_emul.check_phase_ns("model", model_ok=True) == "model"
    assert training.check_phase(training.MODEL_PHASE, model_ok=True) == "model"
    for bad in ("model", "Model", "natural"):
        with pytest.raises(lane_emul.EmulationError):
            lane_emul.check_phase_ns(bad)
    with pytest.raises(lane_emul.EmulationError):
        lane_emul.check_phase_ns("natural", model_ok=True)
    table = json.loads((ROOT / "tests" / "cases" / "logic_table_flat24.json").read_text())["table"]
    for bad in (None, "x", 4.5):
        with pytest.raises(training.TrainingError):
            training.train_table(table, ROOT / "build" / "never", wclk_phase_ns=bad)
        with pytest.raises(training.TrainingError):
            training.train_table(table, ROOT / "build" / "never", wclk_phase_ns=training.MODEL_PHASE)
        with pytest.raises(training.TrainingError):
            training.train(logic_bench.PARAMS_PATH, ROOT / "build" / "never", wclk_phase_ns=bad)
    with pytest.raises(training.TrainingError):
        training.train_table(table, ROOT / "build" / "never", wclk_phase_ns=1.0, retrain="yes")
    with pytest.raises(training.TrainingError):
        training.probe_latency(ROOT / "build" / "never", 1.0, {}, table=table,
                               params_path=logic_bench.PARAMS_PATH)
    assert not (ROOT / "build" / "never").exists()


def test_phase_shift_known_answers():
    import lane_emul
    ns = 1e-9
    # clk250 rises at 0, 4, 8 ... ns; wclk wanted 1.7 ns after one of them
    assert lane_emul.phase_shift_s(10.3 * ns, 0.0, 1.7 * ns) == pytest.approx(3.4 * ns)
    assert lane_emul.phase_shift_s(13.7 * ns, 0.0, 1.7 * ns) == pytest.approx(0.0, abs=1e-15)
    assert lane_emul.phase_shift_s(13.71 * ns, 0.0, 1.7 * ns) == pytest.approx(3.99 * ns)
    assert lane_emul.phase_shift_s(13.69 * ns, 0.0, 1.7 * ns) == pytest.approx(0.01 * ns)
    # the clk250 edge given at another instant of the same grid gives the same shift
    assert lane_emul.phase_shift_s(10.3 * ns, 8 * ns, 1.7 * ns) == pytest.approx(3.4 * ns)
    assert lane_emul.phase_shift_s(10.3 * ns, 1 * ns, 1.7 * ns) == pytest.approx(0.4 * ns)


def test_measured_phase_known_answers():
    import test_celsi_lane

    class Emu:
        pass
    emu = Emu()
    emu.first_wclk_s, emu.clk250_s = 1001.7e-9, 4e-9
    assert test_celsi_lane.measured_phase_ns(emu) == pytest.approx(1.7)
    emu.first_wclk_s = 1003.9e-9
    assert test_celsi_lane.measured_phase_ns(emu) == pytest.approx(3.9)
    emu.first_wclk_s = None
    assert test_celsi_lane.measured_phase_ns(emu) is None


def _probe(wc, n):
    return {"first_error_wc": wc, "first_error_counts": [n] * 7 + [n - 1]}


def test_bench_phases_take_the_earliest_arrival_in_both_orders():
    probes = [(0.125, _probe(5, 9)), (1.625, _probe(5, 12)), (2.125, _probe(5, 5)), (3.625, _probe(5, 8))]
    assert logic_bench.arrival_bits(_probe(5, 12)) == 68
    assert logic_bench.bench_phases(probes) == [1.625, 3.625]
    assert logic_bench.bench_phases(probes[::-1]) == [1.625, 3.625]
    # a word clock sooner wins over more new bits in a later word
    probes = [(0.375, _probe(6, 15)), (3.125, _probe(5, 2))]
    assert logic_bench.bench_phases(probes) == [3.125, 1.125]
    assert logic_bench.bench_phases(probes[::-1]) == [3.125, 1.125]
    # a tie: the first phase in the probes' order
    assert logic_bench.bench_phases([(0.5, _probe(5, 9)), (2.5, _probe(5, 9))])[0] == 0.5
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_phases([])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.arrival_bits({"first_error_wc": None, "first_error_counts": None})


# ---- the bench's new checks -----------------------------------------------------------------------

def test_retrain_check_in_both_orders():
    case = {"name": "t", "out_of_range_bits": [], "retrain": True}
    r = _result()
    r["first"] = _result()
    assert logic_bench.case_failures(case, r) == []
    for a, b in ((15, 16), (16, 15)):
        r = _result(delay=b, centre=15.5)
        r["first"] = _result(delay=a, centre=15.5)
        assert logic_bench.case_failures(case, r) == [f"retrain: delay {a} then {b}"]
    for first_v, second_v in (([31] * 8, [31] * 3 + [32] + [31] * 4), ([31] * 3 + [32] + [31] * 4, [31] * 8)):
        r = _result(vref=second_v)
        r["first"] = _result(vref=first_v)
        assert logic_bench.case_failures(case, r) == [
            f"retrain: bit 3: Vref {first_v[3]} then {second_v[3]}"]
    flags = [False] * 2 + [True] + [False] * 5
    for f1, f2 in ((flags, [False] * 8), ([False] * 8, flags)):
        first, second = _result(flags=f1), _result(flags=f2)
        first["slips"] = [8, 8, 3, 8, 8, 8, 8, 8]
        assert logic_bench.retrain_failures(first, second) == [
            f"retrain: flagged bits {[i for i, f in enumerate(f1) if f]} then "
            f"{[i for i, f in enumerate(f2) if f]}"]                 # bit 2's slip is not compared
    first, second = _result(), _result()
    second["slips"] = [8] * 7 + [9]
    second["no_common"] = True
    assert sorted(logic_bench.retrain_failures(first, second)) == [
        "retrain: bit 7: slip 8 then 9", "retrain: no_common False then True"]
    assert logic_bench.retrain_failures(None, second) != []
    r = _result()
    r["first"] = None
    assert len(logic_bench.case_failures(case, r)) == 1             # retrain asked, no first training
    plain = {"name": "t", "out_of_range_bits": []}
    r = _result(delay=16, centre=15.5)
    r["first"] = _result(delay=12)
    assert logic_bench.case_failures(plain, r) == []                # not a retrain case: not compared


def test_no_common_check_both_ways():
    plain = {"name": "t", "out_of_range_bits": []}
    assert logic_bench.case_failures(plain, _result(no_common=True)) == ["no common eye raised, expected clear"]
    split = {"name": "t", "out_of_range_bits": [], "expect_no_common": True, "expect_flagged_bits": [7]}
    flags = [False] * 7 + [True]
    dead7 = [0] * 7 + [1024]                     # bit 7, flagged, counts errors at the trained codes
    # the delay far from any centre: no centre check applies
    r = _result(delay=15, centre=3.0, flags=flags, no_common=True, run_length=0, errors=dead7)
    r["vref_centres"] = [None] * 8
    assert logic_bench.case_failures(split, r) == []
    r = _result(delay=15, centre=3.0, flags=flags, no_common=False, errors=dead7)
    assert logic_bench.case_failures(split, r) == ["no common eye not raised, expected raised"]
    r = _result(delay=15, centre=3.0, flags=[False] * 8, no_common=True, run_length=0)
    assert logic_bench.case_failures(split, r) == ["flagged bits [], expected [7]"]
    r = _result(delay=15, centre=3.0, flags=flags, no_common=True, run_length=0)
    r["prbs"]["checker_errors"] = [0, 3] + [0] * 5 + [1024]
    assert logic_bench.case_failures(split, r) == ["bit 1: 3 PRBS checker errors after training"]
    r = _result(delay=15, centre=3.0, flags=flags, no_common=True, run_length=0)
    assert logic_bench.case_failures(split, r) == [
        "bit 7: flagged, but ERR_7 reads 0 in PRBS mode after training"]
    dead = {"name": "t", "out_of_range_bits": list(range(8))}
    r = _result(flags=[True] * 8, no_common=True, run_length=0, errors=[1024] * 8, dead=range(8))
    assert logic_bench.case_failures(dead, r) == []                 # every bit out: no centre checked


def test_no_centre_run_must_be_flagged():
    case = {"name": "t", "out_of_range_bits": []}
    messages = logic_bench.case_failures(case, _result(run_length=0))
    assert messages == ["the delay loop found no centre run and no flag was raised (delay 15 taken)"]
    r = _result(run_length=0)
    r["timeouts"]["delay_loop"] = True
    assert logic_bench.case_failures(case, r) == ["delay_loop timed out"]
    assert logic_bench.case_failures(case, _result(run_length=1)) == []


def test_phase_check_against_the_run():
    case = {"name": "t", "out_of_range_bits": []}
    assert logic_bench.case_failures(case, _result(phase=1.625), 1.625) == []
    assert logic_bench.case_failures(case, _result(phase=3.9999), 0.0) == []       # across the wrap
    assert len(logic_bench.case_failures(case, _result(phase=3.625), 1.625)) == 1
    assert len(logic_bench.case_failures(case, _result(phase=1.625), 3.625)) == 1
    assert len(logic_bench.case_failures(case, _result(phase=None), 1.625)) == 1


def test_garbled_case_keys_are_refused(tmp_path):
    good = json.loads((ROOT / "tests" / "cases" / "logic_table_skew_one_out.json").read_text())
    path = tmp_path / "logic_bad.json"
    for change in ({"retrain": "yes"}, {"expect_no_common": 1}, {"expect_flagged_bits": [8]},
                   {"expect_flagged_bits": [7, 7]}, {"expect_flagged_bits": [6]},
                   {"expect_flagged_bits": [True]}, {"expect_no_common": False}):
        path.write_text(json.dumps(dict(good, **change)))
        with pytest.raises(logic_bench.BenchError):
            logic_bench.load_case(path)
    bad = dict(good)
    del bad["expect_flagged_bits"]
    path.write_text(json.dumps(bad))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case(path)
    flat = json.loads((ROOT / "tests" / "cases" / "logic_table_flat24.json").read_text())
    path.write_text(json.dumps(dict(flat, expect_no_common=True, expect_flagged_bits=[])))
    with pytest.raises(logic_bench.BenchError):                    # every bit passes at 4..27
        logic_bench.load_case(path)
    path.write_text(json.dumps(good))
    assert logic_bench.load_case(path)["expect_flagged_bits"] == [7]


# ---- the bench's runs: one build, the simulator's environment, the model handed over ----------------

def test_one_build_serves_runs_in_other_folders(tmp_path, monkeypatch):
    build = training.build_logic(tmp_path / "build")
    assert (build / "sim.vvp").is_file()
    for run in ("a", "b"):
        reset = training.run_cocotb(tmp_path / run, {}, "reset_x", build_dir=build)
        assert reset["unknown_outputs"] == [] and len(reset["ports_checked"]) == 10
        assert not (tmp_path / run / "sim_build").exists()                      # not built again
    bad = tmp_path / "bad.sv"
    bad.write_text("module celsi_logic(; endmodule\n")
    monkeypatch.setattr(training, "rtl_sources", lambda: [bad])
    with pytest.raises(training.TrainingError):
        training.build_logic(tmp_path / "bad_build")


def test_simulator_environment_is_set_or_kept(monkeypatch):
    monkeypatch.delenv("COCOTB_REWRITE_ASSERTION_FILES", raising=False)
    monkeypatch.delenv("OPENBLAS_NUM_THREADS", raising=False)
    assert training.simulator_env("test_celsi_lane") == {"COCOTB_REWRITE_ASSERTION_FILES": "test_celsi_lane.py",
                                                         "OPENBLAS_NUM_THREADS": "1"}
    monkeypatch.setenv("COCOTB_REWRITE_ASSERTION_FILES", "*.py")
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "2")
    assert training.simulator_env("test_units") == {"COCOTB_REWRITE_ASSERTION_FILES": "*.py",
                                                    "OPENBLAS_NUM_THREADS": "2"}


def test_the_saved_model_is_the_model(tmp_path):
    import pickle
    case = json.loads((ROOT / "tests" / "cases" / "logic_skew_offset_b.json").read_text())
    made = training.make_model(logic_bench.PARAMS_PATH, case["offsets_v"], case["skews_s"], 4)
    path = training.save_model(made, tmp_path / "run")
    loaded = pickle.loads(Path(path).read_bytes())
    assert [loaded.lag(b, c) for b in range(8) for c in range(32)] == [made.lag(b, c) for b in range(8) for c in range(32)]
    assert loaded.seed == 4 and np.array_equal(loaded.skews_s, case["skews_s"])
    sent = (np.arange(64) * 37 % 5 < 2).astype(np.uint8)
    for bit in (0, 5):
        assert np.array_equal(loaded.stream(bit).push(sent, 30, 12), made.stream(bit).push(sent, 30, 12))


def test_case_keys_for_the_setting_are_checked(tmp_path):
    base = json.loads((ROOT / "tests" / "cases" / "logic_model_setting_31.json").read_text())
    assert logic_bench.load_case(ROOT / "tests" / "cases" / "logic_model_setting_31.json")["expect_setting"] == 1
    for key, value in (("expect_setting", 4), ("expect_setting", True), ("expect_setting", "1"),
                       ("params_file", "no_such_params.json"), ("params_file", "../cases/model_params_tt.json")):
        case = dict(base, **{key: value})
        path = tmp_path / "logic_bad.json"
        path.write_text(json.dumps(case))
        with pytest.raises(logic_bench.BenchError):
            logic_bench.load_case(path)


def test_case_checks_the_trained_setting_against_the_sweep():
    case = {"name": "c", "kind": "table", "out_of_range_bits": [], "expect_setting": 1}
    ok = dict(_result(), setting=1, sweep_setting=1)
    assert not [f for f in logic_bench.case_failures(case, ok, 1.625) if "setting" in f]
    for setting, sweep, message in ((0, 1, "trim setting 0, the sweep's rule picks 1"),
                                    (1, 0, "trim setting 1, the sweep's rule picks 0"),
                                    (2, 2, "expects the sweep to pick setting 1")):
        failures = logic_bench.case_failures(case, dict(_result(), setting=setting, sweep_setting=sweep), 1.625)
        assert any(message in f for f in failures), failures


# ---- the lost clock: wclk stopped at a lost code, the table's lost codes and sparse bands -----------

PINS_TOP = """`timescale 1ns / 1ps
// the logic's pins that the emulations read and write, and nothing else (tests/test_logic.py)
module lane_pins(input logic clk250, input logic des_rst, input logic [63:0] ser_d,
                 input logic [47:0] vref_code, input logic [4:0] delay_code, input logic [1:0] trim_setting,
                 input logic wclk, input logic [63:0] des_d);
endmodule
"""


@pytest.mark.parametrize("testcase", ["lost_clock_lane", "lost_clock_table"])
def test_emulations_stop_wclk_at_a_lost_code(tmp_path, testcase):
    from cocotb_tools.runner import get_runner
    top = tmp_path / "lane_pins.sv"
    top.write_text(PINS_TOP)
    runner = get_runner("icarus")
    runner.build(sources=[top], hdl_toplevel="lane_pins", build_args=["-g2012"], build_dir=tmp_path / "sim_build",
                 always=True)
    xml = runner.test(hdl_toplevel="lane_pins", test_module="test_units", testcase=testcase,
                      build_dir=tmp_path / "sim_build", test_dir=tmp_path)
    assert not training._failed_tests(xml), f"{testcase} failed; see {tmp_path}"


def _lost_table():
    """Bit 0 passes Vref 20..30 at delay codes 10..27; bits 1..7 pass 0..63 at 10..27; setting 0 loses the
    clock at delay codes 28..31, setting 2 at 11; an edge band of one code on both axes; bit 0's band
    24..25 at delay codes 12..20 errs at 1/100."""
    windows = [[[[20, 30]] if 10 <= d <= 27 else [] for d in range(32)]] + \
        [[[[0, 63]] if 10 <= d <= 27 else [] for d in range(32)] for _ in range(7)]
    return {"windows": windows, "edge_error_rate": 1 / 128, "edge_band": 1,
            "lost_codes": [[28, 29, 30, 31], [], [11], []],
            "sparse_bands": [{"bit": 0, "vref": [24, 25], "delay": [12, 20], "error_rate": 0.01}]}


def test_lost_codes_and_sparse_bands_error_map_known_answers():
    import table_loop
    flip, edge = table_loop.FLIP_P, 1 / 128
    table = _lost_table()
    p0, p1, p2 = (table_loop.error_map(table, s) for s in (0, 1, 2))
    # setting 0: code 27 passes, 28 lost (FLIP_P, not the delay edge band's rate), 29..31 lost too
    assert p0[1, 27, 5] == 0.0 and p0[1, 28, 5] == flip and p0[1, 31, 5] == flip
    # setting 1 loses nothing: code 28 is the delay edge band's, 29 beyond it
    assert p1[1, 28, 5] == edge and p1[1, 29, 5] == flip
    # setting 2 loses code 11 inside the eye: it fails, its neighbours pass; code 9 keeps its edge rate
    assert p2[1, 11, 5] == flip and p2[1, 10, 5] == 0.0 and p2[1, 12, 5] == 0.0 and p2[1, 9, 5] == edge
    # the sparse band: bit 0, Vref 24..25 at delay codes 12..20, at every setting, its own rate
    for p in (p0, p1, p2):
        assert p[0, 12, 24] == 0.01 and p[0, 20, 25] == 0.01
        assert p[0, 21, 25] == 0.0 and p[0, 12, 23] == 0.0 and p[0, 12, 26] == 0.0
        assert p[0, 12, 19] == edge and p[0, 12, 17] == flip          # the window's own edges unchanged
    assert p0[0, 11, 24] == 0.0 and p2[0, 11, 24] == flip             # code 11 lost at setting 2 only
    passes = table_loop.pass_map(table, 0)
    assert not passes[0, 12:21, 24:26].any() and passes[0, 12, 23] and passes[0, 12, 26]
    assert not passes[:, 28:, :].any() and passes[1:, 27, 0].all() and passes[0, 27, 26]
    assert table_loop.pass_map(table, 1)[:, 28, :].sum() == 0 and table_loop.pass_map(table, 2)[1, 11].sum() == 0


def test_loopback_decides_nothing_at_a_lost_code():
    """A word pushed at a lost code of the setting at the pins is all 0s and draws nothing; the clock's
    state follows the code at the pins, setting by setting."""
    import table_loop
    table = _lost_table()
    table["noise"] = [False] * 7 + [True]                       # a dead bit draws at a good code only
    lb = table_loop.TableLoopback(None, table, seed=3, wclk_phase_ns=1.625)
    ser = 0xA5A5A5A5A5A5A5A5
    lb.push_word(4e-9, ser, [25] * 8, 20)
    assert not lb.clock_lost and lb.stream[1] == 0xA5
    state = lb.rng.getstate()
    lb.push_word(8e-9, ser, [25] * 8, 29)
    assert lb.clock_lost and lb.rng.getstate() == state
    assert all((s >> 8) & 0xFF == 0 for s in lb.stream)
    lb.push_word(12e-9, ser, [25] * 8, 29, setting=1)           # code 29 is good at setting 1
    assert not lb.clock_lost and lb.rng.getstate() != state
    lb.push_word(16e-9, ser, [25] * 8, 11, setting=2)
    assert lb.clock_lost
    assert lb.lost_changes == [(8e-9, True), (12e-9, False), (16e-9, True)]


def test_resume_edge_known_answers():
    import lane_emul
    ns = 1e-9
    # clk_e edges at 0.165 + j ns; the old word grid at 1.165 + 4 m ns
    assert lane_emul.resume_clke_s(10 * ns, 0.165 * ns, 1.165 * ns) == pytest.approx(10.165 * ns)
    # the first edge after t lies on the old grid (14.165 = 2.165 + 12): the one after it
    assert lane_emul.resume_clke_s(14 * ns, 0.165 * ns, 2.165 * ns) == pytest.approx(15.165 * ns)
    # an edge at t itself is not after it
    assert lane_emul.resume_clke_s(10.165 * ns, 0.165 * ns, 1.165 * ns) == pytest.approx(11.165 * ns)
    # within half a clk_e period of the grid, on either side, passed over; beyond it, kept
    assert lane_emul.resume_clke_s(10 * ns, 0.165 * ns, 2.565 * ns) == pytest.approx(11.165 * ns)
    assert lane_emul.resume_clke_s(10 * ns, 0.165 * ns, 1.765 * ns) == pytest.approx(11.165 * ns)
    assert lane_emul.resume_clke_s(10 * ns, 0.165 * ns, 2.765 * ns) == pytest.approx(10.165 * ns)
    assert lane_emul.resume_clke_s(10 * ns, 0.165 * ns, 1.565 * ns) == pytest.approx(10.165 * ns)


def test_clock_lost_between_known_answers():
    import lane_emul
    lb = lane_emul.Loopback()
    lb._clock_init()
    assert not lb.clock_lost_between(0.0, 1.0)
    lb.note_clock(10.0, False)                                  # no change: nothing kept
    assert lb.lost_changes == []
    lb.note_clock(20.0, True)
    lb.note_clock(24.0, True)
    lb.note_clock(28.0, False)
    assert lb.lost_changes == [(20.0, True), (28.0, False)]
    assert not lb.clock_lost_between(16.0, 19.9)
    assert lb.clock_lost_between(16.0, 20.0) and lb.clock_lost_between(21.0, 22.0)
    assert lb.clock_lost_between(27.0, 40.0) and not lb.clock_lost_between(28.0, 40.0)
    for t in range(32, 32 + 4 * 40, 4):                         # many changes: the latest kept
        lb.note_clock(float(t), (t // 4) % 2 == 0)
    assert len(lb.lost_changes) == 16
    last_lost = max(t for t, lost in lb.lost_changes if lost)
    assert lb.clock_lost_between(last_lost, last_lost) and not lb.clock_lost_between(last_lost + 4.0, last_lost + 7.0)


def test_lane_emulation_takes_the_lost_codes_of_the_setting_at_the_pins():
    import lane_emul
    lost_params = ROOT / "tests" / "cases" / "model_params_tt_lost.json"
    emu = lane_emul.LaneEmulator(None, training.make_model(lost_params), wclk_phase_ns=1.625)
    assert [c for c in range(128) if emu.lost_a[c]] == [29, 30, 31]
    emu.push_word(4e-9, 0, [32] * 8, 28)
    assert not emu.clock_lost
    emu.push_word(8e-9, 0, [32] * 8, 30)
    assert emu.clock_lost and (emu.decisions[:, 8:16] == 0).all()
    emu.push_word(12e-9, 0, [32] * 8, 30, setting=1)
    assert not emu.clock_lost
    plain = lane_emul.LaneEmulator(None, training.make_model(logic_bench.PARAMS_PATH), wclk_phase_ns=1.625)
    assert not any(plain.lost_a)


# ---- the bench's phases, its list of misses and its worst word clocks -------------------------------

def test_phase_count_is_read_or_refused(monkeypatch):
    monkeypatch.delenv("LOGIC_PHASES", raising=False)
    assert logic_bench.phase_count() == 2
    for text, count in (("2", 2), ("4", 4), (" 4 ", 4), ("", 2)):
        monkeypatch.setenv("LOGIC_PHASES", text)
        assert logic_bench.phase_count() == count
    for bad in ("3", "1", "0", "8", "-4", "4.0", "four", "2,4"):
        monkeypatch.setenv("LOGIC_PHASES", bad)
        with pytest.raises(logic_bench.BenchError):
            logic_bench.phase_count()


def test_four_phases_add_the_quarters_of_a_period():
    probes = [(0.125, _probe(5, 9)), (1.625, _probe(5, 12)), (2.125, _probe(5, 5)), (3.625, _probe(5, 8))]
    assert logic_bench.bench_phases(probes, 2) == [1.625, 3.625]
    assert logic_bench.bench_phases(probes, 4) == [1.625, 3.625, 2.625, 0.625]
    assert logic_bench.bench_phases(probes[::-1], 4) == [1.625, 3.625, 2.625, 0.625]
    probes = [(0.375, _probe(6, 15)), (3.125, _probe(5, 2))]
    assert logic_bench.bench_phases(probes, 4) == [3.125, 1.125, 0.125, 2.125]
    for bad in (1, 3, 8):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.bench_phases(probes, bad)


def test_misses_list_is_read_or_refused(tmp_path):
    path = tmp_path / "logic_misses.txt"
    names = {"logic_table_flat24", "logic_table_gap"}
    path.write_text("# a header\n\nlogic_table_flat24 1.625 the delay loop times out  # a comment\n"
                    "logic_table_gap\t3.625\tbit 2: Vref 35, 20 steps from the centre\n"
                    "logic_table_flat24 0.625 the fifo's pointers cross\n")
    misses = logic_bench.read_misses(path, names)
    assert misses == {("logic_table_flat24", 1.625): "the delay loop times out",
                      ("logic_table_gap", 3.625): "bit 2: Vref 35, 20 steps from the centre",
                      ("logic_table_flat24", 0.625): "the fifo's pointers cross"}
    assert logic_bench.listed_cause(misses, "logic_table_flat24", 1.6251) == "the delay loop times out"
    assert logic_bench.listed_cause(misses, "logic_table_flat24", 3.625) is None
    assert logic_bench.listed_cause(misses, "logic_table_gap", 1.625) is None
    path.write_text("# only a header\n")
    assert logic_bench.read_misses(path, names) == {}
    for bad in ("logic_table_flat24 1.625\n",                        # no cause
                "logic_table_flat24\n",
                "logic_table_flat24 one the delay loop\n",            # a phase that is no number
                "logic_table_flat24 4.0 the delay loop\n",            # beyond the period
                "logic_table_flat24 -0.5 the delay loop\n",
                "logic_table_flat24 nan the delay loop\n",
                "table_flat24 1.625 the delay loop\n",                # not a case's name
                "logic_table_flat24.json 1.625 the delay loop\n",
                "logic_table_nowhere 1.625 the delay loop\n",         # no such case
                "logic_table_gap 1.625 a\nlogic_table_gap 1.6251 b\n"):   # listed twice
        path.write_text(bad)
        with pytest.raises(logic_bench.BenchError):
            logic_bench.read_misses(path, names)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(tmp_path / "missing.txt", names)
    path.write_bytes(b"\xff\xfe logic")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(path, names)


def test_the_cases_list_of_misses_is_read():
    cases = sorted((ROOT / "tests" / "cases").glob("logic_*.json"))
    names = {logic_bench.load_case(p)["name"] for p in cases}
    names |= {logic_bench.load_case16(p)["name"] for p in (ROOT / "tests" / "cases").glob("logic16_*.json")}
    assert isinstance(logic_bench.read_misses(logic_bench.MISSES_PATH, names), dict)
    assert logic_bench.MISSES_PATH.read_text().startswith("#")


def test_listed_and_new_misses_are_split_in_both_orders():
    known = {("logic_a", 1.625): "cause a", ("logic_b", 3.625): "cause b"}
    misses = [("logic_a", 1.625, ["x"]), ("logic_a", 3.625, ["y"]), ("logic_b", 3.625, ["z"]),
              ("logic_c", 1.625, ["w"])]
    for order in (misses, misses[::-1]):
        listed, new = logic_bench.split_misses(order, known)
        assert sorted(listed) == [("logic_a", 1.625, ["x"], "cause a"), ("logic_b", 3.625, ["z"], "cause b")]
        assert sorted(new) == [("logic_a", 3.625, ["y"]), ("logic_c", 1.625, ["w"])]
    assert logic_bench.split_misses([], known) == ([], [])
    assert logic_bench.split_misses(misses, {}) == ([], misses)


def test_worst_word_clocks_in_both_orders():
    a, b = _result(), _result()
    a["word_clocks"], b["word_clocks"] = 1200, 2900
    assert logic_bench.worst_word_clocks([a, b]) == 2900 == logic_bench.worst_word_clocks([b, a])
    first = dict(_result(), word_clocks=3100)                      # a retrain run's first training
    c = dict(_result(), word_clocks=1000, first=first)
    assert logic_bench.worst_word_clocks([a, b, c]) == 3100 == logic_bench.worst_word_clocks([c, b, a])
    unended = dict(_result(), word_clocks=9999, finished=False)
    assert logic_bench.worst_word_clocks([a, unended]) == 1200
    assert logic_bench.worst_word_clocks([unended]) is None and logic_bench.worst_word_clocks([]) is None


# ---- the cases by class: each sweep's centre is the one its about gives ------------------------------

CLASS_CENTRES = {   # name: (setting, delay centre, eye cut, bits left out, {bit: Vref centre at the centre})
    "logic_class_sparse_edge_lens": (0, 15.5, False, [], {0: 30.0, 3: 33.0}),
    "logic_class_sparse_edge_narrow": (0, 15.5, False, [], {0: 8.5, 7: 57.5}),
    "logic_class_sparse_edge_notch": (0, 17.0, False, [], {0: 30.0, 3: 33.0}),
    "logic_class_sparse_band_r100": (0, 15.5, False, [], {3: 38.5, 2: 30.0}),
    "logic_class_sparse_band_r400": (0, 15.5, False, [], {3: 38.5, 4: 30.0}),
    "logic_class_trim_ends_first": (0, 5.0, True, [], {0: 27.0, 7: 37.5}),
    "logic_class_trim_ends_last": (0, 26.0, True, [], {0: 27.0, 7: 37.5}),
    "logic_class_lost_clock_top": (0, 19.5, False, [], {0: 31.5, 1: 31.5}),
    "logic_class_dead_bits_stuck_noise": (0, 15.5, False, [1, 6], {0: 31.5, 2: 31.5}),
    "logic_class_dead_bits_narrow_neighbours": (0, 15.5, False, [4], {3: 29.0, 5: 38.0}),
    "logic_class_retrain_sparse_edge": (0, 15.5, False, [], {0: 30.0, 3: 33.0}),
}


def test_class_cases_train_to_the_centres_their_abouts_give():
    paths = sorted((ROOT / "tests" / "cases").glob("logic_class_*.json"))
    assert sorted(p.stem for p in paths) == sorted(CLASS_CENTRES)
    for path in paths:
        c = logic_bench.load_case(path)
        setting, centre, cut, left, vref = CLASS_CENTRES[c["name"]]
        assert c["generator"] == "tests/cases/gen_logic_cases.py" and c["out_of_range_bits"] == left
        got_setting, sweeps = training.setting_choice(lambda s: training.table_sweeps(c["table"], s))
        got_centre, got_left, m = training.delay_centre(sweeps)
        assert (got_setting, got_centre, got_left) == (setting, centre, left), c["name"]
        assert logic_bench.expected_eye_cut(m) == cut, c["name"]
        assert f"{centre:g}" in c["about"], c["name"]
        for bit, want in vref.items():
            assert training.vref_centre(sweeps[bit], int(centre)) == want, (c["name"], bit)
    lost = json.loads((ROOT / "tests" / "cases" / "logic_class_lost_clock_top.json").read_text())
    assert lost["table"]["lost_codes"] == [[28, 29, 30, 31], [], [], []] and lost["expect_setting"] == 0
    for name in ("logic_class_sparse_band_r100", "logic_class_sparse_band_r400"):
        band = json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())["table"]["sparse_bands"]
        assert [b["error_rate"] for b in band] == [{"r100": 0.01, "r400": 0.0025}[name[-4:]]]


@pytest.mark.parametrize("bits", [8, 9])
def test_the_sequencer_elaborates_for_a_byte_with_and_without_its_spare(bits):
    """celsi_train over the bits of a byte (8, or 9 with the spare of the 16-bit lane): Verilator's lint
    with every warning on, and Icarus's elaboration, both with no message (a missing tool fails)."""
    import shutil
    import subprocess
    for tool in ("verilator", "iverilog"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    files = [str(ROOT / "rtl" / "celsi_train.sv"), str(ROOT / "rtl" / "train_point.sv")]
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--quiet-stats", f"-GBITS={bits}",
                           "--top-module", "celsi_train"] + files, capture_output=True, text=True)
    assert lint.returncode == 0 and not lint.stderr.strip(), lint.stderr
    build = subprocess.run(["iverilog", "-g2012", "-P", f"celsi_train.BITS={bits}", "-s", "celsi_train",
                            "-o", "/dev/null"] + files, capture_output=True, text=True)
    errors = [line for line in (build.stdout + build.stderr).splitlines() if "sorry" not in line and line.strip()]
    assert build.returncode == 0 and not errors, "\n".join(errors)
