"""Figures of the 5-bit strobe delay trim (stb_trim) from its 32 code delays.

The specification's rows trim_step, trim_range and trim_monotonic are judged at the slow corner on
the delay from the trim's input to its output at 50% of VDD, rising edge, for each code 0..31
("CELSI: blocks and ports", section "Benches"). This module turns those 32 delays into the three
figures:

    step_k       = d[k] - d[k-1]                 ps, k = 1..31
    step_max_ps  = max over k of |step_k|        ps (a reversal's size counts as a step too)
    range_ps     = d[31] - d[0]                  ps (code 0 to code 31, signed)
    reversals    = count of k with d[k] <= d[k-1] codes (a code not above the previous one)

The trim has a 2-bit range setting (s1 s0, 0..3) besides its code. The trim deck benches/trim.spice
prints one line a setting and code, "trim_setting S code K delay_ps D path_ps P" (P: the strobe-only
stages, the preamp's crossing to clk_e) or "trim_setting S code K lost" (a code whose output stops
toggling); parse_settings_log() reads them back, setting_figures() gives each setting's figures over its
codes before the first lost one, and bench_lines() the bench's printed lines: every setting's figures
(s<S>_step_max_ps, s<S>_range_ps, s<S>_reversals, s<S>_lost_codes, s<S>_path_code<K>_ps) and the rows'
three figures over SLOW_SETTINGS, the settings on which the training can end at the slow corner (the
worst of them: the largest step, the least range, the reversals of all; a lost code on one refuses):

    step_max_ps  = max over S of s<S>_step_max_ps
    range_ps     = min over S of s<S>_range_ps
    reversals    = sum over S of s<S>_reversals

The trim bench is `python3 -m celsi.trim --bench`, a signoff command: it runs the one deck's 32 codes of
each of SLOW_SETTINGS as two parts a setting (PARTS: 16 codes each, one ngspice thread each, set by
part_deck()); `--bench --all-settings`, a design run, runs every setting (ALL_SETTINGS_PARTS: one part a
setting, its 32 codes); a log of those lines given as `python3 -m celsi.trim LOG` (of every setting:
`--all-settings LOG`) prints the same. The strobe-path block deck prints
"trim_code K delay_ps D" lines of setting 0; parse_log() reads those, and `python3 -m celsi.trim LOG`
prints the three figures of such a log as "name = number" lines.

The strobe-path block deck benches/blocks/stb_path.spice prints, besides those lines, one line a code
"path_code K pre_rise_ps .. duty_ps D" (the path's delays, see PATH_FIELDS) and, at a few codes,
"supply_code K dv_mv M path_low_ps P path_high_ps Q" (the path at vdd - M and vdd + M millivolts).
parse_path_log() reads both, path_figures() turns them into the path's figures:

    path_range_ps       = path_e[31] - path_e[0]                              ps
    duty_min_ps, _max   = min, max over codes of duty_ps                      ps (clk_o late: positive)
    supply_ps_per_mv(K) = (path_low - path_high) / (2 * dv_mv)                ps/mV (slower at low vdd: positive)
    supply_ps_per_mv    = the largest |supply_ps_per_mv(K)| over the codes, with its sign

and `python3 -m celsi.trim --path LOG` prints them as "name = number" lines.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CODES = 32  # 5-bit code, 0..31
SETTINGS = 4  # 2-bit range setting s1 s0, 0..3
# The settings on which the training can end at the slow corner, on which the rows trim_step, trim_range and
# trim_monotonic are judged (each, and the worst of them for the rows): the training starts on setting 0
# (the short chain) and leaves it only where every bit passes Vref codes 0 and 63 at delay code 31 or 0
# (docs/logic.md, "Training", phase 2), which at ss_125C_1v71 rests on the transistors' eye at the trim's
# end codes; where neither end passes, it trains setting 0 there. Setting 1 (the long chain with its
# coarse loads, one UI later) is the slow corner's own: its codes hold the eye's window at the training's
# extreme Vref levels inside codes 2 .. 29 there, so the training goes no further (cells/stb_trim.spice).
SLOW_SETTINGS = (0, 1)
DECK = Path(__file__).resolve().parent.parent / "benches" / "trim.spice"
# The trim bench's runs, one ngspice thread each, of the one deck: the 32 codes of each of SLOW_SETTINGS, in
# two parts of 16 codes a setting (CELSI_TRIM_WORKERS at a time; tests/test_ci.py counts the bench's threads
# in CI's schedule). The other two settings' codes (2, 3) feed no row: the model carries every setting from
# the strobe's own block runs (stb_codes, celsi.blockruns), so they are measured by a design run,
# --all-settings (ALL_SETTINGS_PARTS: one part a setting, four threads; `make trim-settings`), and not in
# each sign-off run.
PARTS = tuple((setting, first, first + CODES // 2) for setting in SLOW_SETTINGS for first in (0, CODES // 2))
ALL_SETTINGS_PARTS = tuple((setting, 0, CODES) for setting in range(SETTINGS))
LOOP_SETTING = "let setting = 0"        # the deck's part lines, as benches/trim.spice writes them
LOOP_FIRST = "let code = 0"
LOOP_END = f"while code < {CODES}"

LINE = re.compile(r"^\s*trim_code\s+(\S+)\s+delay_ps\s+(\S+)\s*$")
SETTING_LINE = re.compile(r"^\s*trim_setting\s+(\S+)\s+code\s+(\S+)\s+(?:delay_ps\s+(\S+)\s+path_ps\s+(\S+)|(lost))\s*$")


def matched_lines(text, first_word, pattern):
    """(line number, line, match) of each line of a log that starts with first_word, matched by pattern;
    ValueError where the log is not text or such a line does not match (a garbled line)."""
    if not isinstance(text, str):
        raise ValueError(f"expected the log as text, got {type(text).__name__}")
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.lstrip().startswith(first_word):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"line {number}: garbled trim line {line.strip()!r}")
        yield number, line, match


def validate(delays_ps):
    """Return the delays as a list of 32 floats (ps), or raise ValueError.

    Rejects anything that is not a sequence of exactly 32 finite real numbers: a missing code,
    an extra one, a string, a bool, None, NaN or infinity.
    """
    if delays_ps is None or isinstance(delays_ps, (str, bytes, dict)):
        raise ValueError(f"expected a sequence of {CODES} delays in ps, got {type(delays_ps).__name__}")
    try:
        values = list(delays_ps)
    except TypeError as error:
        raise ValueError(f"expected a sequence of {CODES} delays in ps: {error}") from None
    if len(values) != CODES:
        raise ValueError(f"expected {CODES} delays (codes 0..{CODES - 1}), got {len(values)}")
    out = []
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"code {code}: delay {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"code {code}: delay {value!r} is not finite")
        out.append(value)
    return out


def steps_ps(delays_ps):
    """The 31 code steps d[k] - d[k-1] in ps, k = 1..31."""
    d = validate(delays_ps)
    return [d[k] - d[k - 1] for k in range(1, CODES)]


def step_max_ps(delays_ps):
    """Largest step between neighbouring codes, in ps: max |d[k] - d[k-1]|."""
    return max(abs(step) for step in steps_ps(delays_ps))


def range_ps(delays_ps):
    """Delay of code 31 less that of code 0, in ps (negative if the trim runs backwards)."""
    d = validate(delays_ps)
    return d[CODES - 1] - d[0]


def reversals(delays_ps):
    """Number of codes k = 1..31 whose delay is not above code k-1's (d[k] <= d[k-1])."""
    return sum(1 for step in steps_ps(delays_ps) if step <= 0.0)


def figures(delays_ps):
    """The three figures of the trim bench: step_max_ps, range_ps, reversals."""
    return {"step_max_ps": step_max_ps(delays_ps), "range_ps": range_ps(delays_ps),
            "reversals": reversals(delays_ps)}


def parse_log(text):
    """The 32 delays (ps, index = code) from a bench log's "trim_code K delay_ps D" lines.

    Raises ValueError on a garbled line, a code outside 0..31, a code given twice or one missing.
    """
    found = {}
    for number, line, match in matched_lines(text, "trim_code", LINE):
        try:
            code = int(match.group(1))
            delay = float(match.group(2))
        except ValueError:
            raise ValueError(f"line {number}: garbled trim line {line.strip()!r}") from None
        if not 0 <= code < CODES:
            raise ValueError(f"line {number}: code {code} is outside 0..{CODES - 1}")
        if code in found:
            raise ValueError(f"line {number}: code {code} is given twice")
        found[code] = delay
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"codes missing from the log: {missing}")
    return validate([found[code] for code in range(CODES)])


def part_deck(text, first, end, setting=0):
    """The trim deck's text for one setting's codes first .. end - 1: its part lines (LOOP_SETTING,
    LOOP_FIRST, LOOP_END) set to the part's setting and bounds, and the corner header and the cells
    (header.spice, cells.spice beside the part's deck) included after its title line. ValueError where the
    setting is not one of 0 .. 3, the bounds are not a part of 0..31 or a part line is not in the deck
    exactly once."""
    if not (isinstance(first, int) and isinstance(end, int) and 0 <= first < end <= CODES):
        raise ValueError(f"codes {first} .. {end} are not a part of 0 .. {CODES - 1}")
    if isinstance(setting, bool) or not isinstance(setting, int) or not 0 <= setting < SETTINGS:
        raise ValueError(f"setting {setting!r} is not one of 0 .. {SETTINGS - 1}")
    lines = text.splitlines()
    for wanted in (LOOP_SETTING, LOOP_FIRST, LOOP_END):
        count = sum(1 for line in lines if line.strip() == wanted)
        if count != 1:
            raise ValueError(f"the trim deck has {count} lines {wanted!r}, not one")
    bounds = {LOOP_SETTING: f"let setting = {setting}", LOOP_FIRST: f"let code = {first}",
              LOOP_END: f"while code < {end}"}
    out = lines[:1] + [".include header.spice", ".include cells.spice"]
    out += [line.replace(line.strip(), bounds[line.strip()]) if line.strip() in bounds else line for line in lines[1:]]
    return "\n".join(out) + "\n"


def run_parts(folder, header, cells, deck=DECK, run=None, parts=PARTS):
    """Run the trim deck as parts (PARTS, or ALL_SETTINGS_PARTS), side by side, each in
    folder/setting_S_codes_F_L beside copies of header and cells; return their logs joined, in part order.
    run(deck, folder, idle=False) runs one deck (celsi.ngspice.run, which raises on a failed run; idle: at
    the idle priority).

    CELSI_TRIM_WORKERS (unset: every part at once) parts run at once at ngspice's own priority, and
    CELSI_TRIM_IDLE_WORKERS (unset: none) more at the idle priority beside them, which take only the cores
    that nothing else wants (as the blocks bench's idle block runs do); each worker takes the next part
    not yet started, in part order. A failed part fails the bench once every started part has ended. Both
    variables are read and checked before any file is written (InputError in one line)."""
    import threading
    from celsi import ngspice
    run = run or ngspice.run
    workers = min(len(parts), ngspice.whole_number_env("CELSI_TRIM_WORKERS", len(parts)))
    idle_workers = min(len(parts) - workers, ngspice.whole_number_env("CELSI_TRIM_IDLE_WORKERS", 0, least=0))
    text = Path(deck).read_text()
    jobs = []
    for setting, first, end in parts:
        part = Path(folder) / f"setting_{setting}_codes_{first}_{end - 1}"
        ngspice.copy_inputs(part, header, cells)
        (part / "trim.spice").write_text(part_deck(text, first, end, setting))
        jobs.append((part / "trim.spice", part))
    logs = [None] * len(jobs)
    failures = []
    lock = threading.Lock()
    following = iter(range(len(jobs)))

    def worker(idle):
        while True:
            with lock:
                if failures:
                    return
                index = next(following, None)
            if index is None:
                return
            try:
                logs[index] = run(*jobs[index], idle=True) if idle else run(*jobs[index])
            except Exception as error:          # re-raised below, once the other started parts have ended
                with lock:
                    failures.append(error)
                return
    with ThreadPoolExecutor(max_workers=workers + idle_workers) as pool:
        for idle in [False] * workers + [True] * idle_workers:
            pool.submit(worker, idle)
    if failures:
        raise failures[0]
    return "\n".join(logs)


def parse_settings_log(text, settings=SLOW_SETTINGS):
    """The trim bench's log -> (delays, paths): {setting: list of 32 delays in ps (index = code), None for a
    code that lost the clock}, and the same of the strobe-only stages' delay (preamp crossing to clk_e),
    for each of settings (the bench's: SLOW_SETTINGS; a design run of --all-settings: 0..3).

    Every one of settings must give every code 0..31 once, as "trim_setting S code K delay_ps D path_ps P"
    or "trim_setting S code K lost", and no other setting may appear. Raises ValueError on a garbled line,
    a setting outside settings or a code outside 0..31, a code given twice or one missing, or a delay that
    is not finite."""
    settings = tuple(settings)
    if not settings or any(isinstance(s, bool) or not isinstance(s, int) or not 0 <= s < SETTINGS for s in settings):
        raise ValueError(f"settings {settings!r} are not settings of 0 .. {SETTINGS - 1}")
    found = {}
    for number, line, match in matched_lines(text, "trim_setting", SETTING_LINE):
        try:
            setting, code = int(match.group(1)), int(match.group(2))
            values = None if match.group(5) else (float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise ValueError(f"line {number}: garbled trim line {line.strip()!r}") from None
        if setting not in settings:
            raise ValueError(f"line {number}: setting {setting} is not one of this log's settings {list(settings)}")
        if not 0 <= code < CODES:
            raise ValueError(f"line {number}: code {code} is outside 0..{CODES - 1}")
        if values is not None and not all(math.isfinite(v) for v in values):
            raise ValueError(f"line {number}: a delay is not finite in {line.strip()!r}")
        if (setting, code) in found:
            raise ValueError(f"line {number}: setting {setting} code {code} is given twice")
        found[setting, code] = values
    missing = [(s, k) for s in settings for k in range(CODES) if (s, k) not in found]
    if missing:
        raise ValueError(f"setting, code pairs missing from the log: {missing}")
    delays = {s: [None if found[s, k] is None else found[s, k][0] for k in range(CODES)] for s in settings}
    paths = {s: [None if found[s, k] is None else found[s, k][1] for k in range(CODES)] for s in settings}
    return delays, paths


def setting_figures(delays):
    """One setting's figures from its 32 delays (None: a code that lost the clock): lost_codes, and
    step_max_ps, range_ps, reversals over the codes before the first lost one (all 32 where none is lost;
    then first_lost_code is absent). ValueError where code 0 or code 1 is lost (no step to give)."""
    if not isinstance(delays, (list, tuple)) or len(delays) != CODES:
        raise ValueError(f"expected {CODES} delays (None for a lost code)")
    lost = [code for code, delay in enumerate(delays) if delay is None]
    kept = list(delays[:lost[0]]) if lost else list(delays)
    if len(kept) < 2:
        raise ValueError(f"code {lost[0]} lost the clock: no step to give")
    out = {"lost_codes": len(lost)}
    if lost:
        out["first_lost_code"] = lost[0]
    d = [float(v) for v in kept]
    if not all(math.isfinite(v) for v in d):
        raise ValueError("a delay is not finite")
    steps = [d[k] - d[k - 1] for k in range(1, len(d))]
    out.update(step_max_ps=max(abs(x) for x in steps), range_ps=d[-1] - d[0],
               reversals=sum(1 for x in steps if x <= 0.0))
    return out


def bench_lines(delays, paths, judged=SLOW_SETTINGS):
    """The trim bench's printed lines: each setting's codes and figures (s<S>_...), for the settings that
    delays holds, then the rows' figures over the settings `judged` (SLOW_SETTINGS): step_max_ps the largest
    of their steps, range_ps the least of their ranges, reversals the sum of their reversals, and the
    settings that gave the first two (step_max_setting, range_setting). ValueError where delays lacks one of
    them or one of them lost a code."""
    judged = tuple(judged)
    if not judged:
        raise ValueError("no setting to judge the rows on")
    missing = [s for s in judged if s not in delays]
    if missing:
        raise ValueError(f"settings {missing}, on which the training can end at the slow corner, are not in the log")
    lines = []
    for setting in sorted(delays):
        for code in range(CODES):
            if delays[setting][code] is None:
                lines.append(f"trim_setting {setting} code {code} lost")
            else:
                lines.append(f"trim_setting {setting} code {code} delay_ps {delays[setting][code]:.3f} "
                             f"path_ps {paths[setting][code]:.3f}")
    for setting in sorted(delays):
        f = setting_figures(delays[setting])
        for name in ("step_max_ps", "range_ps"):
            lines.append(f"s{setting}_{name} = {f[name]:.3f}")
        lines.append(f"s{setting}_reversals = {f['reversals']}")
        lines.append(f"s{setting}_lost_codes = {f['lost_codes']}")
        if "first_lost_code" in f:
            lines.append(f"s{setting}_first_lost_code = {f['first_lost_code']}")
        path = paths[setting]
        for code in (0, 2, 29, CODES - 1):
            if path[code] is not None:
                lines.append(f"s{setting}_path_code{code}_ps = {path[code]:.3f}")
    lost = {s: [k for k, d in enumerate(delays[s]) if d is None] for s in judged}
    lost = {s: codes for s, codes in lost.items() if codes}
    if lost:
        raise ValueError("; ".join(f"setting {s}, on which the training can end at the slow corner, lost the "
                                   f"clock at codes {codes}" for s, codes in sorted(lost.items())))
    each = {s: figures(delays[s]) for s in judged}
    step_setting = max(judged, key=lambda s: (each[s]["step_max_ps"], -s))
    range_setting = min(judged, key=lambda s: (each[s]["range_ps"], s))
    lines.append(f"step_max_setting = {step_setting}")
    lines.append(f"range_setting = {range_setting}")
    lines.append(f"step_max_ps = {each[step_setting]['step_max_ps']:.3f}")
    lines.append(f"range_ps = {each[range_setting]['range_ps']:.3f}")
    lines.append(f"reversals = {sum(each[s]['reversals'] for s in judged)}")
    return lines


PATH_FIELDS = ("pre_rise_ps", "pre_fall_ps", "buf_rise_ps", "buf_fall_ps", "trim_rise_ps", "trim_fall_ps",
               "path_e_ps", "path_o_ps", "duty_ps")
SUPPLY_FIELDS = ("dv_mv", "path_low_ps", "path_high_ps")


def _fields(line, number, names):
    """{name: float} from the words after "path_code K" or "supply_code K": name value pairs, in order."""
    words = line.split()
    if len(words) != 2 + 2 * len(names) or tuple(words[2::2]) != names:
        raise ValueError(f"line {number}: garbled line {line.strip()!r}; expected fields {' '.join(names)}")
    try:
        code = int(words[1])
        values = [float(word) for word in words[3::2]]
    except ValueError:
        raise ValueError(f"line {number}: garbled line {line.strip()!r}") from None
    if not 0 <= code < CODES:
        raise ValueError(f"line {number}: code {code} is outside 0..{CODES - 1}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"line {number}: a value is not finite in {line.strip()!r}")
    return code, dict(zip(names, values))


def parse_path_log(text):
    """The strobe-path block deck's log -> (paths, supplies).

    paths: a list of 32 dicts (index = code) of PATH_FIELDS, in ps; supplies: {code: dict of
    SUPPLY_FIELDS}, at least one code. Raises ValueError on a garbled line, a code outside 0..31, a code
    given twice, a path code missing, no supply line, or a supply step that is not above zero.
    """
    if not isinstance(text, str):
        raise ValueError(f"expected the log as text, got {type(text).__name__}")
    paths, supplies = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        first = line.split()[0] if line.split() else ""
        if first == "path_code":
            code, record = _fields(line, number, PATH_FIELDS)
            if code in paths:
                raise ValueError(f"line {number}: path code {code} is given twice")
            paths[code] = record
        elif first == "supply_code":
            code, record = _fields(line, number, SUPPLY_FIELDS)
            if code in supplies:
                raise ValueError(f"line {number}: supply code {code} is given twice")
            if record["dv_mv"] <= 0:
                raise ValueError(f"line {number}: supply step {record['dv_mv']} mV is not above zero")
            supplies[code] = record
    missing = [code for code in range(CODES) if code not in paths]
    if missing:
        raise ValueError(f"path codes missing from the log: {missing}")
    if not supplies:
        raise ValueError("the log has no supply_code line")
    return [paths[code] for code in range(CODES)], supplies


def supply_ps_per_mv(path_low_ps, path_high_ps, dv_mv):
    """Supply sensitivity of a delay, ps/mV: (path_low - path_high) / (2 dv), positive when slower at low vdd."""
    dv_mv = float(dv_mv)
    if not math.isfinite(dv_mv) or dv_mv <= 0:
        raise ValueError(f"supply step {dv_mv!r} mV is not a positive number")
    low, high = float(path_low_ps), float(path_high_ps)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError("a path delay is not finite")
    return (low - high) / (2.0 * dv_mv)


def path_figures(paths, supplies):
    """The strobe path's figures (see the module's docstring) from parse_path_log's two results."""
    if len(paths) != CODES:
        raise ValueError(f"expected {CODES} path records, got {len(paths)}")
    path_e = validate([record["path_e_ps"] for record in paths])
    duty = validate([record["duty_ps"] for record in paths])
    figures = {"path_e_code0_ps": path_e[0], "path_e_code31_ps": path_e[CODES - 1],
               "path_range_ps": path_e[CODES - 1] - path_e[0],
               "path_step_max_ps": step_max_ps(path_e),
               "duty_min_ps": min(duty), "duty_max_ps": max(duty)}
    worst = None
    for code in sorted(supplies):
        record = supplies[code]
        value = supply_ps_per_mv(record["path_low_ps"], record["path_high_ps"], record["dv_mv"])
        figures[f"supply_ps_per_mv_code{code}"] = value
        if worst is None or abs(value) > abs(worst):
            worst = value
    if worst is None:
        raise ValueError("no supply record")
    figures["supply_ps_per_mv"] = worst
    return figures


def main(argv=None):
    """python3 -m celsi.trim LOG | --path LOG | --bench: a trim log's figures, the strobe path's, or the bench.

    python3 -m celsi.trim LOG prints step_max_ps, range_ps and reversals of a trim deck's log;
    python3 -m celsi.trim --path LOG prints path_figures() of the strobe-path block deck's log;
    python3 -m celsi.trim --bench is the trim bench, a signoff command: with signoff's inputs
    ($SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD, _VTT, each checked before any run) it runs
    benches/trim.spice as PARTS in $SIGNOFF_DIR and prints bench_lines(): the codes and figures of each
    of SLOW_SETTINGS, then the rows' three figures over them. With
    --all-settings (a design run, or a log of one) every setting's codes and figures come first. A
    missing, empty or garbled log, a refused input or a failed run is one line on stderr and exit 1; a
    bad command line exit 2; --help prints the usage and exits 0.
    """
    from celsi import ngspice
    parser = ngspice.CommandParser(prog="python3 -m celsi.trim", description=main.__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", metavar="LOG", help="a trim deck's log (lines 'trim_code K delay_ps D')")
    parser.add_argument("--path", metavar="LOG", default=None, help="a strobe-path block deck's log")
    parser.add_argument("--bench", action="store_true", help="the trim bench under signoff (its command)")
    parser.add_argument("--all-settings", action="store_true",
                        help="every setting 0..3 (a design run of the bench, or a log of one), not only SLOW_SETTINGS")
    args = parser.parse_args(argv)
    if sum((args.log is not None, args.path is not None, args.bench)) != 1:
        print("python3 -m celsi.trim: give one of LOG, --path LOG and --bench (see --help)", file=sys.stderr)
        return 2
    try:
        if args.bench:
            inputs = ngspice.signoff_inputs()
            text = run_parts(inputs.folder, inputs.header, inputs.cells,
                             parts=ALL_SETTINGS_PARTS if args.all_settings else PARTS)
        else:
            path = ngspice.need_file(Path(args.path or args.log), "log")
            text = path.read_text(errors="replace")
        if args.path is not None:
            result = path_figures(*parse_path_log(text))
        elif args.bench or "trim_setting" in text:
            lines = bench_lines(*parse_settings_log(text, range(SETTINGS) if args.all_settings else SLOW_SETTINGS))
        else:
            delays = parse_log(text)
            result = figures(delays)
    except (OSError, ValueError, ngspice.SimulationFailed) as error:
        return ngspice.refuse("trim", error)
    if args.path is not None:
        for name, value in result.items():
            print(f"{name} = {value:.3f}")
        return 0
    if args.bench or "trim_setting" in text:
        print("\n".join(lines))
        return 0
    print(f"step_max_ps = {result['step_max_ps']:.3f}")
    print(f"range_ps = {result['range_ps']:.3f}")
    print(f"reversals = {result['reversals']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
