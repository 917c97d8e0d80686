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
Each case is checked:
  - training ended, within TRAINING_LIMIT_WC word clocks, with no loop time-out;
  - the bits flagged are exactly the case's out-of-range bits (those that pass nowhere), and every
    out-of-range bit flagged reads ERR_i > 0 in PRBS mode after training (a dead bit never reads 0);
  - unless every bit is out of range: delay and every trained bit's Vref within MAX_ERROR_STEPS of
    the exhaustive sweep's centre, and the eye-cut flag equal to the sweep's (its centre run touches
    delay code 0 or 31);
  - in PRBS mode after training, every trained bit locked with no loss of lock and zero errors, both by
    the logic's own counters and by celsi.prbs against the bit's PRBS7, with bits checked;
  - in mission mode, every trained bit's words come through unchanged (a word latency is found).
Then the reset test in Icarus (every output port checked for x or z while reset is held and after).
It prints each case's codes and each failed check, a case that fails listed as a miss by name, and
    cases = N             cases run
    misses = N            cases with a failed check (each named above)
    failures = N          failed checks over all cases
    flagged_timeouts = N  cases with out-of-range bits that ended with exactly those bits flagged and
                          every other check passed
    unknown_outputs = N   output ports that showed an x or z in the reset test
and exits non-zero when a run cannot be made (a failed compile, a crash, an Icarus error).
The cases run side by side, LOGIC_JOBS worker processes (default 4), each in its own folder with its own
fixed seeds, so that what a case gives does not depend on the others; they are printed in file order.
"""

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from celsi import training

ROOT = Path(__file__).resolve().parents[1]
PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
CASES_GLOB = "logic_*.json"
TRAINING_LIMIT_WC = 4000       # the specification's training time, word clocks
JOBS = 4                       # cases side by side (LOGIC_JOBS)
MAX_ERROR_STEPS = 1            # the specification's training rows, steps from the sweep's centre


class BenchError(RuntimeError):
    """A case file is missing or garbled."""


def load_case(path):
    """A case: {"name", "about", "out_of_range_bits"[...]} and either "offsets_v"[8], "skews_s"[8]
    (a model case) or "kind": "table" with "table" and "generator" (a window-table case)."""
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
    bits = case["out_of_range_bits"]
    if not isinstance(bits, list) or not all(isinstance(b, int) and 0 <= b < training.BITS for b in bits):
        raise BenchError(f"{path}: out_of_range_bits must list bit numbers 0..7")
    if kind == "table":
        try:
            sweeps = training.table_sweeps(case["table"])
        except training.TrainingError as error:
            raise BenchError(f"{path}: {error}") from None
        dead = [i for i in range(training.BITS) if not (sweeps[i] == 0).any()]
        if sorted(bits) != dead:
            raise BenchError(f"{path}: out_of_range_bits {bits} differ from the table's bits that pass "
                             f"nowhere {dead}")
    case["kind"] = kind
    return case


def expected_eye_cut(min_window):
    """The sweep's eye-cut flag: its centre run (first longest run of the largest m) touches 0 or 31."""
    m = list(min_window)
    if len(m) != training.DELAY_CODES or max(m) <= 0:
        return False
    start, length = training.longest_run([v == max(m) for v in m])
    return start == 0 or start + length - 1 == training.DELAY_CODES - 1


def case_failures(case, result):
    """The failed checks of one case's training result (a list of messages)."""
    failures = []
    expected = sorted(case["out_of_range_bits"])
    flagged = [i for i, f in enumerate(result["timeouts"]["bits"]) if f]
    trained = [i for i in range(training.BITS) if i not in expected]
    if not result["finished"]:
        failures.append("training did not end")
    if result["word_clocks"] > TRAINING_LIMIT_WC:
        failures.append(f"training took {result['word_clocks']} word clocks (> {TRAINING_LIMIT_WC})")
    for loop in ("delay_loop", "vref_loop", "align_loop"):
        if result["timeouts"][loop]:
            failures.append(f"{loop} timed out")
    if flagged != expected:
        failures.append(f"flagged bits {flagged}, expected {expected}")
    for i in flagged:
        if i in expected and result["prbs"]["checker_errors"][i] == 0:
            failures.append(f"bit {i}: flagged, but ERR_{i} reads 0 in PRBS mode after training")
    if not trained:
        return failures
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


def run_case(case, folder):
    """Train one case in folder / its name; returns (result, CPU seconds with the simulator)."""
    start = _cpu_s()
    if case["kind"] == "table":
        result = training.train_table(case["table"], folder / case["name"])
    else:
        result = training.train(PARAMS_PATH, folder / case["name"], offsets_v=case["offsets_v"],
                                skews_s=case["skews_s"])
    return result, _cpu_s() - start


def jobs():
    """Worker processes: LOGIC_JOBS, a whole number from 1 up, else JOBS."""
    text = os.environ.get("LOGIC_JOBS", "").strip()
    if not text:
        return JOBS
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"LOGIC_JOBS={text!r} is not a whole number from 1 up")
    return int(text)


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
    flagged_timeouts = 0
    misses = []
    try:
        loaded = [load_case(path) for path in cases]
        with ProcessPoolExecutor(max_workers=min(jobs(), len(loaded))) as pool:
            runs = [pool.submit(run_case, case, folder) for case in loaded]
            done = [run.result() for run in runs]
        for case, (result, cpu_s) in zip(loaded, done):
            messages = case_failures(case, result)
            failures += len(messages)
            if messages:
                misses.append((case["name"], messages))
            elif case["out_of_range_bits"]:
                # the out-of-range bits flagged (and no other), the other bits trained and checked
                flagged_timeouts += 1
            print(f"case {case['name']} ({case['kind']}): delay {result['delay_code']} (centre "
                  f"{result['delay_centre']}), vref {result['vref_codes']} (centres {result['vref_centres']}), "
                  f"slips {result['slips']}, {result['word_clocks']} word clocks, word latency "
                  f"{result['word_latency_cycles']} cycles, flagged bits "
                  f"{[i for i, f in enumerate(result['timeouts']['bits']) if f]}, eye cut {result['eye_cut']}, "
                  f"{cpu_s:.1f} s CPU (with the simulator)")
            for message in messages:
                print(f"case {case['name']}: FAILED: {message}")
            (folder / case["name"] / "result.json").write_text(json.dumps(result))
        reset = training.run_cocotb(folder / "reset", {}, "reset_x")
    except (training.TrainingError, BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    unknown = reset["unknown_outputs"]
    print(f"reset test: {len(reset['ports_checked'])} output ports checked, unknown: {unknown or 'none'}")
    for name, messages in misses:
        print(f"miss: {name}: {'; '.join(messages)}")
    print(f"cases = {len(loaded)}")
    print(f"misses = {len(misses)}")
    print(f"failures = {failures}")
    print(f"flagged_timeouts = {flagged_timeouts}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
