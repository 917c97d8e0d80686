"""Tests of the logic (rtl/) and of its bench's pieces: the RTL blocks against Python references in
Icarus (benches/cocotb/test_units.py), the lane emulation's bit packing, the case files of the
logic bench (model and window-table cases), its checks of a case's result, and the reset test's list of
output ports against the top's declaration."""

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


def test_edge_search_finds_made_up_windows(tmp_path):
    run_unit(tmp_path, "edge_search", ["edge_search.sv"], "edge_search")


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


def _result(delay=15, vref=None, flags=None, centre=15.0, errors=None):
    vref = [31] * 8 if vref is None else vref
    return {"finished": True, "word_clocks": 1200,
            "timeouts": {"delay_loop": False, "vref_loop": False, "align_loop": False,
                         "bits": [False] * 8 if flags is None else flags},
            "training_delay_error_steps": abs(delay - centre), "delay_code": delay, "delay_centre": centre,
            "vref_codes": vref, "vref_centres": [31.5] * 8,
            "prbs": {"checker_errors": [0] * 8 if errors is None else errors,
                     "reference": [{"errors": 0, "checked": 900}] * 8},
            "latency_by_bit": [4] * 8}


def test_case_checks_known_answers():
    case = {"name": "t", "out_of_range_bits": []}
    assert logic_bench.case_failures(case, _result()) == []
    assert len(logic_bench.case_failures(case, _result(delay=17))) == 1      # 2 steps off
    assert len(logic_bench.case_failures(case, _result(vref=[31] * 7 + [34]))) == 1
    flags = [False] * 5 + [True] + [False] * 2
    assert len(logic_bench.case_failures(case, _result(flags=flags))) == 1   # a bit flagged wrongly
    oor = {"name": "t", "out_of_range_bits": [5]}
    dead5 = [0] * 5 + [1024] + [0] * 2                                       # bit 5 dead: 16 a word
    assert logic_bench.case_failures(oor, _result(flags=flags, errors=dead5)) == []
    assert len(logic_bench.case_failures(oor, _result(errors=dead5))) == 1   # its flag missing


def test_case_checks_a_flagged_bit_counts_errors():
    oor = {"name": "t", "out_of_range_bits": [5]}
    flags = [False] * 5 + [True] + [False] * 2
    assert logic_bench.case_failures(oor, _result(flags=flags, errors=[0] * 5 + [1] + [0] * 2)) == []
    assert len(logic_bench.case_failures(oor, _result(flags=flags))) == 1    # the dead bit reads 0
    dead = {"name": "t", "out_of_range_bits": list(range(8))}
    r = _result(flags=[True] * 8, errors=[0, 7, 0, 7, 7, 7, 7, 0])         # every bit dead, three at 0
    r["delay_centre"] = None
    assert len(logic_bench.case_failures(dead, r)) == 3
    wrong = {"name": "t", "out_of_range_bits": []}                           # a live bit flagged wrongly,
    assert len(logic_bench.case_failures(wrong, _result(flags=flags))) == 1  # 0 errors: one failure only


def test_table_cases_name_their_generator_and_their_dead_bits():
    cases = sorted((ROOT / "tests" / "cases").glob("logic_table_*.json"))
    assert len(cases) >= 14
    loaded = [logic_bench.load_case(p) for p in cases]
    for c in loaded:
        assert c["kind"] == "table" and c["generator"] == "tests/cases/gen_logic_cases.py", c["name"]
    names = {c["name"] for c in loaded}
    for needed in ("vref_high", "vref_low", "vref_mid", "narrow", "gap", "hole", "eye_start", "eye_middle",
                   "eye_end", "flat24", "lens24", "stuck", "dead"):
        assert f"logic_table_{needed}" in names
    assert any(c["out_of_range_bits"] and len(c["out_of_range_bits"]) < 8 for c in loaded)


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
    r = _result(flags=[True] * 8, errors=[1024] * 8)
    r["delay_centre"] = None
    assert logic_bench.case_failures(dead, r) == []
    assert len(logic_bench.case_failures(dead, _result(flags=[True] * 7 + [False], errors=[1024] * 8))) == 1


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
