"""The training sweep: the SystemVerilog training on the link model over many cases of per-bit input
offsets and data skews, each case classified against the exhaustive sweep's centre.

    python3 -m celsi.train_sweep --params FILE [--out FOLDER] [--cases 200] [--first-seed 1] [--jobs 3]
                                 [--offset-sigma-mv 5.00] [--skew-sigma-ps 12] [--skew-bound-sigmas 3]
    python3 -m celsi.train_sweep --offset-run FOLDER      the spread of an offset run's mismatch samples

A case is one seed s (the cases take seeds first_seed, first_seed + 1, ...). Its draw, with numpy's
default_rng(s), nothing chosen by time:
    offset_i ~ N(0, sigma_offset)     (V, data bit i = 0..7, drawn first, all eight)
    skew_i   ~ N(0, sigma_skew), clipped to +-SKEW_BOUND_SIGMAS sigma_skew     (s, drawn next)
and the same s is the link model's own seed (its noise and jitter). celsi.training.train trains the logic
(rtl/, Icarus through cocotb) on celsi.model.LinkModel(params, offsets, skews, seed=s) in the case's own
run folder and returns the trained codes, the logic's flags and the errors from the sweep's centre
(celsi.training.training_errors). The case is then one of:
    flagged  the logic flagged it: a loop time-out (delay_loop: acquisition, the delay sweep or the
             delay loop; vref_loop: the Vref scan and check; align_loop: word alignment), a bit's
             time-out flag (BIT_TO), or no common eye. The eye-cut flag is not counted: it says that the
             centre run touches delay code 0 or 31 (the window cut by the trim's range); the codes are
             still held to the sweep's centre, and it is counted beside the classes (eye_cut);
    within   not flagged, the trim setting the one that the training's rule picks on the exhaustive
             sweeps (celsi.training.setting_choice: sweep_setting), delay and every bit's Vref within
             MAX_ERROR_STEPS (1 step) of the centre of the sweep at that setting, and no bit that the
             sweep leaves out (one that passes nowhere, or whose window the DAC's end cuts:
             celsi.training.delay_centre);
    wrong    not flagged, yet another setting than the rule's, the delay or a bit's Vref more than a
             step from the centre, or a bit that the sweep leaves out left unflagged.
A case whose run fails (a compile or Icarus error, a training that did not end, a garbled result, a
process that died) is a crash, not a flagged case: the sweep writes what it has and exits 1.

Each case writes its record to FOLDER/cases/seed_NNNN/record.json; a rerun with the same parameter file,
spread and seed reuses a record that is there (resumable). The summary goes to FOLDER/summary.json
(counts, and each case's seed, offsets, skews, codes, centres, errors, flags, class, times) and
FOLDER/summary.md (the counts, the flagged, wrong and crashed cases with their reasons, a row a case).

The offset's spread (--offset-run): the signed figures offset_e_mv and offset_o_mv that benches/offset.spice
prints in each mismatch sample's run.log (signoff sim signoff/celsi.toml offset --corner C: folders
C_sample_N under the bench's folder); sigma = the sample standard deviation (ddof 1) of the 2 x N signed
figures about their mean (the mean, the offset without mismatch, is the model's own pa_offset and
sa_offset, fitted at the corner). The model has one offset a bit for both slicers, so both slicers'
figures are pooled.
"""

import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from celsi import training

ROOT = Path(__file__).resolve().parents[1]
BITS = training.BITS
SETTINGS = training.SETTINGS              # the trim's settings, 0..3
MAX_ERROR_STEPS = 1                  # the specification's training rows: at most 1 step from the centre
CLASSES = ("within", "flagged", "wrong")
LOOPS = ("delay_loop", "vref_loop", "align_loop")
# The offset run of tt_025C_1v80 (signoff sim signoff/celsi.toml offset --corner tt_025C_1v80 -j 3,
# commit 66f08c3, rx_fe extracted, 30 samples): 60 signed figures, mean +1.99 mV, sample sd 5.00 mV
# (slicer E 4.71, slicer O 5.35; worst |offset| 11.95 mV, sample 28, slicer O).
OFFSET_SIGMA_MV = 5.00
# The per-bit skew: an assumption, not a measurement (the lane draws its eight bits alike: the same
# channel, driver and receiver, so it has no per-bit skew of its own to measure): an allowance for the
# interposer's routing and placement mismatch of about one trim step, the strobe trim's mean step at
# tt_025C_1v80 (stb_clk_e_s of the blocks run's params.json, commit 66f08c3: 374.1 ps over 31 codes,
# 12.07 ps), bounded at 3 sigma.
SKEW_SIGMA_PS = 12.0
SKEW_BOUND_SIGMAS = 3.0
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)\s*$"


class SweepError(RuntimeError):
    """A missing or garbled input, draw, result or record."""


# ---- the offset's spread ---------------------------------------------------------------------

def offset_spread(folder, corner="tt_025C_1v80"):
    """The spread of an offset run's mismatch samples at `corner` (module docstring).

    Returns {"samples": N, "mean_mv", "sigma_mv" (pooled), "e": {"mean_mv", "sigma_mv"}, "o": {...},
    "worst_abs_mv", "worst": (sample, slicer), "figures": [[sample, e_mv, o_mv], ...]}.
    Raises SweepError on a missing folder, no samples, a sample without both figures or a figure that
    is not a finite number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SweepError(f"offset run {folder}: no such folder")
    rows = []
    for sample in sorted(folder.glob(f"{corner}_sample_*")):
        match = SAMPLE_FOLDER.search(sample.name)
        if not match:
            continue
        log = sample / "run.log"
        if not log.is_file():
            raise SweepError(f"offset run {sample}: no run.log")
        text = log.read_text(errors="replace")
        values = []
        for name in ("offset_e_mv", "offset_o_mv"):
            found = re.findall(FIGURE_LINE.format(name=name), text, re.M)
            if len(found) != 1:
                raise SweepError(f"offset run {log}: {len(found)} lines '{name} = ...', expected 1")
            try:
                value = float(found[0])
            except ValueError:
                raise SweepError(f"offset run {log}: {name} = {found[0]!r} is not a number") from None
            if not math.isfinite(value) or abs(value) >= 1000:
                # the deck prints 1000 mV for a search that never took one side
                raise SweepError(f"offset run {log}: {name} = {value} (no offset found)")
            values.append(value)
        rows.append([int(match.group(1))] + values)
    if len(rows) < 2:
        raise SweepError(f"offset run {folder}: {len(rows)} samples of {corner}, need at least 2")
    rows.sort()
    array = np.array([row[1:] for row in rows])
    pooled = array.ravel()
    worst = np.unravel_index(np.argmax(np.abs(array)), array.shape)
    return {"samples": len(rows), "corner": corner,
            "mean_mv": float(pooled.mean()), "sigma_mv": float(pooled.std(ddof=1)),
            "e": {"mean_mv": float(array[:, 0].mean()), "sigma_mv": float(array[:, 0].std(ddof=1))},
            "o": {"mean_mv": float(array[:, 1].mean()), "sigma_mv": float(array[:, 1].std(ddof=1))},
            "worst_abs_mv": float(abs(array[worst])), "worst": [rows[worst[0]][0], "eo"[worst[1]]],
            "figures": rows}


# ---- the draw --------------------------------------------------------------------------------

def _check_sigma(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise SweepError(f"{name} must be a finite number >= 0, got {value!r}")
    return float(value)


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise SweepError(f"a case's seed must be an integer >= 0, got {seed!r}")
    return int(seed)


def draw_case(seed, offset_sigma_v, skew_sigma_s, skew_bound_sigmas=SKEW_BOUND_SIGMAS):
    """One case: {"seed", "offsets_v"[8], "skews_s"[8]} from default_rng(seed) (module docstring)."""
    seed = _check_seed(seed)
    offset_sigma_v = _check_sigma(offset_sigma_v, "the offset's sigma")
    skew_sigma_s = _check_sigma(skew_sigma_s, "the skew's sigma")
    bound = _check_sigma(skew_bound_sigmas, "the skew's bound")
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, 1.0, BITS) * offset_sigma_v
    skews = np.clip(rng.normal(0.0, 1.0, BITS), -bound, bound) * skew_sigma_s
    return {"seed": seed, "offsets_v": [float(v) for v in offsets], "skews_s": [float(v) for v in skews]}


def draw_cases(first_seed, count, offset_sigma_v, skew_sigma_s, skew_bound_sigmas=SKEW_BOUND_SIGMAS):
    """count cases, seeds first_seed .. first_seed + count - 1."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SweepError(f"the number of cases must be an integer >= 1, got {count!r}")
    first_seed = _check_seed(first_seed)
    return [draw_case(first_seed + k, offset_sigma_v, skew_sigma_s, skew_bound_sigmas) for k in range(count)]


# ---- the classification ----------------------------------------------------------------------

def _number(result, key):
    if key not in result:
        raise SweepError(f"training result: no {key!r}")
    value = result[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise SweepError(f"training result: {key} must be a finite number >= 0, got {value!r}")
    return float(value)


def _flag(mapping, key, where):
    if key not in mapping:
        raise SweepError(f"training result: no {where}{key!r}")
    if not isinstance(mapping[key], bool):
        raise SweepError(f"training result: {where}{key} must be true or false, got {mapping[key]!r}")
    return mapping[key]


def flags_of(result):
    """The flags that count (module docstring), as short names: loop time-outs, 'bit i', 'no common eye'."""
    if not isinstance(result, dict):
        raise SweepError(f"training result must be a dict, got {type(result).__name__}")
    timeouts = result.get("timeouts")
    if not isinstance(timeouts, dict):
        raise SweepError("training result: no 'timeouts'")
    flags = [loop for loop in LOOPS if _flag(timeouts, loop, "timeouts.")]
    bits = timeouts.get("bits")
    if not isinstance(bits, list) or len(bits) != BITS or not all(isinstance(b, bool) for b in bits):
        raise SweepError(f"training result: timeouts.bits must be {BITS} true/false flags, got {bits!r}")
    flags += [f"bit {i}" for i in range(BITS) if bits[i]]
    if _flag(result, "no_common", ""):
        flags.append("no common eye")
    return flags


def classify(result):
    """(class, reasons) of one training result of celsi.training.train: class in CLASSES."""
    flags = flags_of(result)
    _flag(result, "eye_cut", "")
    delay_error = _number(result, "training_delay_error_steps")
    vref_error = _number(result, "training_vref_error_steps")
    left_out = result.get("left_out")
    if not isinstance(left_out, list) or not all(isinstance(b, int) and 0 <= b < BITS for b in left_out):
        raise SweepError(f"training result: left_out must list bit numbers, got {left_out!r}")
    setting, sweep_setting = result.get("setting"), result.get("sweep_setting")
    for name, value in (("setting", setting), ("sweep_setting", sweep_setting)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < SETTINGS:
            raise SweepError(f"training result: {name} must be a trim setting 0..{SETTINGS - 1}, got {value!r}")
    if flags:
        return "flagged", [f"flagged: {', '.join(flags)}"]
    reasons = []
    if setting != sweep_setting:
        reasons.append(f"setting {setting}, the sweep's rule gives {sweep_setting}")
    if delay_error > MAX_ERROR_STEPS:
        reasons.append(f"delay {delay_error:g} steps from the sweep's centre")
    if vref_error > MAX_ERROR_STEPS:
        reasons.append(f"a bit's Vref {vref_error:g} steps from the sweep's centre")
    if left_out:
        reasons.append(f"bits {left_out} left out of the sweep (passing nowhere, or cut by the DAC's end), "
                       "not flagged")
    return ("wrong", reasons) if reasons else ("within", [])


# ---- one case --------------------------------------------------------------------------------

def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def case_folder(out, seed):
    return Path(out) / "cases" / f"seed_{seed:04d}"


def record_of(case, result, params_sha, cpu_s, wall_s):
    """The summary's record of one case from its draw and its training result."""
    category, reasons = classify(result)
    return {"seed": case["seed"], "params_sha256": params_sha,
            "offsets_mv": [v * 1e3 for v in case["offsets_v"]],
            "skews_ps": [v * 1e12 for v in case["skews_s"]],
            "class": category, "reasons": reasons,
            "setting": result["setting"], "sweep_setting": result["sweep_setting"],
            "delay_code": result["delay_code"], "delay_centre": result["delay_centre"],
            "vref_codes": result["vref_codes"], "vref_centres": result["vref_centres"],
            "training_delay_error_steps": result["training_delay_error_steps"],
            "training_vref_error_steps": result["training_vref_error_steps"],
            "flags": flags_of(result), "eye_cut": result["eye_cut"], "timeouts": result["timeouts"],
            "no_common": result["no_common"], "left_out": result["left_out"],
            "min_window": result.get("min_window"), "best_run": result.get("best_run"),
            "word_clocks": result.get("word_clocks"), "word_latency_cycles": result.get("word_latency_cycles"),
            "prbs_checker_errors": result.get("prbs", {}).get("checker_errors"),
            "cpu_s": cpu_s, "wall_s": wall_s}


def _cpu_s():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def run_case(params_path, out, case, params_sha):
    """Train one case in its own run folder; writes and returns its record (a crash raises)."""
    folder = case_folder(out, case["seed"])
    start_cpu, start_wall = _cpu_s(), time.monotonic()
    result = training.train(params_path, folder / "run", offsets_v=case["offsets_v"],
                            skews_s=case["skews_s"], seed=case["seed"], wclk_phase_ns=training.MODEL_PHASE)
    record = record_of(case, result, params_sha, _cpu_s() - start_cpu, time.monotonic() - start_wall)
    record["offsets_v"], record["skews_s"] = case["offsets_v"], case["skews_s"]
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def _worker(params_path, out, case, params_sha):
    """run_case in a pool process: (record, None) or (None, the crash's message)."""
    try:
        return run_case(params_path, out, case, params_sha), None
    except Exception as error:                       # every failure of a case's run is its crash
        return None, f"{type(error).__name__}: {error}"


def stored_record(out, case, params_sha):
    """The record of an earlier run of this very case (same seed, draw and parameter file), or None."""
    path = case_folder(out, case["seed"]) / "record.json"
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except ValueError:
        return None
    same = (record.get("params_sha256") == params_sha and record.get("offsets_v") == case["offsets_v"]
            and record.get("skews_s") == case["skews_s"] and record.get("class") in CLASSES
            and "sweep_setting" in record)     # a record from before the setting was judged is run again
    return record if same else None


# ---- the summary -----------------------------------------------------------------------------

def summarize(records, crashes, settings):
    """The summary dict: settings, counts by class (and eye-cut counts), the records and the crashes."""
    counts = {name: sum(1 for r in records if r["class"] == name) for name in CLASSES}
    counts["crashed"] = len(crashes)
    counts["cases"] = len(records) + len(crashes)
    counts["eye_cut"] = sum(1 for r in records if r["eye_cut"])
    counts["eye_cut_within"] = sum(1 for r in records if r["eye_cut"] and r["class"] == "within")
    delays = [r["training_delay_error_steps"] for r in records if r["class"] != "flagged"]
    vrefs = [r["training_vref_error_steps"] for r in records if r["class"] != "flagged"]
    worst = {"delay_error_steps": max(delays) if delays else None,
             "vref_error_steps": max(vrefs) if vrefs else None}
    cpu = [r["cpu_s"] for r in records]
    return {"settings": settings, "counts": counts, "worst_unflagged": worst,
            "cpu_s": {"sum": float(sum(cpu)), "max": float(max(cpu)) if cpu else None},
            "records": sorted(records, key=lambda r: r["seed"]),
            "crashes": sorted(crashes, key=lambda c: c["seed"])}


def summary_table(summary):
    """The short table (Markdown) of a summary."""
    s, c = summary["settings"], summary["counts"]
    lines = [f"# Training sweep: {c['cases']} cases at {s['corner']}", "",
             f"Parameter file {s['params']} (sha256 {s['params_sha256'][:12]}), seeds {s['first_seed']}.."
             f"{s['first_seed'] + s['cases'] - 1}, offset sigma {s['offset_sigma_mv']} mV, skew sigma "
             f"{s['skew_sigma_ps']} ps (clipped at {s['skew_bound_sigmas']} sigma), {s['jobs']} jobs, "
             f"{s['wall_s']:.0f} s of wall time.", "",
             "| within a step | flagged | wrong | crashed | eye cut (of which within) |", "|---|---|---|---|---|",
             f"| {c['within']} | {c['flagged']} | {c['wrong']} | {c['crashed']} | {c['eye_cut']} "
             f"({c['eye_cut_within']}) |", ""]
    for record in summary["records"]:
        if record["class"] != "within":
            lines.append(f"- seed {record['seed']}: {record['class']}: {'; '.join(record['reasons'])}")
    for crash in summary["crashes"]:
        lines.append(f"- seed {crash['seed']}: crashed: {crash['message']}")
    lines += ["", "| seed | class | setting (the rule's) | delay (centre) | Vref codes | delay error | Vref error | flags | eye cut |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in summary["records"]:
        lines.append(f"| {r['seed']} | {r['class']} | {r['setting']} ({r['sweep_setting']}) | {r['delay_code']} ({r['delay_centre']}) | "
                     f"{' '.join(str(v) for v in r['vref_codes'])} | {r['training_delay_error_steps']:g} | "
                     f"{r['training_vref_error_steps']:g} | {', '.join(r['flags']) or '-'} | "
                     f"{'yes' if r['eye_cut'] else 'no'} |")
    return "\n".join(lines) + "\n"


def write_summary(out, summary):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    (out / "summary.md").write_text(summary_table(summary))


# ---- the sweep -------------------------------------------------------------------------------

def sweep(params_path, out, cases, jobs, settings, log=print):
    """Run the cases, `jobs` processes at once (one process a case); returns the summary (written)."""
    params_sha = file_sha256(params_path)
    records, crashes, todo = [], [], []
    for case in cases:
        record = stored_record(out, case, params_sha)
        (records.append(record) if record else todo.append(case))
    log(f"train_sweep: {len(cases)} cases, {len(records)} from earlier records, {len(todo)} to run, {jobs} jobs")
    start = time.monotonic()
    if todo:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, max_tasks_per_child=1) as pool:
            futures = {pool.submit(_worker, str(params_path), str(out), case, params_sha): case for case in todo}
            for future in concurrent.futures.as_completed(futures):
                case = futures[future]
                try:
                    record, message = future.result()
                except Exception as error:            # the case's process died
                    record, message = None, f"{type(error).__name__}: {error}"
                if record is None:
                    crashes.append({"seed": case["seed"], "offsets_v": case["offsets_v"],
                                    "skews_s": case["skews_s"], "message": message})
                    log(f"seed {case['seed']}: CRASHED: {message}")
                else:
                    records.append(record)
                    log(f"seed {case['seed']}: {record['class']}: setting {record['setting']} (the rule's "
                        f"{record['sweep_setting']}), delay {record['delay_code']} (centre "
                        f"{record['delay_centre']}), errors {record['training_delay_error_steps']:g} / "
                        f"{record['training_vref_error_steps']:g} steps, flags {record['flags'] or 'none'}, "
                        f"eye cut {record['eye_cut']}, {record['cpu_s']:.1f} s CPU")
    settings = dict(settings, params_sha256=params_sha, wall_s=time.monotonic() - start)
    summary = summarize(records, crashes, settings)
    write_summary(out, summary)
    return summary


def check_out(out):
    """SweepError where the sweep's folder can't be made: --out, or the nearest of its parents that
    exists, is a file (checked before any case runs)."""
    path = Path(out)
    for folder in (path, *path.parents):
        if folder.exists():
            if not folder.is_dir():
                raise SweepError(f"--out {out}: {'a file' if folder == path else f'its parent {folder} is a file'}, "
                                 "not a folder")
            return


def main(argv=None):
    from celsi import ngspice, params
    parser = ngspice.CommandParser(
        prog="python3 -m celsi.train_sweep",
        description="The training sweep: the logic trained on the link model over cases of per-bit offsets "
                    "and skews drawn with fixed seeds, each classified within a step, flagged or wrong.")
    parser.add_argument("--params", help="the link model's parameter file (params.json of a blocks run)")
    parser.add_argument("--out", default=str(ROOT / "build" / "train_sweep"), help="the sweep's folder")
    parser.add_argument("--cases", type=int, default=200, help="number of cases (default 200)")
    parser.add_argument("--first-seed", type=int, default=1, help="the first case's seed (default 1)")
    parser.add_argument("--jobs", type=int, default=3, help="cases run at once, a process each (default 3)")
    parser.add_argument("--offset-sigma-mv", type=float, default=OFFSET_SIGMA_MV,
                        help=f"sigma of the per-bit offset, mV (default {OFFSET_SIGMA_MV})")
    parser.add_argument("--skew-sigma-ps", type=float, default=SKEW_SIGMA_PS,
                        help=f"sigma of the per-bit skew, ps (default {SKEW_SIGMA_PS})")
    parser.add_argument("--skew-bound-sigmas", type=float, default=SKEW_BOUND_SIGMAS,
                        help=f"the skew is clipped to this many sigma (default {SKEW_BOUND_SIGMAS})")
    parser.add_argument("--offset-run", help="print the spread of an offset run's folder and exit")
    parser.add_argument("--corner", default="tt_025C_1v80", help="the corner of --offset-run's samples")
    args = parser.parse_args(argv)
    name = "train_sweep"
    if args.offset_run:
        try:
            spread = offset_spread(args.offset_run, args.corner)
        except SweepError as error:
            return ngspice.refuse(name, error)
        print(json.dumps({k: v for k, v in spread.items() if k != "figures"}))
        return 0
    try:
        if args.params is None:
            raise SweepError("no parameter file given (--params)")
        if not Path(args.params).is_file():
            raise SweepError(f"parameter file {args.params}: no such file")
        try:
            document = params.load(args.params).document
        except Exception as error:
            raise SweepError(f"parameter file {error}") from None
        if args.jobs < 1:
            raise SweepError(f"--jobs must be >= 1, got {args.jobs}")
        check_out(args.out)
        cases = draw_cases(args.first_seed, args.cases, args.offset_sigma_mv * 1e-3, args.skew_sigma_ps * 1e-12,
                           args.skew_bound_sigmas)
    except SweepError as error:
        return ngspice.refuse(name, error)
    corner = document.get("corner", {}).get("name", "unknown")
    settings = {"params": str(args.params), "corner": corner, "generator": document.get("generator"),
                "cases": args.cases, "first_seed": args.first_seed, "jobs": args.jobs,
                "offset_sigma_mv": args.offset_sigma_mv, "skew_sigma_ps": args.skew_sigma_ps,
                "skew_bound_sigmas": args.skew_bound_sigmas}
    summary = sweep(args.params, args.out, cases, args.jobs, settings)
    c = summary["counts"]
    print(f"cases = {c['cases']}\nwithin = {c['within']}\nflagged = {c['flagged']}\nwrong = {c['wrong']}\n"
          f"crashed = {c['crashed']}\neye_cut = {c['eye_cut']}\nsummary = {Path(args.out) / 'summary.json'}")
    return 1 if c["crashed"] else 0


if __name__ == "__main__":
    sys.exit(main())
