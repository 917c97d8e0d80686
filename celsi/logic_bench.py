"""The logic's self-checking bench around the link model (sign-off bench `logic`, no corners).

    python3 -m celsi.logic_bench

For each case of tests/cases/logic_*.json (per-bit offsets and skews of the model, typed for this
bench, each with its reason in "about"; docs/logic.md lists them) it trains the SystemVerilog logic in Icarus through cocotb on
celsi.model.LinkModel with the parameter file tests/cases/model_params_tt.json (celsi.training.train,
full byte width: ser8, the model, des8 and des_div emulated bit by bit), then checks:
  - training ended, within TRAINING_LIMIT_WC word clocks, with no loop time-out;
  - delay and every trained bit's Vref within MAX_ERROR_STEPS of the exhaustive sweep's centre;
  - the bits flagged are exactly the case's out-of-range bits (none, or the one whose offset is
    beyond the DAC's reach);
  - in PRBS mode after training, zero errors on every trained bit, both by the logic's own counters
    and by celsi.prbs against the bit's PRBS7, with bits checked;
  - in mission mode, every trained bit's words come through unchanged (a word latency is found).
Then the reset test in Icarus (every output port checked for x or z while reset is held and after).
It prints
    failures = N          failed checks over all cases
    flagged_timeouts = N  cases whose out-of-range bit ended in its flagged time-out, the others trained
    unknown_outputs = N   output ports that showed an x or z in the reset test
and exits non-zero when a run cannot be made (a failed compile, a crash, an Icarus error).
"""

import json
import os
import sys
from pathlib import Path

from celsi import training

ROOT = Path(__file__).resolve().parents[1]
PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
CASES_GLOB = "logic_*.json"
TRAINING_LIMIT_WC = 4000       # the specification's training time, word clocks
MAX_ERROR_STEPS = 1            # the specification's training rows, steps from the sweep's centre


class BenchError(RuntimeError):
    """A case file is missing or garbled."""


def load_case(path):
    """A case: {"name", "about", "offsets_v"[8], "skews_s"[8], "out_of_range_bits"[...]}."""
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the case ({error})") from None
    for key in ("name", "about", "offsets_v", "skews_s", "out_of_range_bits"):
        if key not in case:
            raise BenchError(f"{path}: no {key!r}")
    for key in ("offsets_v", "skews_s"):
        values = case[key]
        if not isinstance(values, list) or len(values) != training.BITS or \
                not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
            raise BenchError(f"{path}: {key} must be {training.BITS} numbers")
    bits = case["out_of_range_bits"]
    if not isinstance(bits, list) or not all(isinstance(b, int) and 0 <= b < training.BITS for b in bits):
        raise BenchError(f"{path}: out_of_range_bits must list bit numbers 0..7")
    return case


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
    if result["training_delay_error_steps"] > MAX_ERROR_STEPS:
        failures.append(f"delay {result['delay_code']} is {result['training_delay_error_steps']} steps "
                        f"from the sweep's centre {result['delay_centre']}")
    for i in trained:
        centre = result["vref_centres"][i]
        error = training.VREF_CODES if centre is None else abs(result["vref_codes"][i] - centre)
        if error > MAX_ERROR_STEPS:
            failures.append(f"bit {i}: Vref {result['vref_codes'][i]} is {error} steps from the "
                            f"sweep's centre {centre}")
    for i in trained:
        counted = result["prbs"]["checker_errors"][i]
        ref = result["prbs"]["reference"][i]
        if counted != 0:
            failures.append(f"bit {i}: {counted} PRBS checker errors after training")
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


def main(argv=None):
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
    try:
        for path in cases:
            case = load_case(path)
            start = _cpu_s()
            result = training.train(PARAMS_PATH, folder / case["name"], offsets_v=case["offsets_v"],
                                    skews_s=case["skews_s"])
            messages = case_failures(case, result)
            failures += len(messages)
            if case["out_of_range_bits"] and not messages:
                # the out-of-range bits flagged (and no other), the other bits trained and checked
                flagged_timeouts += 1
            print(f"case {case['name']}: delay {result['delay_code']} (centre {result['delay_centre']}), "
                  f"vref {result['vref_codes']} (centres {result['vref_centres']}), slips {result['slips']}, "
                  f"{result['word_clocks']} word clocks, word latency {result['word_latency_cycles']} "
                  f"cycles, flagged bits {[i for i, f in enumerate(result['timeouts']['bits']) if f]}, "
                  f"{_cpu_s() - start:.1f} s CPU (with the simulator)")
            for message in messages:
                print(f"case {case['name']}: FAILED: {message}")
            (folder / case["name"] / "result.json").write_text(json.dumps(result))
        reset = training.run_cocotb(folder / "reset", {}, "reset_x")
    except (training.TrainingError, BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    unknown = reset["unknown_outputs"]
    print(f"reset test: {len(reset['ports_checked'])} output ports checked, unknown: {unknown or 'none'}")
    print(f"failures = {failures}")
    print(f"flagged_timeouts = {flagged_timeouts}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
