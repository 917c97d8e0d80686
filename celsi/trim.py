"""Figures of the 5-bit strobe delay trim (stb_trim) from its 32 code delays.

The specification's rows trim_step, trim_range and trim_monotonic are judged at the slow corner on
the delay from the trim's input to its output at 50% of VDD, rising edge, for each code 0..31
("CELSI: blocks and ports", section "Benches"). This module turns those 32 delays into the three
figures:

    step_k       = d[k] - d[k-1]                 ps, k = 1..31
    step_max_ps  = max over k of |step_k|        ps (a reversal's size counts as a step too)
    range_ps     = d[31] - d[0]                  ps (code 0 to code 31, signed)
    reversals    = count of k with d[k] <= d[k-1] codes (a code not above the previous one)

The trim deck benches/trim.spice (and the strobe-path block deck) prints one line a code,
"trim_code K delay_ps D"; parse_log() reads those lines back, and `python3 -m celsi.trim LOG` prints the
three figures as "name = number" lines. The trim bench is `python3 -m celsi.trim --bench`, a signoff
command: it runs the one deck as two parts side by side (PARTS: codes 0..15 and 16..31, one ngspice
thread each, each part's loop bounds set by part_deck()), the same runs code by code as the whole deck,
in half the time, and prints each code's line and the three figures.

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
DECK = Path(__file__).resolve().parent.parent / "benches" / "trim.spice"
# The trim bench's runs, side by side, one ngspice thread each: codes [first, end) of the one deck. Two
# parts: the bench holds two threads (tests/test_ci.py counts them in CI's schedule).
PARTS = ((0, 16), (16, CODES))
LOOP_FIRST = "let code = 0"             # the deck's code loop, as benches/trim.spice writes it
LOOP_END = f"while code < {CODES}"

LINE = re.compile(r"^\s*trim_code\s+(\S+)\s+delay_ps\s+(\S+)\s*$")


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
    if not isinstance(text, str):
        raise ValueError(f"expected the log as text, got {type(text).__name__}")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.lstrip().startswith("trim_code"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number}: garbled trim line {line.strip()!r}")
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


def part_deck(text, first, end):
    """The trim deck's text for codes first .. end - 1: its code loop's two lines (LOOP_FIRST, LOOP_END)
    set to the part's bounds, and the corner header and the cells (header.spice, cells.spice beside the
    part's deck) included after its title line. ValueError where the bounds are not a part of 0..31 or
    either loop line is not in the deck exactly once."""
    if not (isinstance(first, int) and isinstance(end, int) and 0 <= first < end <= CODES):
        raise ValueError(f"codes {first} .. {end} are not a part of 0 .. {CODES - 1}")
    lines = text.splitlines()
    for wanted in (LOOP_FIRST, LOOP_END):
        count = sum(1 for line in lines if line.strip() == wanted)
        if count != 1:
            raise ValueError(f"the trim deck has {count} lines {wanted!r}, not one")
    bounds = {LOOP_FIRST: f"let code = {first}", LOOP_END: f"while code < {end}"}
    out = lines[:1] + [".include header.spice", ".include cells.spice"]
    out += [line.replace(line.strip(), bounds[line.strip()]) if line.strip() in bounds else line for line in lines[1:]]
    return "\n".join(out) + "\n"


def run_parts(folder, header, cells, deck=DECK, run=None):
    """Run the trim deck as PARTS side by side, each in folder/codes_F_L beside copies of header and cells;
    return their logs joined, in code order. run(deck, folder) runs one deck (celsi.ngspice.run, which
    raises on a failed run)."""
    from celsi import ngspice
    run = run or ngspice.run
    text = Path(deck).read_text()
    jobs = []
    for first, end in PARTS:
        part = Path(folder) / f"codes_{first}_{end - 1}"
        ngspice.copy_inputs(part, header, cells)
        (part / "trim.spice").write_text(part_deck(text, first, end))
        jobs.append((part / "trim.spice", part))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        logs = list(pool.map(lambda job: run(*job), jobs))
    return "\n".join(logs)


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
    benches/trim.spice as PARTS side by side in $SIGNOFF_DIR and prints each code's line and the three
    figures. A missing, empty or garbled log, a refused input or a failed run is one line on stderr and
    exit 1; a bad command line exit 2; --help prints the usage and exits 0.
    """
    from celsi import ngspice
    parser = ngspice.CommandParser(prog="python3 -m celsi.trim", description=main.__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", metavar="LOG", help="a trim deck's log (lines 'trim_code K delay_ps D')")
    parser.add_argument("--path", metavar="LOG", default=None, help="a strobe-path block deck's log")
    parser.add_argument("--bench", action="store_true", help="the trim bench under signoff (its command)")
    args = parser.parse_args(argv)
    if sum((args.log is not None, args.path is not None, args.bench)) != 1:
        print("python3 -m celsi.trim: give one of LOG, --path LOG and --bench (see --help)", file=sys.stderr)
        return 2
    try:
        if args.bench:
            inputs = ngspice.signoff_inputs()
            text = run_parts(inputs.folder, inputs.header, inputs.cells)
        else:
            path = ngspice.need_file(Path(args.path or args.log), "log")
            text = path.read_text(errors="replace")
        if args.path is not None:
            result = path_figures(*parse_path_log(text))
        else:
            delays = parse_log(text)
            result = figures(delays)
    except (OSError, ValueError, ngspice.SimulationFailed) as error:
        return ngspice.refuse("trim", error)
    if args.path is not None:
        for name, value in result.items():
            print(f"{name} = {value:.3f}")
        return 0
    if args.bench:
        for code, delay in enumerate(delays):
            print(f"trim_code {code} delay_ps {delay:.3f}")
    print(f"step_max_ps = {result['step_max_ps']:.3f}")
    print(f"range_ps = {result['range_ps']:.3f}")
    print(f"reversals = {result['reversals']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
