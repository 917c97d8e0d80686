"""The logic's self-checking bench around the link model and window tables (sign-off bench `logic`,
no corners).

    python3 -m celsi.logic_bench

Two kinds of case, tests/cases/logic_*.json, each with its reason in "about" (docs/logic.md lists them):
  - model cases (typed in): per-bit offsets and skews of celsi.model.LinkModel on the parameter file
    tests/cases/model_params_tt.json (or the case's params_file, such as the blocks bench's models of
    each corner, model_params_blocks_*.json); the logic is trained in Icarus through cocotb on the model
    (celsi.training.train, full byte width: ser8, the model, des8 and des_div emulated bit by bit);
  - window-table cases ("kind": "table", written by tests/cases/gen_logic_cases.py, which each file
    names): the pass or fail of every (bit, delay code, Vref code), the logic's ser_d looped back to
    its des_d with errors injected where the table fails (celsi.training.train_table,
    benches/cocotb/table_loop.py); the sweep is the table itself.
Each case runs at every phase of wclk of the bench (its phases: wclk's rising edge after a clk250 rising
edge, which the lane does not fix): first the cocotb test probe_latency at PROBE_PHASES_NS on the
window-table loopback (a delay code change from a passing point to one that errs on every decision)
and on the model, each phase's word clocks from the change at the pins to the first checker error and
the number of that word's bits decided on the new code; the phase at which the new code reaches the
checkers earliest (the least margin for a point followed by the next: the most new bits in the earliest
word, the first such phase of PROBE_PHASES_NS) is the bench's first phase, the phase half a clk250
period from it the second; with LOGIC_PHASES=4 (the environment; 2, the default, is the two above, which
CI runs) the phases a quarter and three quarters of a clk250 period from the first follow them, any
other value refused. Every (case, phase) run is checked:
  - training ended, within TRAINING_LIMIT_WC word clocks, with no loop time-out;
  - wclk's phase is the run's (as the emulation set it);
  - the bits flagged are exactly the case's out-of-range bits (those that pass nowhere) and its
    vref_cut_bits (those whose Vref window the DAC's end cuts: an offset beyond the DAC's range, the eye
    reaching into it; celsi.training.dac_cut_bits), or the case's expect_flagged_bits where it says
    expect_no_common; every out-of-range bit flagged reads ERR_i > 0 in PRBS mode after training (a dead
    bit never reads 0);
  - the flag no common eye raised exactly where the case says expect_no_common (not checked where every
    bit is out of range);
  - a delay loop that found no centre run (RUN's length 0) with no flag (no common eye, the delay loop's
    time-out) fails on its own message, whatever the delay it fell back to;
  - unless every bit is out of range or the case expects no common eye: delay and every trained bit's
    Vref within MAX_ERROR_STEPS of the exhaustive sweep's centre, and the eye-cut flag equal to the
    sweep's (its centre run touches delay code 0 or 31);
  - where the case names vref_cut_bits: the setting, the delay and every trained bit's Vref those that
    the sweeps give the other bits without them (held_out_failures: celsi.training.held_out_reference,
    the cut bits' sweeps failing everywhere, within MAX_ERROR_STEPS);
  - where the case says retrain (trained twice, the second started over the bus after the first ended,
    no reset between): the two trainings' delay code, every flag (per bit, eye cut, no common eye, the
    time-outs) and the Vref codes and slips of the bits that neither flagged are the same;
  - in PRBS mode after training, every trained bit locked with no loss of lock and zero errors, both by
    the logic's own counters and by celsi.prbs against the bit's PRBS7, with bits checked;
  - in mission mode, every trained bit's words come through unchanged (a word latency is found).
Then the reset test in Icarus (every output port checked for x or z while reset is held and after).
It prints each probe, each (case, phase) run's codes and each failed check on its own line, a run that
fails listed as a miss by case and phase (with its cause where tests/cases/logic_misses.txt lists it), and
    cases = N             byte cases run (tests/cases/logic_*.json; the repair cases below are counted apart)
    runs = N              (case, phase) runs of them
    misses = N            runs with a failed check (each named above), the repair cases' included
    listed_misses = N     of them, the misses that tests/cases/logic_misses.txt lists (a line a miss: the
                          case, the phase in ns and its cause; read_misses)
    new_misses = N        the misses that it does not list (they count in misses and failures all the
                          same: the list eases nothing)
    failures = N          failed checks over all runs
    worst_wc = N          the most word clocks of any training that ended (both of a retrain run)
    flagged_timeouts = N  cases with out-of-range bits or vref_cut_bits that ended, at every phase, with
                          exactly those bits flagged and every other check passed
    unknown_outputs = N   output ports that showed an x or z in the reset test
    probe_wc_min, probe_wc_max, probe_model_wc_min, probe_model_wc_max  probe_latency's word clocks over
                          the phases, on the loopback and on the model
    least_margin_phase_ns the bench's first phase
    cpu_s = N             CPU seconds of the logic's build and of the probes and runs with the simulator
and exits non-zero when a run cannot be made (a failed compile, a crash, an Icarus error, a probe that
sees no error) or an input is missing or garbled (a case, LOGIC_PHASES, the list of misses).
The 16-bit lane's repair cases, tests/cases/logic16_*.json (written by tests/cases/gen_logic16_cases.py,
docs/repair.md lists them), run beside them at the same phases and on the same workers: celsi16_logic
(built once, as celsi_logic is) trained through cocotb on two nine-lane models, one a byte (the 16-bit
lane's draw of celsi.model on the bench's parameter file, with the case's seed and dead lanes; byte 0's
wclk at the run's phase, byte 1's half a clk250 period later, celsi.training.train16). Each run is checked
(repair_failures_of): every byte ends trained (training ended within TRAINING_LIMIT_WC, no loop
time-out, the lanes flagged (BIT_TO) and dead (DEAD) exactly its dead lanes, its wclk phase the run's, the
16:8 stage's loads on clk125's edges) with the repair that the rule gives its dead lanes (expected_repair:
none dead, map none; one data lane k, map k and repaired; the spare, map none and spare dead; two or
more, map none and the repair error; a forced map, the map forced and no repair error), and a byte that
is not in repair error has every data bit through the steering error-free and locked with no loss of
lock (ERR_i, LOL_i, LOCK [i]) and against celsi.prbs on its eight data bits of rx_data, the unused lane's
checker locked with no error where that lane is live (ERR_S > 0 where it is dead), and its mission words
through; a retrain case's two trainings of each byte the same (map, repair flags, the flags, the codes).
Their figures, printed with the others (repair_cases and repair_runs: their count and their runs'):
    repair_failures = N          one-dead cases with any run failing its checks
    repair_two_dead_flagged = N  two-dead cases whose every run passes its checks (the byte with two dead
                                 lanes in repair error, map none; the other trained)
    training_word_clocks_16 = N  the most word clocks of either byte over every run of the repair cases
                                 (the first trainings of a retrain case included)
A failing repair run is a miss as a byte case's is (by case and phase, in tests/cases/logic_misses.txt
where listed), counted in misses and failures. The reset test runs on celsi16_logic too: unknown_outputs
counts the output ports of both tops that showed an x or z.
The logic is built once in Icarus (the run folder's sim_build, training.build_logic) and every probe,
run and the reset test read that build. The probes and runs go side by side, LOGIC_JOBS worker
processes (default 4) and LOGIC_IDLE_JOBS more at the idle priority (default none), each in its own folder with its own fixed seeds, so that what a run gives does
not depend on the others; they are printed in file order, the phases in order within a case. A model
run's link model is made once in its worker, pickled in its folder and loaded by the cocotb test (the
sweep is taken on the same model).
"""

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from celsi import training

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
PARAMS_PATH = CASES_DIR / "model_params_tt.json"
CASES_GLOB = "logic_*.json"
CASES16_GLOB = "logic16_*.json"                 # the 16-bit lane's repair cases
GENERATOR16 = "tests/cases/gen_logic16_cases.py"
REPAIR_CLASSES = ("one_dead", "two_dead", "forced", "retrain")
LANES16 = 9                                     # a byte's lanes in the 16-bit lane (lane 8 the spare)
MAP_NONE = 8
MISSES_PATH = CASES_DIR / "logic_misses.txt"   # the known misses, a line each (read_misses)
PHASES = 2                     # phases of wclk a case runs at, unless LOGIC_PHASES says 4
TRAINING_LIMIT_WC = 4000       # the specification's training time, word clocks
JOBS = 4                       # cases side by side (LOGIC_JOBS)
MAX_ERROR_STEPS = 1            # the specification's training rows, steps from the sweep's centre
FALLBACK_DELAY = 15            # the delay code of training with no common eye (docs/logic.md, phase 3)
PHASE_PERIOD_NS = 4.0          # clk250's period: wclk's phases lie in [0, 4) ns
PROBE_PHASES_NS = tuple(0.125 + 0.25 * k for k in range(16))   # probed phases, off the clk250 edges
PHASE_MATCH_NS = 1e-3          # wclk's phase as set against the run's
# probe_latency's table: every bit passes every Vref code at delay codes 0..7 and errs on every decision
# at 8..31 (an edge band of rate 1 over the whole delay axis), so that the first error word's count is
# the number of its bits decided on the new code; the change from 4 to 12 does not cross the slip at 16
PROBE_TABLE = {"windows": [[[[0, 63]] if d < 8 else [] for d in range(32)] for _ in range(8)],
               "edge_error_rate": 1.0, "edge_band": {"vref": 0, "delay": 31}}
PROBE_TABLE_CODES = {"probe_good": 4, "probe_bad": 12, "probe_vref": 32}
# on the model (tests/cases/model_params_tt.json): delay 21 passes every Vref code, delay 2 fails at
# Vref 32 on about one decision in six (its sweep)
PROBE_MODEL_CODES = {"probe_good": 21, "probe_bad": 2, "probe_vref": 32}


class BenchError(RuntimeError):
    """A case file is missing or garbled."""


def _bit_list(value, path, key):
    if not isinstance(value, list) or not all(isinstance(b, int) and not isinstance(b, bool) and
                                               0 <= b < training.BITS for b in value) or \
            len(set(value)) != len(value):
        raise BenchError(f"{path}: {key} must list bit numbers 0..7, each once")
    return value


def load_case(path):
    """A case: {"name", "about", "out_of_range_bits"[...]} and either "offsets_v"[8], "skews_s"[8]
    (a model case) or "kind": "table" with "table" and "generator" (a window-table case); optional
    "retrain" (true: trained twice with no reset between, compared), "expect_no_common" (true: an eye
    with no delay code common to every bit) with "expect_flagged_bits" (the bits that end flagged then;
    on a table, those that pass nowhere at the fallback delay code, FALLBACK_DELAY), "params_file" (a
    model case: a parameter file in tests/cases in place of model_params_tt.json, such as one with
    per-setting strobe delays), "expect_setting" (the trim setting that the sweep's rule picks,
    0 .. 3: checked against the sweep, so that a case is what it says) and "vref_cut_bits" (the bits,
    none of them out of range, whose Vref window the DAC's end cuts, which must end flagged but not dead;
    on a table, checked against the bits that the sweep leaves out for it, celsi.training.delay_centre's;
    not with expect_no_common)."""
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the case ({error})") from None
    if not isinstance(case, dict):
        raise BenchError(f"{path}: a case is a JSON object")
    kind = case.get("kind", "model")
    keys = ("name", "about", "out_of_range_bits") + \
        (("table", "generator") if kind == "table" else ("offsets_v", "skews_s"))
    if kind not in ("model", "table"):
        raise BenchError(f"{path}: kind must be 'model' or 'table', got {kind!r}")
    for key in keys:
        if key not in case:
            raise BenchError(f"{path}: no {key!r}")
    if kind == "model":
        for key in ("offsets_v", "skews_s"):
            values = case[key]
            if not isinstance(values, list) or len(values) != training.BITS or \
                    not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
                raise BenchError(f"{path}: {key} must be {training.BITS} numbers")
    bits = _bit_list(case["out_of_range_bits"], path, "out_of_range_bits")
    cut = _bit_list(case.get("vref_cut_bits", []), path, "vref_cut_bits")
    if set(cut) & set(bits):
        raise BenchError(f"{path}: a bit is in both out_of_range_bits {bits} and vref_cut_bits {cut}")
    for key in ("retrain", "expect_no_common"):
        if not isinstance(case.get(key, False), bool):
            raise BenchError(f"{path}: {key} must be true or false, got {case[key]!r}")
    no_common = case.get("expect_no_common", False)
    if no_common != ("expect_flagged_bits" in case):
        raise BenchError(f"{path}: expect_flagged_bits is given with expect_no_common true, and only then")
    if no_common and cut:
        raise BenchError(f"{path}: vref_cut_bits are held to the trained delay, which a case with "
                         "expect_no_common has not")
    if no_common:
        flagged = _bit_list(case["expect_flagged_bits"], path, "expect_flagged_bits")
        if not set(bits) <= set(flagged):
            raise BenchError(f"{path}: expect_flagged_bits {flagged} leave out an out-of-range bit {bits}")
    if kind == "table":
        try:
            sweeps = training.table_sweeps(case["table"])
        except training.TrainingError as error:
            raise BenchError(f"{path}: {error}") from None
        dead = [i for i in range(training.BITS) if not (sweeps[i] == 0).any()]
        if sorted(bits) != dead:
            raise BenchError(f"{path}: out_of_range_bits {bits} differ from the table's bits that pass "
                             f"nowhere {dead}")
        if not no_common and dead != list(range(training.BITS)):
            found = [i for i in training.delay_centre(sweeps)[1] if i not in dead]
            if sorted(cut) != found:
                raise BenchError(f"{path}: vref_cut_bits {cut} differ from the table's bits whose window the "
                                 f"DAC's end cuts (celsi.training.dac_cut_bits), {found}")
        live = [i for i in range(training.BITS) if i not in dead]
        common = [d for d in range(training.DELAY_CODES)
                  if live and all((sweeps[i][:, d] == 0).any() for i in live)]
        if no_common:
            if common:
                raise BenchError(f"{path}: expect_no_common, but every bit passes at delay codes {common}")
            at_fallback = [i for i in range(training.BITS) if not (sweeps[i][:, FALLBACK_DELAY] == 0).any()]
            if sorted(case["expect_flagged_bits"]) != at_fallback:
                raise BenchError(f"{path}: expect_flagged_bits {case['expect_flagged_bits']} differ from the "
                                 f"bits that pass nowhere at delay {FALLBACK_DELAY}, {at_fallback}")
    if "params_file" in case:
        name = case["params_file"]
        if kind != "model" or not isinstance(name, str) or "/" in name or \
                not (CASES_DIR / name).is_file():
            raise BenchError(f"{path}: params_file must name a parameter file in tests/cases of a model "
                             f"case, got {name!r}")
    if "expect_setting" in case:
        value = case["expect_setting"]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < training.SETTINGS:
            raise BenchError(f"{path}: expect_setting must be 0 .. {training.SETTINGS - 1}, got {value!r}")
    case["kind"] = kind
    case["vref_cut_bits"] = cut
    case["retrain"] = case.get("retrain", False)
    case["expect_no_common"] = no_common
    return case


def expected_eye_cut(min_window):
    """The sweep's eye-cut flag: its centre run (first longest run of the largest m) touches 0 or 31."""
    m = list(min_window)
    if len(m) != training.DELAY_CODES or max(m) <= 0:
        return False
    start, length = training.longest_run([v == max(m) for v in m])
    return start == 0 or start + length - 1 == training.DELAY_CODES - 1


def retrain_failures(first, second):
    """The differences between two trainings of one run (first, then second with no reset): the delay
    code, every flag, and the Vref codes and slips of the bits that neither training flagged."""
    failures = []
    if first is None:
        return ["the case says retrain, but the run holds no first training"]
    if first.get("setting") != second.get("setting"):
        failures.append(f"retrain: setting {first.get('setting')} then {second.get('setting')}")
    if first["delay_code"] != second["delay_code"]:
        failures.append(f"retrain: delay {first['delay_code']} then {second['delay_code']}")
    for key in ("eye_cut", "no_common"):
        if bool(first[key]) != bool(second[key]):
            failures.append(f"retrain: {key} {bool(first[key])} then {bool(second[key])}")
    for loop in ("delay_loop", "vref_loop", "align_loop"):
        if bool(first["timeouts"][loop]) != bool(second["timeouts"][loop]):
            failures.append(f"retrain: {loop} time-out {bool(first['timeouts'][loop])} then "
                            f"{bool(second['timeouts'][loop])}")
    flags1 = [i for i, f in enumerate(first["timeouts"]["bits"]) if f]
    flags2 = [i for i, f in enumerate(second["timeouts"]["bits"]) if f]
    if flags1 != flags2:
        failures.append(f"retrain: flagged bits {flags1} then {flags2}")
    for i in range(len(second["vref_codes"])):
        if i in flags1 or i in flags2:
            continue
        for key, name in (("vref_codes", "Vref"), ("slips", "slip")):
            if first[key][i] != second[key][i]:
                failures.append(f"retrain: bit {i}: {name} {first[key][i]} then {second[key][i]}")
    return failures


def case_failures(case, result, phase_ns=None):
    """The failed checks of one (case, phase) run's training result (a list of messages); phase_ns: the
    run's phase of wclk, checked against the one the emulation set (not checked where None)."""
    failures = []
    no_common_case = case.get("expect_no_common", False)
    cut = list(case.get("vref_cut_bits", []))
    expected = sorted(case["expect_flagged_bits"] if no_common_case else case["out_of_range_bits"] + cut)
    flagged = [i for i, f in enumerate(result["timeouts"]["bits"]) if f]
    trained = [i for i in range(training.BITS) if i not in expected]
    all_out = len(case["out_of_range_bits"]) == training.BITS
    if not result["finished"]:
        failures.append("training did not end")
    off_edges = result.get("tx_take_off_edges_ns")
    if not isinstance(off_edges, list):
        failures.append("the 16:8 stage's loads were not watched (no tx_take_off_edges_ns)")
    elif off_edges:
        failures.append(f"the 16:8 stage took clk125's words on {len(off_edges)} clk250 edges between clk125's "
                        f"(the first at {off_edges[0]} ns): the SDC's multicycle paths into it do not hold")
    if result["word_clocks"] > TRAINING_LIMIT_WC:
        failures.append(f"training took {result['word_clocks']} word clocks (> {TRAINING_LIMIT_WC})")
    if phase_ns is not None:
        got = result.get("wclk_phase_ns")
        if got is None or abs((got - phase_ns + PHASE_PERIOD_NS / 2) % PHASE_PERIOD_NS
                              - PHASE_PERIOD_NS / 2) > PHASE_MATCH_NS:
            failures.append(f"wclk's phase {got} ns, the run's {phase_ns} ns")
    for loop in ("delay_loop", "vref_loop", "align_loop"):
        if result["timeouts"][loop]:
            failures.append(f"{loop} timed out")
    if flagged != expected:
        failures.append(f"flagged bits {flagged}, expected {expected}")
    # the dead verdict (register DEAD): exactly the bits that pass nowhere, the repair's bits to map out
    dead = result.get("dead_bits")
    if not isinstance(dead, list):
        failures.append("the run read no dead bits (register DEAD)")
    elif sorted(dead) != sorted(case["out_of_range_bits"]):
        failures.append(f"dead bits {sorted(dead)}, expected {sorted(case['out_of_range_bits'])} (those that pass nowhere)")
    for i in flagged:
        # (a bit that the DAC's end cuts, left at code 32, may pass there: not held to errors)
        if i in expected and i not in cut and result["prbs"]["checker_errors"][i] == 0:
            failures.append(f"bit {i}: flagged, but ERR_{i} reads 0 in PRBS mode after training")
    if not all_out and bool(result["no_common"]) != no_common_case:
        failures.append(f"no common eye {'raised' if result['no_common'] else 'not raised'}, expected "
                        f"{'raised' if no_common_case else 'clear'}")
    run = result.get("best_run")
    if run is None:
        failures.append("the run holds no centre run (RUN, RUN_M)")
    elif run["length"] == 0 and not result["no_common"] and not result["timeouts"]["delay_loop"]:
        failures.append(f"the delay loop found no centre run and no flag was raised (delay "
                        f"{result['delay_code']} taken)")
    if case.get("retrain", False):
        failures += retrain_failures(result.get("first"), result)
    if not trained:
        return failures
    if no_common_case:
        return failures + _trained_bit_failures(result, trained)
    if result["setting"] != result["sweep_setting"]:
        failures.append(f"trim setting {result['setting']}, the sweep's rule picks {result['sweep_setting']}")
    if "expect_setting" in case and result["sweep_setting"] != case["expect_setting"]:
        failures.append(f"the case expects the sweep to pick setting {case['expect_setting']}, it picks "
                        f"{result['sweep_setting']}")
    if result["delay_centre"] is None:
        failures.append("the sweep has no delay centre although a bit passes")
    elif result["training_delay_error_steps"] > MAX_ERROR_STEPS:
        failures.append(f"delay {result['delay_code']} is {result['training_delay_error_steps']} steps "
                        f"from the sweep's centre {result['delay_centre']}")
    if "eye_cut" in result and bool(result["eye_cut"]) != expected_eye_cut(result["min_window"]):
        failures.append(f"eye-cut flag {result['eye_cut']}, the sweep's {expected_eye_cut(result['min_window'])}")
    failures += vref_failures(result["vref_codes"], result["vref_centres"], trained, "the sweep's centre")
    if cut:
        failures += held_out_failures(result, trained)
    return failures + _trained_bit_failures(result, trained)


def held_out_failures(result, trained):
    """The checks of a case with vref_cut_bits against what the other bits train without them (the
    result's "held_out": the exhaustive sweeps with the cut bits failing everywhere, so that the rule that
    flags them takes no part): the trim setting that setting_choice picks there, the delay within
    MAX_ERROR_STEPS of that sweep's centre, and each trained bit's Vref within MAX_ERROR_STEPS of its
    centre there at the trained delay."""
    held = result.get("held_out")
    if not isinstance(held, dict):
        return ["the run gives no reference without the cut bits (held_out)"]
    failures = []
    if result["setting"] != held["setting"]:
        failures.append(f"trim setting {result['setting']}, without the cut bits the sweep's rule picks "
                        f"{held['setting']}")
    error = abs(result["delay_code"] - held["delay_centre"])
    if error > MAX_ERROR_STEPS:
        failures.append(f"delay {result['delay_code']} is {error} steps from the centre without the cut bits "
                        f"{held['delay_centre']}")
    return failures + vref_failures(result["vref_codes"], held["vref_centres"], trained,
                                    "its centre without the cut bits")


def vref_failures(codes, centres, trained, what):
    """The trained bits whose Vref code lies more than MAX_ERROR_STEPS from its centre (a bit with none
    counts VREF_CODES steps), a message each naming what the centre is."""
    failures = []
    for i in trained:
        centre = centres[i]
        error = training.VREF_CODES if centre is None else abs(codes[i] - centre)
        if error > MAX_ERROR_STEPS:
            failures.append(f"bit {i}: Vref {codes[i]} is {error} steps from {what} {centre}")
    return failures


def _trained_bit_failures(result, trained):
    """PRBS mode and mission mode on the trained bits."""
    failures = []
    prbs = result["prbs"]
    for i in trained:
        counted = prbs["checker_errors"][i]
        ref = prbs["reference"][i]
        if counted != 0:
            failures.append(f"bit {i}: {counted} PRBS checker errors after training")
        if "locked" in prbs and not prbs["locked"][i]:
            failures.append(f"bit {i}: its PRBS checker is not locked after training")
        if "losses_of_lock" in prbs and prbs["losses_of_lock"][i] != 0:
            failures.append(f"bit {i}: {prbs['losses_of_lock'][i]} losses of lock after training")
        if ref["errors"] is None or ref["checked"] == 0:
            failures.append(f"bit {i}: the received words do not align with its PRBS7")
        elif ref["errors"] != 0:
            failures.append(f"bit {i}: {ref['errors']} bit errors of {ref['checked']} against its PRBS7")
        if result["latency_by_bit"][i] is None:
            failures.append(f"bit {i}: mission words did not come through")
    return failures


# ---- the 16-bit lane's repair cases ----------------------------------------------------------------

def dead_lane_set(dead):
    """The lanes that a byte's dead lanes {lane: "open" | "short"} kill: an open lane itself, a short its
    lane and the next."""
    lanes = set()
    for lane, kind in dead.items():
        lane = int(lane)
        lanes |= {lane, lane + 1} if kind == "short" else {lane}
    return sorted(lanes)


def expected_repair(dead_lanes, force=None):
    """The repair that the rule gives a byte (its lanes without a trained code, dead_lanes; force: a
    MAP_SET written with FORCE, or None): {"map", "repaired", "repair_error", "spare_dead"}, None where a
    flag is not held to a value (repaired under a forced map)."""
    dead_lanes = sorted(set(dead_lanes))
    if force is not None:
        if dead_lanes:
            raise BenchError("a forced map is held to a byte with no dead lane only")
        return {"map": force if force < MAP_NONE else MAP_NONE, "repaired": None, "repair_error": False,
                "spare_dead": False}
    if not dead_lanes:
        return {"map": MAP_NONE, "repaired": False, "repair_error": False, "spare_dead": False}
    if len(dead_lanes) >= 2:
        return {"map": MAP_NONE, "repaired": False, "repair_error": True, "spare_dead": None}
    lane = dead_lanes[0]
    if lane == MAP_NONE:
        return {"map": MAP_NONE, "repaired": False, "repair_error": False, "spare_dead": True}
    return {"map": lane, "repaired": True, "repair_error": False, "spare_dead": False}


def _dead_of(value, path, byte):
    if not isinstance(value, dict):
        raise BenchError(f"{path}: dead[{byte}] must map lanes to 'open' or 'short'")
    out = {}
    for key, kind in value.items():
        if not isinstance(key, str) or not key.isdigit() or not 0 <= int(key) < LANES16 or \
                kind not in ("open", "short") or (kind == "short" and int(key) + 1 >= LANES16):
            raise BenchError(f"{path}: dead[{byte}]: lane {key!r}: {kind!r} is not an open or a short of a lane "
                             f"0..{LANES16 - 1} (a short names the lower lane)")
        out[int(key)] = kind
    lanes = [lane for k, kind in out.items() for lane in ((k, k + 1) if kind == "short" else (k,))]
    if len(lanes) != len(set(lanes)):
        raise BenchError(f"{path}: dead[{byte}]: a lane is in two faults")
    return out


def load_case16(path):
    """A repair case of the 16-bit lane: {"name" (logic16_...), "about", "kind": "repair", "generator"
    (GENERATOR16), "class" (REPAIR_CLASSES), "seed" (the 16-bit lane's draw's), "dead" [2] (per byte
    {lane: "open" | "short"}, lanes as text), optional "force_maps" [2] (per byte a MAP_SET 0..15 or null)
    and "retrain"}; each class what it says: one_dead one byte with one open lane, the other clean, no
    force; two_dead one byte with two dead lanes (a short, or two opens), the other clean; forced no dead
    lane and a forced map; retrain trained twice. The case gains "dead_lanes" [2] and "expect" [2]
    (expected_repair). A missing or garbled key is refused (BenchError)."""
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the case ({error})") from None
    if not isinstance(case, dict):
        raise BenchError(f"{path}: a case is a JSON object")
    for key in ("name", "about", "kind", "generator", "class", "seed", "dead"):
        if key not in case:
            raise BenchError(f"{path}: no {key!r}")
    name = case["name"]
    if not isinstance(name, str) or not name.startswith("logic16_") or name != path.stem:
        raise BenchError(f"{path}: the name must be logic16_... and the file's, got {name!r}")
    if case["kind"] != "repair" or case["generator"] != GENERATOR16:
        raise BenchError(f"{path}: kind must be 'repair' and generator {GENERATOR16}")
    if not isinstance(case["about"], str) or not case["about"].strip():
        raise BenchError(f"{path}: about must say what the case breaks")
    if case["class"] not in REPAIR_CLASSES:
        raise BenchError(f"{path}: class must be one of {', '.join(REPAIR_CLASSES)}, got {case['class']!r}")
    seed = case["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise BenchError(f"{path}: seed must be a whole number >= 0, got {seed!r}")
    dead = case["dead"]
    if not isinstance(dead, list) or len(dead) != 2:
        raise BenchError(f"{path}: dead must give one entry a byte (two)")
    dead = [_dead_of(d, path, b) for b, d in enumerate(dead)]
    forces = case.get("force_maps", [None, None])
    if not isinstance(forces, list) or len(forces) != 2 or \
            not all(f is None or (isinstance(f, int) and not isinstance(f, bool) and 0 <= f < 16) for f in forces):
        raise BenchError(f"{path}: force_maps must give per byte a MAP_SET 0..15 or null, got {forces!r}")
    retrain = case.get("retrain", False)
    if not isinstance(retrain, bool):
        raise BenchError(f"{path}: retrain must be true or false, got {retrain!r}")
    lanes = [dead_lane_set(d) for d in dead]
    kind = case["class"]
    counts = sorted(len(x) for x in lanes)
    forced = any(f is not None for f in forces)
    opens = [len(d) == 1 and list(d.values()) == ["open"] for d in dead]
    if kind == "one_dead" and not (counts == [0, 1] and any(opens) and not forced and not retrain):
        raise BenchError(f"{path}: a one_dead case has one open lane in one byte, the other byte clean, no "
                         "forced map and no retrain")
    if kind == "two_dead" and not (counts == [0, 2] and not forced and not retrain):
        raise BenchError(f"{path}: a two_dead case has two dead lanes in one byte, the other byte clean")
    if kind == "forced" and not (counts == [0, 0] and forced and not retrain):
        raise BenchError(f"{path}: a forced case has no dead lane and a forced map")
    if kind == "retrain" and not (retrain and not forced):
        raise BenchError(f"{path}: a retrain case says retrain, with no forced map")
    case.update(dead=dead, force_maps=forces, retrain=retrain, dead_lanes=lanes,
                expect=[expected_repair(lanes[b], forces[b]) for b in range(2)])
    return case


def _phase_off(got, phase_ns):
    return got is None or abs((got - phase_ns + PHASE_PERIOD_NS / 2) % PHASE_PERIOD_NS
                              - PHASE_PERIOD_NS / 2) > PHASE_MATCH_NS


def byte16_failures(entry, dead_lanes, expect, phase_ns=None):
    """The failed checks of one byte of a 16-bit lane's run (train16's bytes[b]) against its dead lanes and
    the repair expected (expected_repair); phase_ns: the byte's wclk phase (not checked where None)."""
    failures = []
    if not entry.get("finished"):
        failures.append("training did not end")
    if entry.get("word_clocks") is None or entry["word_clocks"] > TRAINING_LIMIT_WC:
        failures.append(f"training took {entry.get('word_clocks')} word clocks (> {TRAINING_LIMIT_WC})")
    off_edges = entry.get("tx_take_off_edges_ns")
    if not isinstance(off_edges, list):
        failures.append("the 16:8 stage's loads were not watched (no tx_take_off_edges_ns)")
    elif off_edges:
        failures.append(f"the 16:8 stage took clk125's words on {len(off_edges)} clk250 edges between clk125's")
    if phase_ns is not None and _phase_off(entry.get("wclk_phase_ns"), phase_ns):
        failures.append(f"wclk's phase {entry.get('wclk_phase_ns')} ns, the run's {phase_ns} ns")
    for loop in ("delay_loop", "vref_loop", "align_loop"):
        if entry["timeouts"][loop]:
            failures.append(f"{loop} timed out")
    flagged = [i for i, f in enumerate(entry["timeouts"]["bits"]) if f]
    if flagged != sorted(dead_lanes):
        failures.append(f"flagged lanes {flagged}, expected {sorted(dead_lanes)}")
    if sorted(entry.get("dead_bits") or []) != sorted(dead_lanes):
        failures.append(f"dead lanes {sorted(entry.get('dead_bits') or [])}, expected {sorted(dead_lanes)}")
    repair = entry.get("repair")
    if not isinstance(repair, dict):
        return failures + ["the run read no repair (REPAIR)"]
    if repair["map"] != expect["map"]:
        failures.append(f"map {repair['map']}, expected {expect['map']}")
    for key in ("repaired", "repair_error", "spare_dead"):
        if expect[key] is not None and bool(repair[key]) != expect[key]:
            failures.append(f"{key.replace('_', ' ')} {'set' if repair[key] else 'clear'}, expected "
                            f"{'set' if expect[key] else 'clear'}")
        if f"status_{key}" in repair and bool(repair[f"status_{key}"]) != bool(repair[key]):
            failures.append(f"STATUS's {key.replace('_', ' ')} differs from REPAIR's")
    if expect["repair_error"]:
        return failures
    # the data bits through the steering, the unused lane's checker
    prbs = entry["prbs"]
    for i in range(training.BITS):
        ref = prbs["reference"][i]
        if prbs["checker_errors"][i] != 0:
            failures.append(f"data bit {i}: {prbs['checker_errors'][i]} PRBS checker errors after training")
        if not prbs["locked"][i]:
            failures.append(f"data bit {i}: its PRBS checker is not locked after training")
        if prbs["losses_of_lock"][i] != 0:
            failures.append(f"data bit {i}: {prbs['losses_of_lock'][i]} losses of lock after training")
        if ref["errors"] is None or ref["checked"] == 0:
            failures.append(f"data bit {i}: the received words do not align with its PRBS7")
        elif ref["errors"] != 0:
            failures.append(f"data bit {i}: {ref['errors']} bit errors of {ref['checked']} against its PRBS7")
        if entry["latency_by_bit"][i] is None:
            failures.append(f"data bit {i}: mission words did not come through")
    unused_lane = repair["map"] if 0 <= repair["map"] < MAP_NONE else MAP_NONE
    unused = prbs.get("unused")
    if not isinstance(unused, dict):
        failures.append("the run read no unused lane's counters (ERR_S, LOL_S)")
    elif unused_lane in dead_lanes:
        if unused["errors"] == 0:
            failures.append(f"the unused lane {unused_lane} is dead, but ERR_S reads 0")
    else:
        if unused["errors"] != 0 or unused["losses_of_lock"] != 0 or not prbs["locked"][MAP_NONE]:
            failures.append(f"the unused lane {unused_lane}: {unused['errors']} errors, {unused['losses_of_lock']} "
                            f"losses of lock, {'locked' if prbs['locked'][MAP_NONE] else 'not locked'}")
    return failures


def repair_retrain_failures(first, second):
    """The differences between a byte's two trainings (no reset between): retrain_failures' and the repair's
    map and flags."""
    if first is None:
        return ["the case says retrain, but the run holds no first training"]
    failures = retrain_failures(first, second)
    r1, r2 = first.get("repair") or {}, second.get("repair") or {}
    for key in ("map", "repaired", "repair_error", "spare_dead"):
        if r1.get(key) != r2.get(key):
            failures.append(f"retrain: {key.replace('_', ' ')} {r1.get(key)} then {r2.get(key)}")
    if sorted(first.get("dead_bits") or []) != sorted(second.get("dead_bits") or []):
        failures.append(f"retrain: dead lanes {first.get('dead_bits')} then {second.get('dead_bits')}")
    return failures


def repair_failures_of(case, result, phase_ns=None):
    """The failed checks of one (repair case, phase) run (train16's result), each named by its byte."""
    failures = []
    phases = [None, None] if phase_ns is None else training.byte_phases(phase_ns)
    for byte in range(2):
        entry = result["bytes"][byte]
        messages = byte16_failures(entry, case["dead_lanes"][byte], case["expect"][byte], phases[byte])
        if case["retrain"]:
            first = result.get("first")
            messages += repair_retrain_failures(first[byte] if first else None, entry)
        failures += [f"byte {byte}: {m}" for m in messages]
    return failures


def repair_figures(cases, runs):
    """The repair figures of the repair cases and their runs (runs[k]: [(result, failures)] a phase of
    cases[k]): repair_failures, repair_two_dead_flagged, training_word_clocks_16 (None where no training
    ended)."""
    if len(cases) != len(runs):
        raise BenchError("the repair figures need one row of runs a case")
    one_failed = sum(1 for case, row in zip(cases, runs) if case["class"] == "one_dead" and any(f for _, f in row))
    two_flagged = sum(1 for case, row in zip(cases, runs)
                      if case["class"] == "two_dead" and row and not any(f for _, f in row))
    counts = []
    for row in runs:
        for result, _ in row:
            for trainings in (result.get("bytes"), result.get("first")):
                for entry in trainings or []:
                    if entry.get("finished") and entry.get("word_clocks") is not None:
                        counts.append(int(entry["word_clocks"]))
    return {"repair_failures": one_failed, "repair_two_dead_flagged": two_flagged,
            "training_word_clocks_16": max(counts) if counts else None}


def models16(case, params_path=PARAMS_PATH):
    """The two bytes' nine-lane models of a repair case: the 16-bit lane's draw (celsi.lane16.models) on the
    parameter file with the case's seed and its dead lanes."""
    from celsi import lane16, model, params
    try:
        return list(lane16.models(params_path, seed=case["seed"], dead=[d or None for d in case["dead"]]))
    except (model.ModelError, params.ParamsError, OSError) as error:
        raise BenchError(f"{case['name']}: the 16-bit lane's models: {error}") from None


def run_case16(case, folder, phase_ns, build_dir=None):
    """Train one repair case at one phase in folder / its name / phase_<phase> on celsi16_logic (built in
    build_dir); returns (result, CPU seconds with the simulator)."""
    start = _cpu_s()
    where = folder / case["name"] / f"phase_{phase_name(phase_ns)}"
    result = training.train16(models16(case), where, phase_ns, retrain=case["retrain"],
                              force_maps=case["force_maps"], seed=case["seed"], build_dir=build_dir)
    return result, _cpu_s() - start


def describe16(case, phase_ns, result, cpu_s):
    """One line of a repair run: per byte its setting, delay, nine Vref codes, map and flags."""
    parts = []
    for byte, entry in enumerate(result["bytes"]):
        r = entry["repair"]
        flags = [i for i, f in enumerate(entry["timeouts"]["bits"]) if f]
        parts.append(f"byte {byte}: setting {entry['setting']}, delay {entry['delay_code']}, vref {entry['vref_codes']}, "
                     f"slips {entry['slips']}, flagged lanes {flags}, dead {entry['dead_bits']}, map {r['map']}"
                     f"{' repaired' if r['repaired'] else ''}{' repair-error' if r['repair_error'] else ''}"
                     f"{' spare-dead' if r['spare_dead'] else ''}, {entry['word_clocks']} word clocks, "
                     f"latency {entry['latency_by_bit']}")
    return (f"case {case['name']} (repair, {case['class']}) phase {phase_name(phase_ns)} ns: " + "; ".join(parts)
            + f"; {cpu_s:.1f} s CPU (with the simulator)")


def _cpu_s():
    """CPU seconds of this process and of the simulators it has run."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def phase_name(phase_ns):
    return f"{phase_ns:.3f}"


def run_case(case, folder, phase_ns, build_dir=None):
    """Train one case at one phase of wclk in folder / its name / phase_<phase>, on the logic built in
    build_dir (training.build_logic; built in the run's folder where None); returns (result, CPU seconds
    with the simulator)."""
    start = _cpu_s()
    where = folder / case["name"] / f"phase_{phase_name(phase_ns)}"
    if case["kind"] == "table":
        result = training.train_table(case["table"], where, wclk_phase_ns=phase_ns,
                                      retrain=case["retrain"], build_dir=build_dir,
                                      held_out=case["vref_cut_bits"])
    else:
        params_path = CASES_DIR / case["params_file"] if "params_file" in case else PARAMS_PATH
        result = training.train(params_path, where, offsets_v=case["offsets_v"], skews_s=case["skews_s"],
                                wclk_phase_ns=phase_ns, retrain=case["retrain"], build_dir=build_dir,
                                held_out=case["vref_cut_bits"])
    return result, _cpu_s() - start


def run_probe(kind, folder, phase_ns, build_dir=None):
    """probe_latency at one phase on the loopback ("table") or the model; returns (result, CPU s)."""
    start = _cpu_s()
    where = folder / "probe" / kind / f"phase_{phase_name(phase_ns)}"
    if kind == "table":
        result = training.probe_latency(where, phase_ns, PROBE_TABLE_CODES, table=PROBE_TABLE,
                                        build_dir=build_dir)
    else:
        result = training.probe_latency(where, phase_ns, PROBE_MODEL_CODES, params_path=PARAMS_PATH,
                                        build_dir=build_dir)
    return result, _cpu_s() - start


def arrival_bits(probe):
    """When the new code reaches the checkers, in bits after the change: 16 a word clock to the first
    error word, less that word's bits decided on the new code (its largest count over the bits)."""
    counts = probe.get("first_error_counts")
    if probe.get("first_error_wc") is None or not counts or len(counts) != training.BITS:
        raise BenchError(f"a probe without its first error word: {probe!r}")
    return 16 * int(probe["first_error_wc"]) - max(int(c) for c in counts)


def bench_phases(probes, count=PHASES):
    """The bench's phases from the loopback's probes [(phase_ns, probe result)]: the first phase at
    which the new code arrives earliest (the least margin), and the phase half a period from it; with
    count 4, then the phases a quarter and three quarters of a period from the first."""
    if count not in (2, 4):
        raise BenchError(f"the bench runs 2 or 4 phases of wclk, not {count!r}")
    if not probes:
        raise BenchError("no probe of wclk's phase")
    least = min(probes, key=lambda item: arrival_bits(item[1]))[0]
    steps = (0, 2) if count == 2 else (0, 2, 1, 3)
    return [(least + step * PHASE_PERIOD_NS / 4) % PHASE_PERIOD_NS for step in steps]


def phase_count(environ=None):
    """The phases of wclk a case runs at: LOGIC_PHASES, 2 (the default, where unset or blank) or 4;
    anything else is refused (BenchError)."""
    environ = os.environ if environ is None else environ
    text = environ.get("LOGIC_PHASES", "").strip()
    if not text:
        return PHASES
    if text not in ("2", "4"):
        raise BenchError(f"LOGIC_PHASES={text!r}: the bench runs 2 or 4 phases of wclk")
    return int(text)


def read_misses(path=MISSES_PATH, case_names=None):
    """The known misses, {(case, phase_ns): cause}, of the list at path: a line a miss, the case's name,
    wclk's phase in ns (0 <= phase < 4, as the bench prints it) and its cause, apart by white space; '#'
    starts a comment, blank lines are skipped. A missing file, a garbled line, a miss listed twice or
    (with case_names) a case that is not one is refused (BenchError, one line)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the list of misses ({error})") from None
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split(None, 2)
        where = f"{path.name}: line {number}"
        if len(fields) < 3:
            raise BenchError(f"{where}: a miss is its case, its phase in ns and its cause, got {line!r}")
        name, phase_text, cause = fields
        if not name.startswith(("logic_", "logic16_")) or not name.replace("_", "").isalnum() or \
                not name.isascii():
            raise BenchError(f"{where}: {name!r} is not a case's name (logic_... or logic16_...)")
        try:
            phase = float(phase_text)
        except ValueError:
            phase = None
        if phase is None or not 0 <= phase < PHASE_PERIOD_NS:
            raise BenchError(f"{where}: the phase {phase_text!r} is not a number 0 <= phase < "
                             f"{PHASE_PERIOD_NS:g} ns")
        if case_names is not None and name not in case_names:
            raise BenchError(f"{where}: no case {name} in tests/cases")
        if any(n == name and abs(ph - phase) <= PHASE_MATCH_NS for n, ph in misses):
            raise BenchError(f"{where}: {name} at {phase_text} ns is listed twice")
        misses[(name, phase)] = cause
    return misses


def listed_cause(misses, name, phase_ns):
    """The cause that the list of misses gives a (case, phase) run, or None where it lists none."""
    for (n, ph), cause in misses.items():
        if n == name and abs(ph - phase_ns) <= PHASE_MATCH_NS:
            return cause
    return None


def split_misses(misses, known):
    """(listed, new): the misses [(case, phase_ns, messages)] that the list of misses `known` (read_misses)
    names, each with its cause [(case, phase_ns, messages, cause)], and those that it does not name."""
    listed, new = [], []
    for name, phase_ns, messages in misses:
        cause = listed_cause(known, name, phase_ns)
        if cause is None:
            new.append((name, phase_ns, messages))
        else:
            listed.append((name, phase_ns, messages, cause))
    return listed, new


def worst_word_clocks(results):
    """The most word clocks of any training that ended over the results (a retrain run's first training
    included), or None where none ended."""
    counts = []
    for result in results:
        for training_run in (result, result.get("first")):
            if training_run and training_run.get("finished", True) and training_run.get("word_clocks") is not None:
                counts.append(int(training_run["word_clocks"]))
    return max(counts) if counts else None


def _count(name, default, least):
    """celsi.ngspice.whole_number_env's count of `name`, its refusal a BenchError."""
    from celsi import ngspice
    try:
        return ngspice.whole_number_env(name, default, least=least)
    except ngspice.InputError as error:
        raise BenchError(str(error)) from None


def jobs():
    """Worker processes: LOGIC_JOBS, a whole number from 1 up, else JOBS."""
    return _count("LOGIC_JOBS", JOBS, 1)


def idle_jobs():
    """Worker processes more at the idle priority (SCHED_IDLE: they take only the cores that nothing else
    wants, as the blocks bench's idle block runs do): LOGIC_IDLE_JOBS, a whole number from 0 up, else 0."""
    return _count("LOGIC_IDLE_JOBS", 0, 0)


def _start_worker(started, normal):
    """A worker process's start: the first `normal` workers keep the bench's priority, each one after them
    (and so the simulator that it starts) runs at the idle priority."""
    with started.get_lock():
        index = started.value
        started.value += 1
    if index >= normal:
        os.sched_setscheduler(0, os.SCHED_IDLE, os.sched_param(0))


def worker_pool(workers, idle):
    """A process pool of workers + idle processes, idle of them at the idle priority (_start_worker). Each
    case goes to the next free worker, whichever its priority: a case's result depends on its own fixed
    seeds alone."""
    import multiprocessing
    context = multiprocessing.get_context("fork")
    started = context.Value("i", 0)
    return ProcessPoolExecutor(max_workers=workers + idle, mp_context=context, initializer=_start_worker,
                               initargs=(started, workers))


def main(argv=None):
    from celsi import ngspice
    parser = ngspice.CommandParser(prog="python3 -m celsi.logic_bench",
                                   description="The logic's self-checking bench around the link model (sign-off bench logic).",
                                   epilog="It takes no argument: it runs every case tests/cases/logic_*.json, its run folder $SIGNOFF_DIR "
                                          "(build/logic_bench without it).")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    cases = sorted((ROOT / "tests" / "cases").glob(CASES_GLOB))
    cases16 = sorted((ROOT / "tests" / "cases").glob(CASES16_GLOB))
    if not cases:
        print(f"logic bench: no cases {CASES_GLOB} in tests/cases", file=sys.stderr)
        return 2
    if not PARAMS_PATH.is_file():
        print(f"logic bench: no parameter file {PARAMS_PATH}", file=sys.stderr)
        return 2
    failures = 0
    misses = []
    try:
        loaded = [load_case(path) for path in cases]
        loaded16 = [load_case16(path) for path in cases16]
        known = read_misses(MISSES_PATH, {case["name"] for case in loaded + loaded16})
        count = phase_count()
        workers, idle = jobs(), idle_jobs()
        build_start = _cpu_s()
        build_dir = training.build_logic(folder / "sim_build")
        build16 = training.build_logic(folder / "sim_build16", top=training.TOP16, bits=LANES16) \
            if loaded16 else None
        cpu_s = _cpu_s() - build_start
        with worker_pool(workers, idle) as pool:
            probe_runs = {kind: [pool.submit(run_probe, kind, folder, ph, build_dir) for ph in PROBE_PHASES_NS]
                          for kind in ("table", "model")}
            probes = {kind: [run.result() for run in runs] for kind, runs in probe_runs.items()}
            cpu_s += sum(c for kind in probes for _, c in probes[kind])
            for kind in ("table", "model"):
                for ph, (probe, _) in zip(PROBE_PHASES_NS, probes[kind]):
                    print(f"probe {kind} phase {phase_name(ph)} ns: first error {probe['first_error_wc']} word "
                          f"clocks after the change, counts in that word {probe['first_error_counts']}"
                          + (f", new code {arrival_bits(probe)} bits after the change" if kind == "table"
                             else ""))
            phases = bench_phases([(ph, probe) for ph, (probe, _) in zip(PROBE_PHASES_NS, probes["table"])],
                                  count)
            print(f"phases of wclk (ns after a clk250 edge): {[phase_name(ph) for ph in phases]} (the first "
                  "the least margin)")
            # the repair runs (the longest) first, then the byte cases
            runs16 = [[pool.submit(run_case16, case, folder, ph, build16) for ph in phases] for case in loaded16]
            runs = [[pool.submit(run_case, case, folder, ph, build_dir) for ph in phases] for case in loaded]
            done16 = [[run.result() for run in row] for row in runs16]
            done = [[run.result() for run in row] for row in runs]
        flagged_timeouts = 0
        for case, row in zip(loaded, done):
            case_ok = True
            for ph, (result, run_cpu_s) in zip(phases, row):
                cpu_s += run_cpu_s
                messages = case_failures(case, result, ph)
                failures += len(messages)
                if messages:
                    misses.append((case["name"], ph, messages))
                    case_ok = False
                first = result.get("first")
                print(f"case {case['name']} ({case['kind']}) phase {phase_name(ph)} ns: setting {result['setting']} "
                      f"(sweep's {result['sweep_setting']}), delay {result['delay_code']} "
                      f"(centre {result['delay_centre']}), vref {result['vref_codes']} (centres "
                      f"{result['vref_centres']}), slips {result['slips']}, {result['word_clocks']} word clocks, "
                      f"run {result['best_run']}, word latency {result['word_latency_cycles']} cycles, flagged bits "
                      f"{[i for i, f in enumerate(result['timeouts']['bits']) if f]}, eye cut {result['eye_cut']}, "
                      f"no common {result['no_common']}"
                      + (f", first training: delay {first['delay_code']}, vref {first['vref_codes']}, slips "
                         f"{first['slips']}, flagged bits {[i for i, f in enumerate(first['timeouts']['bits']) if f]}"
                         if first else "")
                      + f", {run_cpu_s:.1f} s CPU (with the simulator)")
                for message in messages:
                    print(f"case {case['name']} phase {phase_name(ph)} ns: FAILED: {message}")
                where = folder / case["name"] / f"phase_{phase_name(ph)}"
                (where / "result.json").write_text(json.dumps(result))
            if case_ok and (case["out_of_range_bits"] or case["vref_cut_bits"]) and not case["expect_no_common"]:
                # the out-of-range bits and those whose window the DAC's end cuts flagged (and no other),
                # the other bits trained and checked
                flagged_timeouts += 1
        checked16 = []
        for case, row in zip(loaded16, done16):
            checked = []
            for ph, (result, run_cpu_s) in zip(phases, row):
                cpu_s += run_cpu_s
                messages = repair_failures_of(case, result, ph)
                failures += len(messages)
                if messages:
                    misses.append((case["name"], ph, messages))
                checked.append((result, messages))
                print(describe16(case, ph, result, run_cpu_s))
                for message in messages:
                    print(f"case {case['name']} phase {phase_name(ph)} ns: FAILED: {message}")
                where = folder / case["name"] / f"phase_{phase_name(ph)}"
                (where / "result.json").write_text(json.dumps(result))
            checked16.append(checked)
        figures16 = repair_figures(loaded16, checked16) if loaded16 else None
        reset = training.run_cocotb(folder / "reset", {}, "reset_x", build_dir=build_dir)
        reset16 = training.run_cocotb(folder / "reset16", {}, "reset16_x", test_module=training.TEST_MODULE16,
                                      build_dir=build16, top=training.TOP16, bits=LANES16) if loaded16 else None
    except (training.TrainingError, BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    unknown = list(reset["unknown_outputs"])
    print(f"reset test: {len(reset['ports_checked'])} output ports checked, unknown: {unknown or 'none'}")
    if reset16 is not None:
        unknown += [f"celsi16_logic.{name}" for name in reset16["unknown_outputs"]]
        print(f"reset test of celsi16_logic: {len(reset16['ports_checked'])} output ports checked, unknown: "
              f"{reset16['unknown_outputs'] or 'none'}")
    listed, new = split_misses(misses, known)
    for name, ph, messages in misses:
        cause = listed_cause(known, name, ph)
        print(f"miss: {name} phase {phase_name(ph)} ns: {'; '.join(messages)} "
              + (f"(listed: {cause})" if cause is not None else f"(new: not in {MISSES_PATH.name})"))
    table_wc = [p["first_error_wc"] for p, _ in probes["table"]]
    model_wc = [p["first_error_wc"] for p, _ in probes["model"]]
    worst = worst_word_clocks([result for row in done for result, _ in row])
    if worst is None:
        print("logic bench: no training ended, so there is no worst_wc", file=sys.stderr)
        return 1
    print(f"cases = {len(loaded)}")
    print(f"runs = {len(loaded) * len(phases)}")
    print(f"misses = {len(misses)}")
    print(f"listed_misses = {len(listed)}")
    print(f"new_misses = {len(new)}")
    print(f"failures = {failures}")
    print(f"worst_wc = {worst}")
    print(f"flagged_timeouts = {flagged_timeouts}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"probe_wc_min = {min(table_wc)}")
    print(f"probe_wc_max = {max(table_wc)}")
    print(f"probe_model_wc_min = {min(model_wc)}")
    print(f"probe_model_wc_max = {max(model_wc)}")
    print(f"least_margin_phase_ns = {phase_name(phases[0])}")
    if figures16 is not None:
        print(f"repair_cases = {len(loaded16)}")
        print(f"repair_runs = {len(loaded16) * len(phases)}")
        for name in ("repair_failures", "repair_two_dead_flagged"):
            print(f"{name} = {figures16[name]}")
        if figures16["training_word_clocks_16"] is None:
            print("logic bench: no training of a repair case ended: no training_word_clocks_16", file=sys.stderr)
            return 1
        print(f"training_word_clocks_16 = {figures16['training_word_clocks_16']}")
    print(f"cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
