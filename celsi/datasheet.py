"""The README's table of results, written from a sign-off run's own tables (never typed by hand).

    python3 -m celsi.datasheet build/signoff/celsi [README.md]

It reads the run's spec/values.csv (row, where, value, unit, netlist) and spec/table.md (the status of
each row), and the lane's and the blocks bench's command logs for the lane's and the blocks' tables, and
rewrites the part of the README between the markers '<!-- results: begin -->' and '<!-- results: end -->'.

Only a whole run is written (check_run): report.json there with a verdict of a whole run (not PARTIAL or
ERROR), values.csv and table.md with their columns and every locked row (a row that the run measured has
a value at each corner that it names), and the lane's and the blocks bench's command logs at every corner
with every figure that their tables print. Anything short of that, or a README without its two markers,
is refused in one line on stderr with exit 1, and the README is left as it was.
"""

import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from celsi import ngspice

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = list(ngspice.CORNERS)   # the locked limits file's corners, in its order


LANE_LIMITS = "celsi.limits.toml"
DRAWN_LIMITS = "rx_fe.limits.toml"


def rows_of_limits(limits=LANE_LIMITS):
    """[(name, about, limit text, unit, stretch)] in the locked file's order."""
    table = tomllib.loads((ROOT / "signoff" / limits).read_text())
    found = []
    for row in table["spec"]:
        bars = [f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row]
        found.append((row["name"], row.get("about", ""), " ".join(bars), row.get("unit", ""), row.get("stretch", False)))
    return found


def read_run(folder, limits=LANE_LIMITS):
    """{row: {corner: value}} and {row: status} from a run folder's spec tables."""
    folder = Path(folder)
    values, status = {}, {}
    # A row judged on several values at a corner (both slicers, the mismatch samples) shows its worst:
    # the largest against a max, the smallest against a min.
    bounds = {row["name"]: ("max" if "max" in row else "min") for row in
              tomllib.loads((ROOT / "signoff" / limits).read_text())["spec"]}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for number, entry in enumerate(csv.DictReader(stream), start=2):
            # a row of more or fewer fields than the header's names would shift the value into another column
            if None in entry or None in entry.values():
                raise ValueError(f"{folder / 'spec' / 'values.csv'}, line {number}: not one field a column")
            corner = entry["where"].split()[0]
            value = float(entry["value"])
            kept = values.setdefault(entry["row"], {})
            if corner in kept:
                value = max(kept[corner], value) if bounds.get(entry["row"]) == "max" else min(kept[corner], value)
            kept[corner] = value
    abouts = {about: name for name, about, *_ in rows_of_limits(limits)}
    for line in (folder / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if len(cells) >= 8 and cells[0] in abouts:
            status[abouts[cells[0]]] = cells[7]
    return values, status


def bench_logs(folder, bench):
    """{corner: {figure: value}} from a bench's command logs (spec/BENCH/CORNER/command.log)."""
    found = {}
    for log in sorted(Path(folder, "spec", bench).glob("*/command.log")):
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        found[log.parent.name] = {name: float(value) for name, value in figures.items()}
    return found


LANE_HEADING = ("Lane run (transistors: schematics, each data bit's receiver front end extracted; on the trained codes; "
                "`signoff run signoff/celsi.toml`)")
LANE_FIGURES = (("bits_checked", "data bits compared"), ("bit_errors", "bit errors"),
                ("trim_code", "strobe delay code that the logic trained on the model"),
                ("bit0_vref_code", "Vref code of data bit 0 trained on the model"),
                ("sample_offset_ps", "worst sampling offset from the slicer-input eye's centre (ps)"),
                ("eye_height_mv", "pad eye height, worst bit (mV)"),
                ("model_eye_height_mv", "the model's pad eye height, worst bit (mV)"),
                ("eye_width_ui", "pad eye width, worst bit (UI)"),
                ("model_eye_width_ui", "the model's pad eye width, worst bit (UI)"),
                ("training_word_clocks", "word clocks of the training before the lane run"),
                ("bits_simulated", "data bits simulated"),
                ("cpu_s", "ngspice CPU time of the lane, both parts (s)"),
                ("cpu_s_per_bit", "CPU seconds per simulated bit"),
                ("transient_wall_s", "the two parts' transient side by side, wall time (s)"),
                ("timepoints_accepted", "accepted time points of the part with more iterations (a count, the same on any machine)"),
                ("transient_iterations", "Newton iterations of that part"),
                ("blocks_and_training_wall_s", "block runs and training before the lane, wall time (s)"))
BLOCKS_HEADING = "Blocks bench (block runs, the model fitted to them, training on it)"
BLOCKS_FIGURES = (("training_delay_code", "trained strobe delay code"),
                  ("training_delay_centre", "the exhaustive sweep's delay centre"),
                  ("training_word_clocks", "training word clocks"),
                  ("word_latency_cycles", "word-to-word latency (125 MHz cycles)"),
                  ("drv_source_up_ohm", "driver source impedance, pull-up (ohm)"),
                  ("drv_source_down_ohm", "driver source impedance, pull-down (ohm)"),
                  ("term_ohm", "termination (ohm)"), ("pad_c_ff", "microbump pad capacitance (fF)"),
                  ("strobe_duty_error_ps", "strobe duty error, clk_o against clk_e, worst code (ps)"),
                  ("strobe_trim_range_ps", "strobe path's delay, code 0 to 31, with its real loads (ps)"),
                  ("noise_in_rms_mv", "preamp input-referred noise that the model assumes (mV rms)"),
                  ("jitter_rms_ps", "sampling jitter that the model assumes (ps rms)"),
                  ("block_runs_wall_s", "block runs' wall time (s)"))


def table(folder, limits=LANE_LIMITS, benches=None):
    """The results table of a whole run: every locked row of `limits` at each corner with its status, then
    the tables of the benches' own figures (benches: (bench, heading, figures); the lane's and blocks' by
    default)."""
    values, status = read_run(folder, limits)
    lines = ["| Row (the specification's) | Limit | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, about, bars, unit, stretch in rows_of_limits(limits):
        numbers = [f"{values[name][corner]:.4g}" if corner in values.get(name, {}) else "" for corner in CORNERS]
        state = status.get(name, "not run") + (" (stretch)" if stretch and "stretch" not in status.get(name, "") else "")
        lines.append(f"| {name}: {about} | {bars} {unit} | " + " | ".join(numbers) + f" | {state} |")
    if benches is None:
        benches = (("lane", LANE_HEADING, LANE_FIGURES), ("blocks", BLOCKS_HEADING, BLOCKS_FIGURES))
    for bench, heading, figures in benches:
        logs = bench_logs(folder, bench)
        if not logs:
            continue
        lines += ["", f"| {heading} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for figure, words in figures:
            lines.append(f"| {words} | " + " | ".join(f"{logs[c][figure]:.4g}" if figure in logs.get(c, {}) else ""
                                                      for c in CORNERS) + " |")
    return "\n".join(lines)


VALUES_COLUMNS = ["row", "where", "value", "unit"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")     # of a whole run; PARTIAL (--only) and ERROR are not


class IncompleteRun(ValueError):
    """The run folder is not a whole sign-off run's, or the README has no markers; the message says why."""


def locked_corners_of_rows(limits=LANE_LIMITS):
    """{row: the corners it is run at} from the locked limits file: those it names; where it names none,
    the typical corner for a row of mismatch samples (signoff runs those at the typical corner), every
    corner for any other."""
    table = tomllib.loads((ROOT / "signoff" / limits).read_text())
    typical = [name for name, corner in ngspice.CORNERS.items() if corner.process == "tt"]
    return {row["name"]: list(row.get("corners", typical if "samples" in row else CORNERS)) for row in table["spec"]}


def _text(path, what):
    if not path.is_file():
        raise IncompleteRun(f"{what} {path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise IncompleteRun(f"{what} {path}: the file is empty")
    return text


def check_run(folder, limits=LANE_LIMITS, benches=("lane", "blocks")):
    """IncompleteRun naming the first thing that makes the run folder less than a whole sign-off run's
    (the module's docstring lists what is checked; `benches` are those whose command logs it needs, with
    their figures); None for a whole run. Returns the report (the parsed report.json)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise IncompleteRun(f"run folder {folder}: no such folder")
    try:
        report = json.loads(_text(folder / "report.json", "report"))
    except json.JSONDecodeError as error:
        raise IncompleteRun(f"report {folder / 'report.json'}: not JSON ({error})") from None
    verdicts = [value for key, value in (report.items() if isinstance(report, dict) else ())
                if key.lower() == "verdict"]
    if len(verdicts) != 1 or not isinstance(verdicts[0], str):
        raise IncompleteRun(f"report {folder / 'report.json'}: no verdict")
    # the verdict as the last line prints it ("SIGNOFF OPEN") or as its word alone ("OPEN")
    word = verdicts[0].strip().upper().removeprefix("SIGNOFF").strip()
    if word not in WHOLE_VERDICTS:
        raise IncompleteRun(f"report {folder / 'report.json'}: verdict {verdicts[0]!r} is not a whole run's "
                            f"(SIGNOFF {', SIGNOFF '.join(WHOLE_VERDICTS)})")
    rows = locked_corners_of_rows(limits)
    values_path = folder / "spec" / "values.csv"
    lines = _text(values_path, "values").splitlines()
    entries = list(csv.DictReader(lines))
    header = next(csv.reader(lines[:1]), [])
    if [name for name in VALUES_COLUMNS if name not in header]:
        raise IncompleteRun(f"values {values_path}: its first line {lines[0][:60]!r} lacks the columns "
                            f"{', '.join(VALUES_COLUMNS)}")
    if not entries:
        raise IncompleteRun(f"values {values_path}: no rows under its column names")
    seen = {}
    for number, entry in enumerate(entries, start=2):
        if None in entry or any(entry.get(name) is None for name in VALUES_COLUMNS):
            raise IncompleteRun(f"values {values_path}: line {number} has {len(lines[number - 1].split(','))} "
                                f"fields, not {len(header)}")
        if entry["row"] not in rows:
            raise IncompleteRun(f"values {values_path}: line {number} names row {entry['row']!r}, no locked row")
        corner = (entry["where"].split() or [""])[0]
        if corner not in CORNERS:
            raise IncompleteRun(f"values {values_path}: line {number} names corner {corner!r}, no locked corner")
        try:
            value = float(entry["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise IncompleteRun(f"values {values_path}: line {number}: value {entry['value']!r} is not a finite number")
        seen.setdefault(entry["row"], set()).add(corner)
    table_path = folder / "spec" / "table.md"
    table_lines = _text(table_path, "table").splitlines()
    if [cell.strip() for cell in table_lines[0].strip().strip("|").split("|")] != TABLE_COLUMNS:
        raise IncompleteRun(f"table {table_path}: its first line is not the columns {' | '.join(TABLE_COLUMNS)}")
    status = read_run(folder, limits)[1]
    for row, corners in rows.items():
        if row not in status:
            raise IncompleteRun(f"table {table_path}: row {row} is missing")
        if status[row].startswith(("met", "missed")):
            absent = [corner for corner in corners if corner not in seen.get(row, set())]
            if absent:
                raise IncompleteRun(f"values {values_path}: row {row} ({status[row]}) has no value at {', '.join(absent)}")
    for bench, figures in (("lane", LANE_FIGURES), ("blocks", BLOCKS_FIGURES)):
        if bench not in benches:
            continue
        for corner in CORNERS:
            log = folder / "spec" / bench / corner / "command.log"
            text = _text(log, f"the {bench} bench's log")
            found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
            for figure, _ in figures:
                if figure not in found:
                    raise IncompleteRun(f"the {bench} bench's log {log}: no figure {figure}")
                try:
                    ok = math.isfinite(float(found[figure]))
                except ValueError:
                    ok = False
                if not ok:
                    raise IncompleteRun(f"the {bench} bench's log {log}: {figure} = {found[figure]!r} is not a number")
    return report


DRAWN_BEGIN, DRAWN_END = "<!-- drawn results: begin -->", "<!-- drawn results: end -->"
DRAWN_FIGURES = (("area_um2", "area of the drawn cell (um2; signoff's lvs figure)"),
                 ("wiring_fF", "wiring capacitance that the extraction adds (fF; signoff's pex figure)"))


def drawn_table(folder, report, cell="rx_fe"):
    """The drawn front end's table: its locked rows at each corner (signoff/rx_fe.limits.toml), then the
    cell's area and extracted wiring capacitance from the run's report.json figures (ValueError where
    either is missing or not a number)."""
    lines = [table(folder, DRAWN_LIMITS, benches=()), "", "| The drawn cell | figure |", "|---|---|"]
    figures = report.get("figures", {}) if isinstance(report, dict) else {}
    for key, words in DRAWN_FIGURES:
        name = f"{cell}.{key}"
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise IncompleteRun(f"report {Path(folder) / 'report.json'}: no figure {name}")
        lines.append(f"| {words} | {value:.4g} |")
    return "\n".join(lines)


def rewritten(text, readme, folder, table_text, begin=BEGIN, end=END):
    """The README's text with its results part replaced by table_text; IncompleteRun without its markers
    (each once, begin before end)."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise IncompleteRun(f"{readme}: no single {begin} ... {end} pair of markers")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    note = f"<!-- written by python3 -m celsi.datasheet from {Path(folder).as_posix()} -->"
    return f"{head}{begin}\n{note}\n{table_text}\n{end}{tail}"


def main(argv=None):
    parser = ngspice.CommandParser(prog="python3 -m celsi.datasheet", description=__doc__.strip().split("\n")[0],
                                   epilog="Only a whole sign-off run is written: its report.json with a whole "
                                          "run's verdict, spec/values.csv and spec/table.md with every locked row, "
                                          "and the lane's and the blocks bench's command logs at every corner. "
                                          "Anything less is refused in one line, and the README is left as it was.")
    parser.add_argument("folder", nargs="?", default="build/signoff/celsi",
                        help="a whole signoff run's folder (build/signoff/celsi)")
    parser.add_argument("readme", nargs="?", default=str(ROOT / "README.md"), help="the README to rewrite")
    parser.add_argument("--drawn", default=None,
                        help="also the drawn front end's whole run (build/signoff/rx_fe), into its own markers")
    args = parser.parse_args(argv)
    folder, readme = Path(args.folder), Path(args.readme)
    try:
        if not readme.is_file():
            raise IncompleteRun(f"{readme}: no such file")
        text = readme.read_text()
        rewritten(text, readme, folder, "")                # the markers, before the run is read
        if args.drawn:
            rewritten(text, readme, args.drawn, "", DRAWN_BEGIN, DRAWN_END)
        check_run(folder)
        new = rewritten(text, readme, folder, table(folder))
        if args.drawn:
            report = check_run(args.drawn, DRAWN_LIMITS, benches=())
            new = rewritten(new, readme, args.drawn, drawn_table(args.drawn, report), DRAWN_BEGIN, DRAWN_END)
        scratch = readme.with_name(f".{readme.name}.datasheet")
        scratch.write_text(new)
        os.replace(scratch, readme)
    except (IncompleteRun, ValueError, KeyError, OSError) as error:
        return ngspice.refuse("datasheet", error)
    print(f"datasheet: wrote the results of {folder} into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
