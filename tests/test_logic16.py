"""Tests of the logic bench's repair cases of the 16-bit lane (celsi.logic_bench: load_case16, the repair
rule's expectation, the checks of a run and the figures) on the case files and on synthetic results with
known answers, in both orders where a worst is taken; garbled inputs must be refused."""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "cocotb"))

from celsi import logic_bench, training   # noqa: E402

CASES = ROOT / "tests" / "cases"


def good_byte(dead=(), repair_map=8, repaired=False, repair_error=False, spare_dead=False, word_clocks=3000,
              phase=1.625):
    """A byte of a 16-bit run that passes every check for its dead lanes and map."""
    unused = repair_map if repair_map < 8 else 8
    locked = [True] * 8 + [unused not in dead]
    return {
        "finished": True, "lanes": 9, "word_clocks": word_clocks, "delay_code": 20, "setting": 0,
        "vref_codes": [31] * 9, "slips": [1] * 9,
        "timeouts": {"delay_loop": False, "vref_loop": False, "align_loop": False,
                     "bits": [lane in dead for lane in range(9)]},
        "dead_bits": sorted(dead), "eye_cut": False, "no_common": False,
        "repair": {"map": repair_map, "repaired": repaired, "repair_error": repair_error, "spare_dead": spare_dead,
                   "force": False, "map_set": 0, "status_repaired": repaired,
                   "status_repair_error": repair_error, "status_spare_dead": spare_dead},
        "prbs": {"checker_errors": [0] * 8, "losses_of_lock": [0] * 8, "locked": locked,
                 "unused": {"errors": 40 if unused in dead else 0, "losses_of_lock": 0},
                 "reference": [{"errors": 0, "checked": 952}] * 8},
        "latency_by_bit": [9] * 8, "data_lanes": training.data_lanes(repair_map, 9),
        "wclk_phase_ns": phase, "tx_take_off_edges_ns": [],
    }


def one_dead_case(byte=0, lane=3):
    dead = [{}, {}]
    dead[byte] = {str(lane): "open"}
    return {"name": f"logic16_dead_b{byte}_lane{lane}", "about": "one open lane", "kind": "repair",
            "generator": logic_bench.GENERATOR16, "class": "one_dead", "seed": 5, "dead": dead}


def load(tmp_path, doc):
    path = tmp_path / f"{doc['name']}.json"
    path.write_text(json.dumps(doc))
    return logic_bench.load_case16(path)


def one_dead_run(byte=0, lane=3):
    other = good_byte(phase=3.625 if byte == 0 else 1.625)
    dead = good_byte([lane], repair_map=lane if lane < 8 else 8, repaired=lane < 8, spare_dead=lane == 8,
                     phase=1.625 if byte == 0 else 3.625)
    return {"bytes": [dead, other] if byte == 0 else [other, dead], "first": None}


def test_case_files_are_valid_and_cover_every_lane_of_both_bytes():
    paths = sorted(CASES.glob("logic16_*.json"))
    assert paths, "no repair case files"
    loaded = [logic_bench.load_case16(p) for p in paths]
    one = {(b, lane) for c in loaded if c["class"] == "one_dead" for b in range(2) for lane in c["dead_lanes"][b]}
    assert one == {(b, lane) for b in range(2) for lane in range(9)}
    assert sum(c["class"] == "one_dead" for c in loaded) == 18
    two = [c for c in loaded if c["class"] == "two_dead"]
    kinds = sorted(tuple(sorted(d.values())) for c in two for d in c["dead"] if d)
    assert kinds == [("open", "open"), ("short",)]
    assert any(c["class"] == "forced" for c in loaded) and any(c["class"] == "retrain" for c in loaded)
    assert len({c["seed"] for c in loaded}) == len(loaded)
    for c in loaded:
        assert c["generator"] == "tests/cases/gen_logic16_cases.py"
    # the generator rewrites every file the same
    sys.path.insert(0, str(CASES))
    import gen_logic16_cases
    for case in gen_logic16_cases.cases():
        on_disk = json.loads((CASES / f"{case['name']}.json").read_text())
        assert on_disk["seed"] == case["seed"] and on_disk["dead"] == case["dead"], case["name"]


@pytest.mark.parametrize("change", [
    {"kind": "model"}, {"generator": "elsewhere.py"}, {"class": "three_dead"}, {"seed": -1}, {"seed": True},
    {"dead": [{"3": "open"}]}, {"dead": [{"9": "open"}, {}]}, {"dead": [{"8": "short"}, {}]},
    {"dead": [{"3": "burnt"}, {}]}, {"dead": [{"x": "open"}, {}]}, {"dead": [{"3": "open", "4": "open"}, {}]},
    {"dead": [{"3": "short", "4": "open"}, {}]}, {"force_maps": [16, None]}, {"force_maps": [1]},
    {"force_maps": [1, None]}, {"retrain": "yes"}, {"retrain": True}, {"about": ""}, {"name": "logic16_other"},
])
def test_garbled_or_inconsistent_case_is_refused(tmp_path, change):
    doc = one_dead_case()
    doc.update(change)
    path = tmp_path / "logic16_dead_b0_lane3.json"
    path.write_text(json.dumps(doc))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case16(path)


def test_missing_key_and_garbled_file_are_refused(tmp_path):
    for key in ("name", "about", "kind", "generator", "class", "seed", "dead"):
        doc = one_dead_case()
        del doc[key]
        path = tmp_path / "logic16_dead_b0_lane3.json"
        path.write_text(json.dumps(doc))
        with pytest.raises(logic_bench.BenchError, match=key if key != "name" else "name"):
            logic_bench.load_case16(path)
    path = tmp_path / "logic16_bad.json"
    path.write_text("{not json")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case16(path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_case16(tmp_path / "logic16_missing.json")


def test_expected_repair_known_answers():
    exp = logic_bench.expected_repair
    assert exp([]) == {"map": 8, "repaired": False, "repair_error": False, "spare_dead": False}
    assert exp([3]) == {"map": 3, "repaired": True, "repair_error": False, "spare_dead": False}
    assert exp([0])["map"] == 0 and exp([7])["map"] == 7
    assert exp([8]) == {"map": 8, "repaired": False, "repair_error": False, "spare_dead": True}
    for two in ([3, 4], [4, 3], [1, 6], [7, 8]):
        assert exp(two)["map"] == 8 and exp(two)["repair_error"] and not exp(two)["repaired"]
    assert exp([], 5)["map"] == 5 and exp([], 12)["map"] == 8 and exp([], 8)["map"] == 8
    assert not exp([], 5)["repair_error"] and exp([], 5)["repaired"] is None
    assert logic_bench.dead_lane_set({3: "short"}) == [3, 4]
    assert logic_bench.dead_lane_set({"1": "open", "6": "open"}) == [1, 6]


def test_steering_lanes_known_answers():
    assert training.data_lanes(8, 9) == list(range(8))
    assert training.data_lanes(0, 9) == [1, 2, 3, 4, 5, 6, 7, 8]
    assert training.data_lanes(3, 9) == [0, 1, 2, 4, 5, 6, 7, 8]
    assert training.data_lanes(7, 9) == [0, 1, 2, 3, 4, 5, 6, 8]
    assert training.data_lanes(5, 8) == list(range(8))          # a byte without its spare: no steering
    for bad in (9, -1, True, "3"):
        with pytest.raises(training.TrainingError):
            training.data_lanes(bad, 9)


def test_byte_phases_half_a_period_apart():
    assert training.byte_phases(1.625) == [1.625, 3.625]
    assert training.byte_phases(3.625) == [3.625, 1.625]
    assert training.byte_phases(0.0) == [0.0, 2.0]
    for bad in (None, 4.0, -0.1, "model"):
        with pytest.raises(training.TrainingError):
            training.byte_phases(bad)


@pytest.mark.parametrize("byte,lane", [(0, 3), (1, 3), (0, 0), (1, 7), (0, 8), (1, 8)])
def test_a_good_one_dead_run_passes(tmp_path, byte, lane):
    case = load(tmp_path, one_dead_case(byte, lane))
    assert logic_bench.repair_failures_of(case, one_dead_run(byte, lane), 1.625) == []


def test_each_check_fails_its_own_way(tmp_path):
    case = load(tmp_path, one_dead_case(0, 3))

    def fails(edit, byte=0):
        run = one_dead_run(0, 3)
        edit(run["bytes"][byte])
        return logic_bench.repair_failures_of(case, run, 1.625)

    wrong_map = fails(lambda b: b["repair"].update(map=4))
    assert any("byte 0: map 4, expected 3" in m for m in wrong_map)
    missed_flag = fails(lambda b: b["timeouts"]["bits"].__setitem__(3, False))
    assert any("byte 0: flagged lanes [], expected [3]" in m for m in missed_flag)
    not_repaired = fails(lambda b: b["repair"].update(repaired=False, status_repaired=False))
    assert any("repaired clear, expected set" in m for m in not_repaired)
    status_differs = fails(lambda b: b["repair"].update(status_repaired=False))
    assert any("STATUS's repaired differs" in m for m in status_differs)

    def one_bit(b):
        b["prbs"]["reference"] = [dict(r) for r in b["prbs"]["reference"]]
        b["prbs"]["reference"][5] = {"errors": 1, "checked": 952}
    erring = fails(one_bit)
    assert erring == ["byte 0: data bit 5: 1 bit errors of 952 against its PRBS7"]
    counted = fails(lambda b: b["prbs"]["checker_errors"].__setitem__(2, 3))
    assert counted == ["byte 0: data bit 2: 3 PRBS checker errors after training"]
    # the other (clean) byte untrained: its training did not end, a loop timed out
    untrained = fails(lambda b: b.update(finished=False), byte=1)
    assert untrained == ["byte 1: training did not end"]
    loop = fails(lambda b: b["timeouts"].update(vref_loop=True), byte=1)
    assert loop == ["byte 1: vref_loop timed out"]
    mission = fails(lambda b: b["latency_by_bit"].__setitem__(0, None), byte=1)
    assert mission == ["byte 1: data bit 0: mission words did not come through"]
    phase = fails(lambda b: b.update(wclk_phase_ns=1.625), byte=1)        # byte 1 runs half a period later
    assert phase == ["byte 1: wclk's phase 1.625 ns, the run's 3.625 ns"]
    long = fails(lambda b: b.update(word_clocks=4001))
    assert long == ["byte 0: training took 4001 word clocks (> 4000)"]
    # the unused lane: dead here (lane 3), so ERR_S must not read 0
    silent = fails(lambda b: b["prbs"]["unused"].update(errors=0))
    assert silent == ["byte 0: the unused lane 3 is dead, but ERR_S reads 0"]
    # on the clean byte it is the spare, live: it must be locked and error-free
    spare = fails(lambda b: b["prbs"]["unused"].update(errors=2), byte=1)
    assert spare == ["byte 1: the unused lane 8: 2 errors, 0 losses of lock, locked"]


def test_two_dead_case_checks_the_flagged_byte_and_the_other(tmp_path):
    doc = dict(one_dead_case(), name="logic16_two_dead_b0_short_lane3_4", **{"class": "two_dead"},
               dead=[{"3": "short"}, {}])
    case = load(tmp_path, doc)
    flagged = good_byte([3, 4], repair_map=8, repair_error=True)
    flagged["prbs"]["checker_errors"] = [0, 0, 0, 90, 80, 0, 0, 0]    # not held to zero in repair error
    run = {"bytes": [flagged, good_byte(phase=3.625)], "first": None}
    assert logic_bench.repair_failures_of(case, run, 1.625) == []
    missed = copy.deepcopy(run)
    missed["bytes"][0]["repair"].update(repair_error=False, status_repair_error=False)
    assert any("repair error clear, expected set" in m for m in logic_bench.repair_failures_of(case, missed, 1.625))
    mapped = copy.deepcopy(run)
    mapped["bytes"][0]["repair"]["map"] = 3
    assert any("map 3, expected 8" in m for m in logic_bench.repair_failures_of(case, mapped, 1.625))
    other = copy.deepcopy(run)
    other["bytes"][1]["prbs"]["checker_errors"][7] = 1
    assert logic_bench.repair_failures_of(case, other, 1.625) == [
        "byte 1: data bit 7: 1 PRBS checker errors after training"]


def test_retrain_check_in_both_orders(tmp_path):
    doc = dict(one_dead_case(), name="logic16_retrain_repair", **{"class": "retrain"},
               dead=[{"2": "open"}, {"6": "open"}], retrain=True)
    case = load(tmp_path, doc)
    b0 = good_byte([2], repair_map=2, repaired=True)
    b1 = good_byte([6], repair_map=6, repaired=True, phase=3.625)
    run = {"bytes": [b0, b1], "first": [copy.deepcopy(b0), copy.deepcopy(b1)]}
    assert logic_bench.repair_failures_of(case, run, 1.625) == []
    for first_map, second_map in ((2, 8), (8, 2)):
        changed = copy.deepcopy(run)
        changed["first"][0]["repair"]["map"] = first_map
        changed["bytes"][0]["repair"]["map"] = second_map
        messages = logic_bench.repair_failures_of(case, changed, None)
        assert f"byte 0: retrain: map {first_map} then {second_map}" in messages
    codes = copy.deepcopy(run)
    codes["first"][1]["vref_codes"][8] = 30                           # the spare's code (lane 8)
    assert logic_bench.repair_failures_of(case, codes, 1.625) == ["byte 1: retrain: bit 8: Vref 30 then 31"]
    none = copy.deepcopy(run)
    none["first"] = None
    assert "byte 0: the case says retrain, but the run holds no first training" in \
        logic_bench.repair_failures_of(case, none, 1.625)


def test_forced_case_holds_the_forced_maps(tmp_path):
    doc = dict(one_dead_case(), name="logic16_forced_map", **{"class": "forced"}, dead=[{}, {}], force_maps=[5, 12])
    case = load(tmp_path, doc)
    assert [e["map"] for e in case["expect"]] == [5, 8]
    run = {"bytes": [good_byte(repair_map=5, repaired=True), good_byte(phase=3.625)], "first": None}
    assert logic_bench.repair_failures_of(case, run, 1.625) == []
    run["bytes"][0]["repair"]["map"] = 8
    assert logic_bench.repair_failures_of(case, run, 1.625) == ["byte 0: map 8, expected 5"]


def test_repair_figures_known_answers_and_worst_in_both_orders():
    one = {"class": "one_dead"}
    two = {"class": "two_dead"}
    forced = {"class": "forced"}

    def res(wc0, wc1, first=None):
        return {"bytes": [{"finished": True, "word_clocks": wc0}, {"finished": True, "word_clocks": wc1}],
                "first": first}
    cases = [one, one, one, two, two, forced]
    runs = [[(res(100, 200), []), (res(100, 200), [])],
            [(res(100, 200), []), (res(100, 200), ["a failed check"])],          # one phase fails
            [(res(100, 200), ["x"]), (res(100, 200), ["y"])],
            [(res(100, 200), []), (res(100, 200), [])],                         # flagged at every phase
            [(res(100, 200), []), (res(100, 200), ["missed flag"])],
            [(res(100, 200), ["z"]), (res(100, 200), [])]]                       # neither figure counts it
    figures = logic_bench.repair_figures(cases, runs)
    assert figures["repair_failures"] == 2 and figures["repair_two_dead_flagged"] == 1
    assert figures["training_word_clocks_16"] == 200
    for wc in ((3900, 3100), (3100, 3900)):
        got = logic_bench.repair_figures([one], [[(res(*wc), [])]])
        assert got["training_word_clocks_16"] == 3900
    first = [{"finished": True, "word_clocks": 3950}, {"finished": True, "word_clocks": 10}]
    assert logic_bench.repair_figures([one], [[(res(1, 2, first), [])]])["training_word_clocks_16"] == 3950
    unfinished = {"bytes": [{"finished": False, "word_clocks": 5000}, {"finished": True, "word_clocks": 7}]}
    assert logic_bench.repair_figures([one], [[(unfinished, [])]])["training_word_clocks_16"] == 7
    assert logic_bench.repair_figures([one], [[({"bytes": []}, [])]])["training_word_clocks_16"] is None
    with pytest.raises(logic_bench.BenchError):
        logic_bench.repair_figures([one, two], [[]])


def test_misses_list_takes_repair_cases(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("logic16_dead_b0_lane3 1.625  a cause\n")
    assert logic_bench.read_misses(path, {"logic16_dead_b0_lane3"}) == {("logic16_dead_b0_lane3", 1.625): "a cause"}
    path.write_text("logic17_x 1.625  a cause\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(path)


def test_byte_pins_take_the_suffix_and_share_the_clocks():
    import lane_emul

    class Dut:
        clk250, clk125, rst, ser_d_0, ser_d_1, wclk_1, ser_d = "c250", "c125", "r", "s0", "s1", "w1", "s"
    pins0, pins1, plain = (lane_emul.BytePins(Dut, s) for s in ("_0", "_1", ""))
    assert (pins0.ser_d, pins1.ser_d, plain.ser_d) == ("s0", "s1", "s")
    assert (pins1.clk250, pins1.clk125, pins1.rst, pins1.wclk) == ("c250", "c125", "r", "w1")
    with pytest.raises(AttributeError):
        pins0.wclk
    with pytest.raises(lane_emul.EmulationError):
        lane_emul.BytePins(Dut, "_2")


def test_emulation_takes_its_lanes_from_the_model():
    import lane_emul

    class Model:
        offsets_v = [0.0] * 9
    assert lane_emul.model_lanes(Model) == 9
    Model.offsets_v = [0.0] * 8
    assert lane_emul.model_lanes(Model) == 8
    for bad in ([0.0] * 7, [0.0] * 16, None):
        Model.offsets_v = bad
        with pytest.raises(lane_emul.EmulationError):
            lane_emul.model_lanes(Model)


def test_build_parameters_name_bits_and_the_top():
    assert training.build_parameters(training.TOP, 8) == {"BITS": 8}
    assert training.build_parameters(training.TOP, 9) == {"BITS": 9}
    assert training.build_parameters(training.TOP16, 9) == {}
    for top, bits in ((training.TOP, 7), (training.TOP, True), (training.TOP16, 8), ("nokit_top", 8)):
        with pytest.raises(training.TrainingError):
            training.build_parameters(top, bits)


def test_reset_port_list_matches_the_16bit_top():
    import re
    import test_celsi16
    text = (ROOT / "rtl" / "celsi16_logic.sv").read_text()
    start = text.index("module celsi16_logic")
    header = text[start:text.index(");", start)]
    outputs = re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header)
    assert sorted(outputs) == sorted(test_celsi16.OUTPUT_PORTS16)


def test_the_16bit_top_builds_and_leaves_reset_with_no_unknown_output(tmp_path):
    build = training.build_logic(tmp_path / "build16", top=training.TOP16, bits=9)
    assert training.built_as(build) == (training.TOP16, 9)
    reset = training.run_cocotb(tmp_path / "reset16", {}, "reset16_x", test_module=training.TEST_MODULE16,
                                build_dir=build, top=training.TOP16, bits=9)
    assert reset["unknown_outputs"] == [] and len(reset["ports_checked"]) == 18
    # a build is used for its own top and BITS only
    with pytest.raises(training.TrainingError, match="holds"):
        training.run_cocotb(tmp_path / "reset8", {}, "reset_x", build_dir=build)


def _des8_reference(emu, clke_s, code):
    """des8's word slot by slot on every lane of the emulation (LaneEmulator.des8_word's docstring)."""
    import lane_emul
    words = []
    for bit in range(emu.lanes):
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


def test_nine_lane_emulation_words_match_the_slot_by_slot_reference():
    """LaneEmulator on a nine-lane model of the 16-bit lane's draw (a short of lanes 3 and 4, the spare
    live): 72-bit ser_d and des_d words, nine Vref codes, its des8 words against the slot-by-slot
    reference with the delay code changing (the spare's lane 8 among them), and at a passing point the
    spare's decisions its sent bits, a shorted lane's not."""
    import random
    import lane_emul
    from celsi import lane16
    models = [lane16.models(logic_bench.PARAMS_PATH, seed=16001, dead=({3: "short"}, None))[0] for _ in range(2)]
    emus = [lane_emul.LaneEmulator(None, m, wclk_phase_ns=1.625, suffix="_0") for m in models]
    assert [e.lanes for e in emus] == [9, 9]
    rng = random.Random(4)
    delay, vref, stood_in = 21, [31] * 9, 0
    for k in range(200):
        if rng.random() < 0.3:
            delay = rng.randrange(32)
        ser = rng.getrandbits(72)
        for emu in emus:
            emu.push_word(4e-9 * (k + 3), ser, vref, delay)
        if k >= 24:
            code = emus[0].delay_code
            clke = emus[0].times.clke_phase_s(code, emus[0].t0_s) + (k - 10) * 4e-9
            before = list(emus[0].last_slot)
            want = _des8_reference(emus[0], clke, code)
            got = emus[1].des8_word(clke, code)
            assert got == want, k
            stood_in += sum(emus[0].last_slot[b] - before[b] != 8 for b in range(9))
    assert stood_in > 10
    # at a delay code that passes, the spare's decisions are its sent bits (a live lane), the shorted
    # lanes' are not
    emu = lane_emul.LaneEmulator(None, models[0], wclk_phase_ns=1.625)
    for k in range(40):
        emu.push_word(4e-9 * (k + 3), rng.getrandbits(72), [31] * 9, 21)
    lag = emu.times.lag[8, 21]
    n = emu.n_pushed
    assert (emu.decisions[8, 64:n - 16] == emu.sent[8, 64 - lag:n - 16 - lag]).all()
    assert (emu.decisions[3, 64:n - 16] != emu.sent[3, 64 - lag:n - 16 - lag]).any()
