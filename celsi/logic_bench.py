"""The logic's self-checking bench around the link model and window tables (sign-off bench `logic`,
no corners).

    python3 -m celsi.logic_bench

Two kinds of case, tests/cases/logic_*.json, each with its reason in "about" (docs/logic.md lists them):
  - model cases (typed in): per-bit offsets and skews of celsi.model.LinkModel on the parameter file
    tests/cases/model_params_tt.json; the logic is trained in Icarus through cocotb on the model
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
  - the bits flagged are exactly the case's out-of-range bits (those that pass nowhere), or the case's
    expect_flagged_bits where it says expect_no_common; every out-of-range bit flagged reads ERR_i > 0
    in PRBS mode after training (a dead bit never reads 0);
  - the flag no common eye raised exactly where the case says expect_no_common (not checked where every
    bit is out of range);
  - a delay loop that found no centre run (RUN's length 0) with no flag (no common eye, the delay loop's
    time-out) fails on its own message, whatever the delay it fell back to;
  - unless every bit is out of range or the case expects no common eye: delay and every trained bit's
    Vref within MAX_ERROR_STEPS of the exhaustive sweep's centre, and the eye-cut flag equal to the
    sweep's (its centre run touches delay code 0 or 31);
  - where the case says retrain (trained twice, the second started over the bus after the first ended,
    no reset between): the two trainings' delay code, every flag (per bit, eye cut, no common eye, the
    time-outs) and the Vref codes and slips of the bits that neither flagged are the same;
  - in PRBS mode after training, every trained bit locked with no loss of lock and zero errors, both by
    the logic's own counters and by celsi.prbs against the bit's PRBS7, with bits checked;
  - in mission mode, every trained bit's words come through unchanged (a word latency is found).
Then the reset test in Icarus (every output port checked for x or z while reset is held and after).
It prints each probe, each (case, phase) run's codes and each failed check on its own line, a run that
fails listed as a miss by case and phase (with its cause where tests/cases/logic_misses.txt lists it), and
    cases = N             cases run
    runs = N              (case, phase) runs
    misses = N            runs with a failed check (each named above)
    listed_misses = N     of them, the misses that tests/cases/logic_misses.txt lists (a line a miss: the
                          case, the phase in ns and its cause; read_misses)
    new_misses = N        the misses that it does not list (they count in misses and failures all the
                          same: the list eases nothing)
    failures = N          failed checks over all runs
    worst_wc = N          the most word clocks of any training that ended (both of a retrain run)
    flagged_timeouts = N  cases with out-of-range bits that ended, at every phase, with exactly those bits
                          flagged and every other check passed
    unknown_outputs = N   output ports that showed an x or z in the reset test
    probe_wc_min, probe_wc_max, probe_model_wc_min, probe_model_wc_max  probe_latency's word clocks over
                          the phases, on the loopback and on the model
    least_margin_phase_ns the bench's first phase
    cpu_s = N             CPU seconds of the logic's build and of the probes and runs with the simulator
and exits non-zero when a run cannot be made (a failed compile, a crash, an Icarus error, a probe that
sees no error) or an input is missing or garbled (a case, LOGIC_PHASES, the list of misses).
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
    per-setting strobe delays) and "expect_setting" (the trim setting that the sweep's rule picks,
    0 .. 3: checked against the sweep, so that a case is what it says)."""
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
    for key in ("retrain", "expect_no_common"):
        if not isinstance(case.get(key, False), bool):
            raise BenchError(f"{path}: {key} must be true or false, got {case[key]!r}")
    no_common = case.get("expect_no_common", False)
    if no_common != ("expect_flagged_bits" in case):
        raise BenchError(f"{path}: expect_flagged_bits is given with expect_no_common true, and only then")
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
    for i in range(training.BITS):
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
    expected = sorted(case["expect_flagged_bits"] if no_common_case else case["out_of_range_bits"])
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
        if i in expected and result["prbs"]["checker_errors"][i] == 0:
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
    for i in trained:
        centre = result["vref_centres"][i]
        error = training.VREF_CODES if centre is None else abs(result["vref_codes"][i] - centre)
        if error > MAX_ERROR_STEPS:
            failures.append(f"bit {i}: Vref {result['vref_codes'][i]} is {error} steps from the "
                            f"sweep's centre {centre}")
    return failures + _trained_bit_failures(result, trained)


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
                                      retrain=case["retrain"], build_dir=build_dir)
    else:
        params_path = CASES_DIR / case["params_file"] if "params_file" in case else PARAMS_PATH
        result = training.train(params_path, where, offsets_v=case["offsets_v"], skews_s=case["skews_s"],
                                wclk_phase_ns=phase_ns, retrain=case["retrain"], build_dir=build_dir)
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
        if not name.startswith("logic_") or not name.replace("_", "").isalnum() or not name.isascii():
            raise BenchError(f"{where}: {name!r} is not a case's name (logic_...)")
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
        known = read_misses(MISSES_PATH, {case["name"] for case in loaded})
        count = phase_count()
        workers, idle = jobs(), idle_jobs()
        build_start = _cpu_s()
        build_dir = training.build_logic(folder / "sim_build")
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
            runs = [[pool.submit(run_case, case, folder, ph, build_dir) for ph in phases] for case in loaded]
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
            if case_ok and case["out_of_range_bits"] and not case["expect_no_common"]:
                # the out-of-range bits flagged (and no other), the other bits trained and checked
                flagged_timeouts += 1
        reset = training.run_cocotb(folder / "reset", {}, "reset_x", build_dir=build_dir)
    except (training.TrainingError, BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    unknown = reset["unknown_outputs"]
    print(f"reset test: {len(reset['ports_checked'])} output ports checked, unknown: {unknown or 'none'}")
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
    print(f"cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
