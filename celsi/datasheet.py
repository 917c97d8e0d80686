"""The README's table of results, and the datasheet, written from a sign-off run's own tables (never typed by hand).

    python3 -m celsi.datasheet build/signoff/celsi [README.md] [--drawn build/signoff/rx_fe] [--sheet docs/datasheet.md]

It reads the run's spec/values.csv (row, where, value, unit, netlist) and spec/table.md (the status of
each row), and the lane's and the blocks bench's command logs for the lane's and the blocks' tables, and
rewrites the part of the README between the markers '<!-- results: begin -->' and '<!-- results: end -->'.
With --drawn it also writes the drawn front end's whole run (signoff/rx_fe.toml) between the markers
'<!-- drawn results: begin -->' and '<!-- drawn results: end -->'. With --sheet (and --drawn) it also
writes the datasheet from the same two runs: docs/datasheet.template.md (the static text: what CELSI16 is,
its pins, modes and registers, the repair's procedure) with each double-braced part filled from the runs
(sheet()): the runs and their verdicts, the change table, latency, energy and power, the spare's cost (its
figures and power in the lane run, the energy with it counted, the device area of its blocks from their
schematics at the run's commit, celsi.area, and rx_fe's drawn area), every locked row of both limits files with its
netlist and samples, the flow's area, slack and power, and signoff/pending.

Only a whole run that did not fail is written (check_run): report.json there with its verdict, the run's
last line, of a whole run that did not fail (SIGNOFF PASS or SIGNOFF OPEN: not FAIL, PARTIAL or ERROR), which
the heading line of the README's table of rows states, the run's commit in its file `commit` (run_commit), values.csv and table.md with their columns
and every locked row (a row that the run measured has a value at each corner that it names), and the lane's and the blocks bench's command logs at every corner
with every figure that their tables print. The datasheet needs more (read_sheet_run): every row measured
at each of its corners and values.csv's netlist column, the figures that the sheet prints in each corner's lane and
blocks log (the lane's of the byte with its spare: a run without the spare's figures is refused), the blocks bench's DAC run at each corner with every code's supply current, the drawn cell's
figures, and the one command log of each bench with no corners (flow, logic) with each of its figures. Anything short of that, or a README without its markers, is refused in one line
on stderr with exit 1, and every file is left as it was.

A run is named by its command and commit, never by a folder of the machine: signoff's report.json records
no commit, so `make signoff` and .ci/run write the clone's `git rev-parse HEAD` (taken before the run
starts, with " with uncommitted changes" after it where `git status --porcelain` lists any) into the run's
folder as `commit` once the run has ended; signoff empties the folder at a run's start, so a later run
leaves none. A run without that file, or of a tree with uncommitted changes, is refused. The command in
the sheet names the two runs LANE_RUN and DRAWN_RUN, and the README and the sheet by their paths in the
project; no text is written that holds a machine path (celsi.ngspice.machine_paths).
"""

import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from celsi import area, dac, lane, ngspice, trim

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = list(ngspice.CORNERS)   # the locked limits file's corners, in its order
FIGURE_LINE = r"(?m)^(\w+) = (\S+)$"     # a bench's figure as a command prints it: "name = number"


LANE_LIMITS = "celsi.limits.toml"
DRAWN_LIMITS = "rx_fe.limits.toml"
# the configuration that includes each locked limits file and adds the project's own rows (signoff/NAME.toml)
CONFIGS = {LANE_LIMITS: "celsi.toml", DRAWN_LIMITS: "rx_fe.toml"}
OWN_MARK = "the project's row, not the specification's"   # how the table names a row of the configuration's own


def locked_rows(limits=LANE_LIMITS):
    """The [[spec]] tables of a locked limits file (signoff/LIMITS), in its order."""
    return tomllib.loads((ROOT / "signoff" / limits).read_text())["spec"]


def own_rows(limits=LANE_LIMITS):
    """The [[spec]] tables that the configuration of a locked limits file adds of its own (signoff/celsi.toml's
    des_* rows: the project's rows, no locked one), in its order; none where it adds none."""
    return tomllib.loads((ROOT / "signoff" / CONFIGS[limits]).read_text()).get("spec", [])


def rows_of_limits(limits=LANE_LIMITS, own=False):
    """[(name, about, limit text, unit, stretch)] in the locked file's order; with own, the configuration's
    own rows (own_rows) instead."""
    found = []
    for row in (own_rows(limits) if own else locked_rows(limits)):
        bars = [f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row]
        found.append((row["name"], row.get("about", ""), " ".join(bars), row.get("unit", ""), row.get("stretch", False)))
    return found


def value_entries(folder):
    """The lines of a run folder's spec/values.csv as dicts of its columns; ValueError on a line of more or
    fewer fields than the header's names (it would shift the value into another column)."""
    path = Path(folder) / "spec" / "values.csv"
    with open(path, newline="") as stream:
        entries = list(csv.DictReader(stream))
    for number, entry in enumerate(entries, start=2):
        if None in entry or None in entry.values():
            raise ValueError(f"{path}, line {number}: not one field a column")
    return entries


def read_run(folder, limits=LANE_LIMITS):
    """{row: {corner: value}} and {row: status} from a run folder's spec tables."""
    folder = Path(folder)
    values, status = {}, {}
    # A row judged on several values at a corner (both slicers, the mismatch samples) shows its worst:
    # the largest against a max, the smallest against a min.
    bounds = {row["name"]: ("max" if "max" in row else "min") for row in locked_rows(limits) + own_rows(limits)}
    for entry in value_entries(folder):
        corner = entry["where"].split()[0]
        value = float(entry["value"])
        kept = values.setdefault(entry["row"], {})
        if corner in kept:
            value = max(kept[corner], value) if bounds.get(entry["row"]) == "max" else min(kept[corner], value)
        kept[corner] = value
    abouts = {about: name for name, about, *_ in rows_of_limits(limits) + rows_of_limits(limits, own=True)}
    for line in (folder / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if len(cells) >= 8 and cells[0] in abouts:
            status[abouts[cells[0]]] = cells[7]
    return values, status


def bench_logs(folder, bench):
    """{corner: {figure: value}} from a bench's command logs (spec/BENCH/CORNER/command.log); IncompleteRun
    naming the log and the figure where a figure's value is no number."""
    found = {}
    for log in sorted(Path(folder, "spec", bench).glob("*/command.log")):
        figures = dict(re.findall(FIGURE_LINE, log.read_text()))
        found[log.parent.name] = {}
        for name, value in figures.items():
            try:
                found[log.parent.name][name] = float(value)
            except ValueError:
                raise IncompleteRun(f"the {bench} bench's log {log}: {name} = {value!r} is not a number") from None
    return found


LANE_HEADING = ("Lane run (transistors: schematics, each lane's receiver front end extracted; one byte, its eight data "
                "lanes and the spare, lane 8; on the trained codes; `signoff run signoff/celsi.toml`)")
LANE_FIGURES = (("bits_checked", "data bits compared"), ("bit_errors", "bit errors"),
                ("spare_bits_checked", "the spare's (lane 8's) bits compared with its own PRBS7"),
                ("spare_bit_errors", "the spare's bit errors"),
                ("trim_code", "strobe delay code that the logic trained on the model"),
                ("trim_setting", "strobe trim setting that the logic trained on the model"),
                ("bit0_vref_code", "Vref code of data bit 0 trained on the model"),
                ("bit8_vref_code", "Vref code of the spare, lane 8, trained on the model"),
                ("sample_offset_ps", "worst sampling offset, each slicer's effective instant (its clock's 50 % point "
                                     "plus its lag) from the slicer-input eye's centre (ps)"),
                ("sample_offset_clock_ps", "worst offset of the slicers' clock 50 % point alone from that centre (ps)"),
                ("sa_lag_e_ps", "slicer E's lag: its impulse sensitivity's centroid after its clock's 50 % point (ps)"),
                ("sa_lag_o_ps", "slicer O's lag (ps)"),
                ("eye_height_mv", "pad eye height, worst bit (mV)"),
                ("model_eye_height_mv", "the model's pad eye height, worst bit (mV)"),
                ("eye_width_ui", "pad eye width, worst bit (UI)"),
                ("model_eye_width_ui", "the model's pad eye width, worst bit (UI)"),
                ("power_vdd_mw", "VDD power of the byte's blocks, the nine lanes' and the strobe path's, the sum of "
                                 "their ammeters (mW; each block's in docs/datasheet.md, \"Power and energy\")"),
                ("power_vtt_mw", "VTT power of the ten terminations, the nine lanes' and the strobe's (mW)"),
                ("power_spare_mw", "the spare's own power: its blocks from VDD and its termination from VTT, PRBS7 "
                                   "on it (mW)"),
                ("energy_with_spare_pj_per_bit", "energy per data bit with the spare's blocks counted, over the "
                                                 "eight data bits' 16 Gb/s (pJ/bit)"),
                ("training_word_clocks", "word clocks of the training before the lane run"),
                ("bits_simulated", "data bits simulated"),
                ("cpu_s", "ngspice CPU time of the lane, both parts (s)"),
                ("cpu_s_per_bit", "CPU seconds per simulated bit"),
                ("transient_wall_s", "the two parts' transient side by side, wall time (s)"),
                ("timepoints_accepted", "accepted time points of the part with more iterations (a count, the same on any machine)"),
                ("transient_iterations", "Newton iterations of that part"),
                ("blocks_and_training_wall_s", "block runs and training before the lane, wall time (s)"))
BLOCKS_HEADING = "Blocks bench (block runs, the model fitted to them, training on it)"
BLOCKS_FIGURES = (("training_setting", "trained strobe trim setting"),
                  ("training_delay_code", "trained strobe delay code"),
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


def table(folder, limits=LANE_LIMITS, benches=None, extra=None, verdict=None):
    """The results table of a whole run: every locked row of `limits` at each corner with its status, and each
    of the configuration's own rows that the run holds (own_rows, named OWN_MARK: a row at a corner and a
    temperature of its own stands in its corner's column), then the tables of the benches' own figures
    (benches: (bench, heading, figures); the lane's and blocks' by default). extra: (headings, cells) adds columns after the status, cells(row) giving a row's cells.
    verdict: the run's verdict line (verdict_line), which the status column's heading then states."""
    values, status = read_run(folder, limits)
    headings, cells = extra if extra else ((), None)
    state_heading = f"Status (the run's verdict: {verdict})" if verdict else "Status"
    lines = ["| Row (the specification's) | Limit | " + " | ".join(CORNERS) + f" | {state_heading} |"
             + "".join(f" {h} |" for h in headings),
             "|---|---|" + "---|" * len(CORNERS) + "---|" + "---|" * len(headings)]
    shown = ([(name, name) + tuple(rest) for name, *rest in rows_of_limits(limits)]
             + [(name, f"{name} ({OWN_MARK})") + tuple(rest) for name, *rest in rows_of_limits(limits, own=True)
                if name in status])
    for name, label, about, bars, unit, stretch in shown:
        numbers = [f"{values[name][corner]:.4g}" if corner in values.get(name, {}) else "" for corner in CORNERS]
        state = status.get(name, "not run") + (" (stretch)" if stretch and "stretch" not in status.get(name, "") else "")
        more = "".join(f" {cell} |" for cell in cells(name)) if cells else ""
        lines.append(f"| {label}: {about} | {bars} {unit} | " + " | ".join(numbers) + f" | {state} |" + more)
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
WRITTEN_VERDICTS = ("PASS", "OPEN")           # of a whole run that is written; a FAIL is refused


class IncompleteRun(ValueError):
    """The run folder is not a whole sign-off run's, or the README has no markers; the message says why."""


def locked_corners_of_rows(limits=LANE_LIMITS, own=False):
    """{row: the corners it is run at} from the locked limits file (with own, from the configuration's own
    rows): those it names; where it names none, the typical corner for a row of mismatch samples (signoff
    runs those at the typical corner), every corner for any other."""
    typical = [name for name, corner in ngspice.CORNERS.items() if corner.process == "tt"]
    return {row["name"]: list(row.get("corners", typical if "samples" in row else CORNERS))
            for row in (own_rows(limits) if own else locked_rows(limits))}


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
    if word not in WRITTEN_VERDICTS:
        raise IncompleteRun(f"report {folder / 'report.json'}: verdict SIGNOFF {word}: a failed run is not written "
                            f"(only SIGNOFF {' or SIGNOFF '.join(WRITTEN_VERDICTS)}, all that failed on the pending "
                            "list)")
    run_commit(folder)
    rows = locked_corners_of_rows(limits)
    own = locked_corners_of_rows(limits, own=True)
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
        if entry["row"] not in rows and entry["row"] not in own:
            raise IncompleteRun(f"values {values_path}: line {number} names row {entry['row']!r}, no locked row "
                                f"nor one of signoff/{CONFIGS[limits]}'s own")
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
    # every locked row; the configuration's own where the run holds them, in its table or its values (a run of
    # the locked rows alone is whole)
    held = set(status) | set(seen)
    for row, corners in list(rows.items()) + [(row, corners) for row, corners in own.items() if row in held]:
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
            log_figures(folder / "spec" / bench / corner / "command.log", bench, [figure for figure, _ in figures])
    return report


SPARE_PREFIXES = ("spare_", "bit8_", "power_spare_", "energy_with_spare_")   # the lane's figures of its spare


def log_figures(log, bench, figures):
    """{figure: value} of the command log `log` of bench `bench`, for each name of `figures`; IncompleteRun
    where the log is missing or empty, or lacks one of them or prints it as no finite number."""
    found = dict(re.findall(FIGURE_LINE, _text(Path(log), f"the {bench} bench's log")))
    values = {}
    for figure in figures:
        if figure not in found:
            # a lane run without the spare's figures is of the byte without its spare (lane 8)
            spare = bench == "lane" and figure.startswith(SPARE_PREFIXES)
            raise IncompleteRun(f"the {bench} bench's log {log}: no figure {figure}"
                                + (": a run of the byte without its spare (lane 8); CELSI16's lane runs the nine "
                                   "lanes, and the tables give the spare's figures" if spare else ""))
        try:
            values[figure] = float(found[figure])
        except ValueError:
            values[figure] = math.nan
        if not math.isfinite(values[figure]):
            raise IncompleteRun(f"the {bench} bench's log {log}: {figure} = {found[figure]!r} is not a number")
    return values


DRAWN_BEGIN, DRAWN_END = "<!-- drawn results: begin -->", "<!-- drawn results: end -->"
DRAWN_FIGURES = (("area_um2", "area of the drawn cell (um2; signoff's lvs figure)"),
                 ("wiring_fF", "wiring capacitance that the extraction adds (fF; signoff's pex figure)"))


def drawn_table(folder, report, cell="rx_fe"):
    """The drawn front end's table: its locked rows at each corner (signoff/rx_fe.limits.toml), the run's
    verdict in its heading line, then the cell's area and extracted wiring capacitance (drawn_cell_table)."""
    return "\n".join([table(folder, DRAWN_LIMITS, benches=(), verdict=verdict_line(report)), "",
                      drawn_cell_table(folder, report, cell)])


def drawn_cell_table(folder, report, cell="rx_fe"):
    """The drawn cell's area and extracted wiring capacitance from the run's report.json figures
    (IncompleteRun where either is missing or not a number)."""
    lines = ["| The drawn cell | figure |", "|---|---|"]
    figures = report.get("figures", {}) if isinstance(report, dict) else {}
    for key, words in DRAWN_FIGURES:
        name = f"{cell}.{key}"
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise IncompleteRun(f"report {Path(folder) / 'report.json'}: no figure {name}")
        lines.append(f"| {words} | {value:.4g} |")
    return "\n".join(lines)


def rewritten(text, readme, run, table_text, begin=BEGIN, end=END):
    """The README's text with its results part replaced by table_text, its note naming the run (`run`:
    run_label's words); IncompleteRun without its markers (each once, begin before end)."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise IncompleteRun(f"{readme}: no single {begin} ... {end} pair of markers")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    note = f"<!-- written by python3 -m celsi.datasheet from the run of {run} -->"
    return f"{head}{begin}\n{note}\n{table_text}\n{end}{tail}"


# The command of each kind of run that the datasheet reads, by its limits file (make signoff and .ci/run
# add -j; signoff writes the run in build/signoff/NAME).
RUN_COMMANDS = {LANE_LIMITS: "signoff run signoff/celsi.toml", DRAWN_LIMITS: "signoff run signoff/rx_fe.toml"}
COMMIT_FILE = "commit"
DIRTY = " with uncommitted changes"


def run_commit(folder):
    """The commit of a run: the one line of its folder's file `commit` (40 hexadecimal digits, which
    make signoff and .ci/run write after the run), checked to be a commit of the project (git cat-file).
    IncompleteRun where the file is missing, empty or garbled, says the tree had uncommitted changes, or
    names a commit that the project does not hold: a run that no commit names has no datasheet."""
    path = Path(folder) / COMMIT_FILE
    if not path.is_file():
        raise IncompleteRun(f"commit {path}: no such file (make signoff and .ci/run write the run's commit there "
                            "after the run)")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise IncompleteRun(f"commit {path}: the file is empty")
    if len(lines) == 1 and lines[0].endswith(DIRTY) and re.fullmatch(r"[0-9a-f]{40}", lines[0][:-len(DIRTY)]):
        raise IncompleteRun(f"commit {path}: the run was made on {lines[0][:12]} with uncommitted changes, so no "
                            "commit names it")
    if len(lines) != 1 or not re.fullmatch(r"[0-9a-f]{40}", lines[0]):
        raise IncompleteRun(f"commit {path}: {lines[0][:60]!r} is not one commit's 40 hexadecimal digits")
    found = subprocess.run(["git", "-C", str(ROOT), "cat-file", "-e", f"{lines[0]}^{{commit}}"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise IncompleteRun(f"commit {path}: {lines[0]} is no commit of the project")
    return lines[0]


def run_label(folder, limits=LANE_LIMITS):
    """A run as the README's notes name it: its command and its commit (run_commit), e.g.
    'signoff run signoff/celsi.toml at commit 0123...'."""
    return f"{RUN_COMMANDS[limits]} at commit {run_commit(folder)}"


def no_machine_path(text, what):
    """text, where it holds no machine path (celsi.ngspice.machine_paths); else IncompleteRun naming it."""
    paths = ngspice.machine_paths(text)
    if paths:
        raise IncompleteRun(f"{what} would hold the machine path {paths[0]}: a run is named by its command and commit")
    return text


def project_path(path):
    """A path as the project's texts give it: as given where relative, relative to the project's root
    where inside it, else its name alone (never a machine path)."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    resolved = path.resolve()
    return resolved.relative_to(ROOT).as_posix() if resolved.is_relative_to(ROOT) else path.name


# ---- the datasheet, docs/datasheet.md: the same whole run and the drawn front end's ------------------

TEMPLATE = ROOT / "docs" / "datasheet.template.md"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
PREAMPS = 10         # the tails on a byte's rx_bias in the lane: the nine lanes' preamps and the strobe's
BENCH_PREAMPS = 9    # the tails on rx_bias in the blocks bench's op of rx_fe (benches/model/pa_ac.spice)
# The figures that the sheet reads besides the tables': the lane's and the blocks bench's at every corner,
# and the command benches with no corners (flow, logic), whose one log each is under spec/BENCH.
# The lane's power by block (celsi.lane: power_BLOCK_mw, each block's ammeter in benches/lane.spice), in the
# sheet's order, with what each holds; "vtt" is the terminations' power from VTT, the others' from VDD.
# The data lanes' kinds of block hold the eight data lanes; the spare (lane 8) is one VDD block of its own
# (its ammeter Vispare: all its VDD blocks, not split), its termination among VTT's ten.
POWER_BLOCKS = (("ser", "the eight data lanes' serialisers, ser8 (ser_retime and ser_mux4), from VDD"),
                ("drv", "the eight data lanes' drivers, sstl_drv, with their near-end pads, from VDD"),
                ("vtt", "the ten terminations, rx_term (the eight data lanes' lines, the spare's and the strobe's), "
                        "from VTT: VTT times the mean of its current's magnitude"),
                ("dac", "the eight data lanes' Vref DACs, vref_dac6, from VDD"),
                ("rx_fe", "the eight data lanes' receiver front ends, rx_fe (preamp, two slicers, their latches), "
                          "with their far-end pads, from VDD"),
                ("des", "the eight data lanes' deserialisers, des8, from VDD"),
                ("spare_vdd", "the spare, lane 8: all its VDD blocks together (ser8, sstl_drv with its near-end pad, "
                              "vref_dac6, rx_fe with its far-end pad, des8), one figure from its own ammeter, from VDD"),
                ("strobe_tx", "the strobe's transmitter, tx_strobe (ser_mux4 on 1010, sstl_drv, pad), from VDD"),
                ("strobe_rx", "the strobe's receiver: its pad, rx_fe and stb_buf, from VDD"),
                ("strobe_trim", "the strobe delay trim, stb_trim, from VDD"),
                ("clk_buf", "clk_buf, which drives clk_e and clk_o to the byte's eighteen slicers and nine "
                            "deserialisers, from VDD"),
                ("bias", "rx_bias, the ten preamps' tail bias, from VDD"),
                ("div", "des_div, the byte's word clock, from VDD"))
POWER_FIGURES = tuple(f"power_{block}_mw" for block, _ in POWER_BLOCKS) + ("power_vdd_mw",)
# What a lane run of the byte with its spare prints besides the data lanes' figures (celsi.lane.measure and
# supply_figures); a run without them, of the byte without its spare, has no datasheet of CELSI16.
SPARE_FIGURES = (("spare_bit_errors", "spare_bits_checked", "bit8_eye_height_mv", "bit8_eye_width_ui",
                  "bit8_latency_ns", "energy_with_spare_pj_per_bit", "power_spare_mw", "power_spare_vdd_mw",
                  "power_spare_vtt_mw"))
# The printed power figures (six digits each) add up to the printed energy times the lane's bit rate
# within this fraction; a log whose figures do not is refused.
POWER_SUM_TOLERANCE = 1e-4
SHEET_LANE = ("bits_checked", "bits_simulated", "latency_ns", "energy_pj_per_bit", "eye_height_mv",
              "eye_width_ui", "sample_offset_ps") + SPARE_FIGURES + tuple(
                  figure for figure in POWER_FIGURES if figure not in SPARE_FIGURES)
SHEET_BLOCKS = ("drv_source_up_ohm", "drv_source_down_ohm", "term_ohm", "pad_c_ff", "pad_low_v", "pad_high_v",
                "strobe_trim_range_ps", "strobe_duty_error_ps", "stb_supply_sens_ps_per_mv", "jitter_rms_ps",
                "noise_in_rms_mv", "pa_tail_a", "word_latency_cycles")
FLOW_FIGURES = (("route_violations", "detailed-route DRC violations"),
                ("derate_pct", "on-chip variation derate, early and late (%)"),
                ("word_clock_period_ns", "period constrained on the 125 MHz word clock (ns)"),
                ("fast_clock_period_ns", "period constrained on the 250 MHz clock of the 16:8 stage (ns)"),
                ("setup_slack_slow_ns", "worst setup slack, slow Liberty corner (ns)"),
                ("hold_slack_slow_ns", "worst hold slack, slow Liberty corner (ns)"),
                ("setup_slack_fast_ns", "worst setup slack, fast Liberty corner (ns)"),
                ("hold_slack_fast_ns", "worst hold slack, fast Liberty corner (ns)"),
                ("logic_area_um2", "standard-cell area (um2)"),
                ("core_area_um2", "core area (um2)"),
                ("logic_instances", "cell instances"),
                ("logic_power_mw", "power, the flow's final power report at its slow corner, OpenSTA's default activity (mW)"),
                ("logic_power_mission_mw", "power at the slow corner in mission mode: both bytes' training "
                 "sequencers and PRBS checkers idle, their clock gates' enables low (mW)"),
                ("flow_cpu_min", "the flow's CPU time, user and system, summed over its steps' logs (minutes)"),
                ("flow_wall_min", "the flow's wall time, its steps' elapsed times summed (minutes)"))
LOGIC_FIGURES = ("cases", "failures", "flagged_timeouts", "unknown_outputs", "repair_cases", "repair_runs",
                 "repair_failures", "repair_two_dead_flagged", "training_word_clocks_16")
# the logic bench's rows on its repair cases (the 16-bit lane's), whose samples are those cases
REPAIR_FIGURES = ("logic.repair_failures", "logic.repair_two_dead_flagged", "logic.training_word_clocks_16")
# The blocks of the spare lane whose schematics give their device area (celsi.area), with their count in a
# lane, in the sheet's order (tx_bit: ser8, sstl_drv, a pad; rx_bit: a pad, rx_term, vref_dac6, rx_fe, des8);
# rx_fe is drawn, and the drawn run gives its area.
AREA_BLOCKS = (("ser8", 1, "ser8: ser_retime and ser_mux4"), ("sstl_drv", 1, "sstl_drv"),
               ("ubump_pad", 2, "ubump_pad, the near-end and the far-end microbump"), ("rx_term", 1, "rx_term"),
               ("vref_dac6", 1, "vref_dac6"), ("des8", 1, "des8"))
DRAWN_BLOCK = "rx_fe"


class SheetRun(NamedTuple):
    """What the datasheet reads from the two whole runs, each part checked (read_sheet_run)."""
    folder: Path
    drawn: Path
    reports: dict      # {"lane": report.json of folder, "drawn": that of drawn}
    values: dict       # {row: {corner: worst value}}, both limits files' rows
    status: dict       # {row: status}
    entries: dict      # {row: {corner: [values.csv lines]}}
    lane: dict         # {corner: {figure: value}} of SHEET_LANE
    blocks: dict       # {corner: {figure: value}} of SHEET_BLOCKS
    flow: dict         # {figure: value} of FLOW_FIGURES
    logic: dict        # {figure: value} of LOGIC_FIGURES
    logs: dict         # {"flow": its log's path, "logic": its log's path}
    flow_min: float    # the stock flow's steps' time, minutes (flow_minutes)
    dac_ua: dict       # {corner: [the DAC's supply current at codes 0 .. 63]} (uA), the blocks bench's DAC run
    commits: dict      # {"lane": the commit of folder, "drawn": that of drawn} (run_commit)
    areas: dict        # {block: celsi.area.Area} of AREA_BLOCKS and DRAWN_BLOCK, their schematics at the lane run's commit


def dac_supply_ua(folder, corner):
    """The Vref DAC's supply current (uA) at its 64 codes from the blocks bench's DAC block run at the corner
    (spec/blocks/CORNER/runs/dac_codes/dac_codes.log; celsi.dac.supply_ua); IncompleteRun where the log is
    missing, or short or garbled."""
    log = Path(folder, "spec", "blocks", corner, "runs", "dac_codes", "dac_codes.log")
    try:
        return dac.supply_ua(_text(log, "the blocks bench's DAC run log"))
    except ValueError as error:
        if isinstance(error, IncompleteRun):
            raise
        raise IncompleteRun(f"the blocks bench's DAC run log {log}: {error}") from None


def one_log(folder, bench):
    """The command log of a bench with no corners: the one spec/BENCH/.../command.log of the run folder
    (IncompleteRun where there is none or more than one)."""
    logs = sorted(Path(folder, "spec", bench).glob("**/command.log"))
    if len(logs) != 1:
        raise IncompleteRun(f"the {bench} bench's log: {len(logs)} command logs under {Path(folder, 'spec', bench)}, "
                            "one expected")
    return logs[0]


# The stock flow's steps each end their log (orfs/logs/PLATFORM/DESIGN/VARIANT/N_*.log beside the flow
# bench's command log) with GNU time's line, its elapsed time as [hours:]minutes:seconds.
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)


def flow_minutes(flow_log):
    """The stock flow's own time in minutes: the sum of the elapsed times that its steps' logs state (every
    orfs/logs/**/N_*.log beside the flow bench's command log, N a digit; a step still running, *.tmp.log,
    is not a step's log). IncompleteRun where there is no step log, or a step log without the line."""
    base = Path(flow_log).parent / "orfs" / "logs"
    steps = sorted(path for path in base.rglob("*.log")
                   if re.fullmatch(r"\d_[A-Za-z0-9_]+\.log", path.name) and not path.name.endswith(".tmp.log"))
    if not steps:
        raise IncompleteRun(f"the flow bench's step logs: none under {base}")
    total = 0.0
    for step in steps:
        found = ELAPSED.findall(_text(step, "the flow's step log"))
        if not found:
            raise IncompleteRun(f"the flow's step log {step}: no line 'Elapsed time: ...[h:]min:sec.'")
        hours, minutes, seconds = found[-1]
        total += 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return total / 60


def read_sheet_run(folder, drawn):
    """SheetRun of a whole lane run (folder) and a whole run of the drawn front end (drawn): both as
    check_run takes them, and more, since the sheet gives every figure: every locked row of both limits
    files with a value at each corner it is run at, each value with its netlist, the figures of SHEET_LANE
    and SHEET_BLOCKS in each corner's log, the drawn cell's figures, and the one log of the flow bench and
    of the logic bench with every figure of FLOW_FIGURES and LOGIC_FIGURES. IncompleteRun names the first
    thing missing or garbled."""
    folder, drawn = Path(folder), Path(drawn)
    reports = {"lane": check_run(folder), "drawn": check_run(drawn, DRAWN_LIMITS, benches=())}
    drawn_cell_table(drawn, reports["drawn"])
    values, status, entries = {}, {}, {}
    pending = {key for key, _ in pending_entries(run_commit(folder))[0]}
    for run, limits in ((folder, LANE_LIMITS), (drawn, DRAWN_LIMITS)):
        found, states = read_run(run, limits)
        lines = value_entries(run)
        if any("netlist" not in entry for entry in lines):
            raise IncompleteRun(f"values {run / 'spec' / 'values.csv'}: no netlist column")
        for entry in lines:
            entries.setdefault(entry["row"], {}).setdefault(entry["where"].split()[0], []).append(entry)
        for row, corners in locked_corners_of_rows(limits).items():
            absent = [corner for corner in corners if corner not in found.get(row, {})]
            # a row that the run did not measure at all stands in the sheet only where the run's pending list
            # holds it (a part not built yet); one measured at some corners and not others, never
            if absent and not (states[row] == NOT_MEASURED and not found.get(row)
                               and f"{Path(limits).name.split('.')[0]}:spec:{row}" in pending):
                raise IncompleteRun(f"values {run / 'spec' / 'values.csv'}: row {row} ({states[row]}) has no value at "
                                    f"{', '.join(absent)}; the datasheet gives every row but one not measured "
                                    "that the run's signoff/pending holds")
        values.update(found)
        status.update(states)
    lane = {corner: log_figures(folder / "spec" / "lane" / corner / "command.log", "lane", SHEET_LANE)
            for corner in CORNERS}
    for corner, figures in lane.items():
        power_adds_up(figures, folder / "spec" / "lane" / corner / "command.log")
    blocks = {corner: log_figures(folder / "spec" / "blocks" / corner / "command.log", "blocks", SHEET_BLOCKS)
              for corner in CORNERS}
    logs = {bench: one_log(folder, bench) for bench in ("flow", "logic")}
    flow = log_figures(logs["flow"], "flow", [figure for figure, _ in FLOW_FIGURES])
    logic = log_figures(logs["logic"], "logic", LOGIC_FIGURES)
    flow_min = flow_minutes(logs["flow"])
    dac_ua = {corner: dac_supply_ua(folder, corner) for corner in CORNERS}
    commits = {"lane": run_commit(folder), "drawn": run_commit(drawn)}
    try:
        areas = area.block_areas([block for block, _, _ in AREA_BLOCKS] + [DRAWN_BLOCK], commit=commits["lane"])
    except area.AreaError as error:
        raise IncompleteRun(f"the device area of the spare's blocks: {error}") from None
    return SheetRun(folder, drawn, reports, values, status, entries, lane, blocks, flow, logic, logs, flow_min, dac_ua,
                    commits, areas)



NOT_MEASURED = "not measured"      # signoff's status of a row that no run gave a value


def power_adds_up(figures, log):
    """None where a lane log's power figures add up, each sum within POWER_SUM_TOLERANCE: the VDD blocks
    (the data lanes' kinds of block, the eight data lanes each, the strobe path's and the spare's one VDD
    figure, power_spare_vdd_mw) to power_vdd_mw; power_vdd_mw with power_vtt_mw (all nine lanes and the
    strobe) to energy_with_spare_pj_per_bit times the lane's bit rate; power_spare_vdd_mw with
    power_spare_vtt_mw to power_spare_mw. And where it is bounded: energy_pj_per_bit (the spare's two
    currents left out) such that its power, energy times the bit rate, less VDD's without the spare's
    (power_vdd_mw - power_spare_vdd_mw), is VTT's without the spare's termination: within power_spare_vtt_mw
    of power_vtt_mw (| |a + s| - |a| | <= |s| for VTT's magnitude of a sum). The spare's power is not split
    by block (its two ammeters), so no block of it is checked against the data lanes'. IncompleteRun naming
    the log otherwise."""
    rate_mw = 1e-12 * lane.LANE_BIT_RATE * 1e3          # pJ/bit to mW at the lane's bit rate
    blocks = sum(figures[f"power_{block}_mw"] for block, _ in POWER_BLOCKS if block != "vtt")
    total_mw = figures["energy_with_spare_pj_per_bit"] * rate_mw
    for what, got, want in (("the VDD blocks' powers (the spare's power_spare_vdd_mw among them)", blocks,
                             figures["power_vdd_mw"]),
                            ("power_vdd_mw and power_vtt_mw", figures["power_vdd_mw"] + figures["power_vtt_mw"],
                             total_mw),
                            ("power_spare_vdd_mw and power_spare_vtt_mw",
                             figures["power_spare_vdd_mw"] + figures["power_spare_vtt_mw"], figures["power_spare_mw"])):
        if not abs(got - want) <= POWER_SUM_TOLERANCE * abs(want):
            raise IncompleteRun(f"the lane bench's log {log}: {what} add up to {got:.6g} mW, not {want:.6g} mW")
    vtt_without = figures["energy_pj_per_bit"] * rate_mw - (figures["power_vdd_mw"] - figures["power_spare_vdd_mw"])
    slack = figures["power_spare_vtt_mw"] + POWER_SUM_TOLERANCE * total_mw
    if not abs(vtt_without - figures["power_vtt_mw"]) <= slack:
        raise IncompleteRun(f"the lane bench's log {log}: energy_pj_per_bit {figures['energy_pj_per_bit']:.6g} pJ/bit "
                            f"leaves {vtt_without:.6g} mW for VTT without the spare, not within "
                            f"power_spare_vtt_mw {figures['power_spare_vtt_mw']:.6g} mW of power_vtt_mw "
                            f"{figures['power_vtt_mw']:.6g} mW")


def corner_short(corner):
    """tt, ss or ff: a corner's process, as the sheet's cells name the corners."""
    return ngspice.CORNERS[corner].process


def shown(value):
    """A figure as the sheet prints it: four significant digits, whole numbers from 10 000 up."""
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def across(values, unit="", scale=1.0):
    """'tt 1.01, ss 1.2, ff 0.9 unit' from {corner: value}, in the corners' order (each value times scale)."""
    text = ", ".join(f"{corner_short(c)} {shown(values[c] * scale)}" for c in CORNERS if c in values)
    return f"{text} {unit}".rstrip()


def of_log(logs, figure):
    """{corner: value} of one figure from {corner: {figure: value}}."""
    return {corner: figures[figure] for corner, figures in logs.items()}


def row_said(run, name):
    """'row NAME (LIMIT): tt 1.5, ss 2.5 unit, STATUS' for a locked row of either limits file."""
    for limits in (LANE_LIMITS, DRAWN_LIMITS):
        for row, _, bars, unit, _ in rows_of_limits(limits):
            if row == name:
                figures = across(run.values[name], unit) if run.values.get(name) else "no value"
                return f"row {name} ({bars} {unit}): {figures}, {run.status[name]}"
    raise KeyError(name)


def report_fields(report):
    """The report's own fields (its scalars: verdict, name, version, ...) and its count of checks."""
    fields = [f"{key} {value}" for key, value in report.items() if isinstance(value, (str, int, float))]
    if isinstance(report.get("checks"), list):
        fields.append(f"{len(report['checks'])} checks")
    return ", ".join(fields)


def verdict_line(report):
    """The verdict as the run's last line prints it: SIGNOFF PASS or SIGNOFF OPEN (check_run refuses the
    others)."""
    word = next(value for key, value in report.items() if key.lower() == "verdict")
    return "SIGNOFF " + word.strip().upper().removeprefix("SIGNOFF").strip()


def pending_entries(commit):
    """([(key, reason)], the words that say where the list was read): signoff/pending as committed at the
    run's `commit` (git show). IncompleteRun where it can't be read there (parse_pending on its lines)."""
    shown = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:signoff/pending"],
                           capture_output=True, text=True)
    if shown.returncode != 0:
        raise IncompleteRun(f"signoff/pending at the run's commit {commit}: {shown.stderr.strip() or 'git show failed'}")
    return parse_pending(shown.stdout), f"signoff/pending as committed at the run's commit {commit} (git show)"


def parse_pending(text):
    """[(key, reason)] of a pending list's text; IncompleteRun where a line has a key and no reason."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise IncompleteRun(f"the pending list, line {number}: {words[0]} has no reason")
        found.append((words[0], words[1].strip()))
    return found


def sheet_run_part(run, command):
    """The sheet's top: its generator and the two runs it was written from."""
    lines = [f"Written by `{command}` from the template docs/datasheet.template.md and the two whole sign-off "
             "runs below (LANE_RUN and DRAWN_RUN, each run's folder, which signoff writes as build/signoff/NAME "
             "of the clone that ran it); the same command writes the README's results tables from the same "
             "runs. Every figure here is taken from those runs' tables, command logs and reports, except the "
             "corners (the locked limits file's), the design's counts (codes of the trim and the DAC, the lane's "
             "preamps and DACs, its 16 Gb/s) and the device area of the spare's blocks, which celsi.area measures on "
             "the schematics as committed at the lane run's commit.", "",
             "| Run | Command | Verdict | report.json's fields | Commit |", "|---|---|---|---|---|"]
    for key, words, limits in (("lane", "the lane (signoff/celsi.toml), LANE_RUN", LANE_LIMITS),
                               ("drawn", "the drawn receiver front end (signoff/rx_fe.toml), DRAWN_RUN", DRAWN_LIMITS)):
        report = run.reports[key]
        lines.append(f"| {words} | `{RUN_COMMANDS[limits]}` | {verdict_line(report)} | {report_fields(report)} | "
                     f"{run.commits[key]} |")
    lines += ["", "Only SIGNOFF PASS is signed off; SIGNOFF OPEN says that all that failed is on the pending list "
              "(the last section)."]
    return "\n".join(lines)


def corners_part():
    lines = ["The corners (the locked limits file's); the sheet's cells name them by their process, tt, ss and ff:", "",
             "| Corner | Process | VDD (V) | Temperature (C) | Kit resistors and capacitors | VTT (V) |",
             "|---|---|---|---|---|---|"]
    for name, corner in ngspice.CORNERS.items():
        lines.append(f"| {name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.passives} | {corner.vtt:g} |")
    return "\n".join(lines)


def changes_part(run):
    """The specification's change list, each change with its reason and the run's figures of its effect."""
    blocks, lanes = run.blocks, run.lane
    swing = {c: (f["pad_high_v"] - f["pad_low_v"]) for c, f in blocks.items()}
    changes = (
        ("One 1.8 V supply for the blocks and the signalling", "removes the level converter and its delay",
         f"serialiser's last clock edge to the slicer decision, worst bit (lane, transistors): "
         f"{across(of_log(lanes, 'latency_ns'), 'ns')}; {row_said(run, 'latency')}"),
        ("A 300 ohm source (driver legs and res_high_po) into a 100 ohm termination to VTT",
         "gives about 450 mVpp at the pad from the 1.8 V driver",
         f"driver source impedance, pull-up {across(of_log(blocks, 'drv_source_up_ohm'), 'ohm')}, pull-down "
         f"{across(of_log(blocks, 'drv_source_down_ohm'), 'ohm')}; termination {across(of_log(blocks, 'term_ohm'), 'ohm')} "
         f"(blocks bench, DC load lines, transistors); settled swing at the receiver pad (pad_high_v less pad_low_v, "
         f"blocks bench's driver steps): {across(swing, 'mVpp', 1e3)}; eye height at the receiver pad, worst bit "
         f"(lane): {across(of_log(lanes, 'eye_height_mv'), 'mV')}; {row_said(run, 'eye_height')}"),
        ("Microbump pads, 120 fF of pad and ESD", "the dies meet through the interposer's microbumps, whose pad "
         "and ESD load the line at each end",
         f"pad capacitance (blocks bench, AC at 1 GHz, transistors): {across(of_log(blocks, 'pad_c_ff'), 'fF')}; "
         f"eye width at the receiver pad, worst bit (lane): {across(of_log(lanes, 'eye_width_ui'), 'UI')}; "
         f"{row_said(run, 'eye_width')}"),
        ("No DLL: the strobe crosses a replica of the data path (the final mux with a fixed 1010, the driver, "
         "the line and the receiver), and a 5-bit switched-load trim places it at mid-eye",
         "the strobe's delay is made of the same blocks as the data's, so the two move together over process, "
         "supply and temperature; the trim and the training take out what is left",
         f"{row_said(run, 'trim_range')}; {row_said(run, 'trim_step')}; {row_said(run, 'trim_monotonic')}; "
         f"the strobe path's delay from code 0 to 31 with its real loads (blocks bench): "
         f"{across(of_log(blocks, 'strobe_trim_range_ps'), 'ps')}; duty error, clk_o against clk_e, worst code: "
         f"{across(of_log(blocks, 'strobe_duty_error_ps'), 'ps')}; supply sensitivity of the strobe path: "
         f"{across(of_log(blocks, 'stb_supply_sens_ps_per_mv'), 'ps/mV')}; {row_said(run, 'sample_offset')}"),
    )
    lines = ["| Change | Why | What the run shows |", "|---|---|---|"]
    lines += [f"| {change} | {why} | {shown} |" for change, why, shown in changes]
    return "\n".join(lines)


def corner_table(heading, rows):
    """A table of figures at each corner: rows of (words, {corner: value}, scale), each value times scale."""
    lines = [f"| {heading} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines += [f"| {words} | " + " | ".join(shown(values[c] * scale) for c in CORNERS) + " |" for words, values, scale in rows]
    return "\n".join(lines)


def model_assumes(run):
    """The noise and jitter that the link model assumes at each corner (the blocks bench's figures)."""
    return (f"the preamp's input-referred noise {across(of_log(run.blocks, 'noise_in_rms_mv'), 'mV rms')} and the "
            f"sampling jitter {across(of_log(run.blocks, 'jitter_rms_ps'), 'ps rms')} (blocks bench, from its block runs)")


def latency_part(run):
    period = run.flow["word_clock_period_ns"]
    cycles = of_log(run.blocks, "word_latency_cycles")
    rows = (("serialiser's last clock edge (the ser_mux4 phase edge that launches a bit) to the 50% point of its "
             "slicer's rx_sr output, worst bit (lane, transistors; ns)", of_log(run.lane, "latency_ns"), 1.0),
            ("word to word, tx_data to rx_data, mission mode (logic on the model; 125 MHz cycles)", cycles, 1.0),
            (f"word to word in ns: cycles times the word clock's period that the flow constrains, {period:g} ns",
             cycles, period))
    return "\n".join([corner_table("Latency", rows), "",
                      f"The rows: {row_said(run, 'latency')}; {row_said(run, 'word_latency')}. The word latency is the "
                      "blocks bench's, from the logic trained on the model of that corner's block runs; a figure of the "
                      f"model, not of the transistor lane, on {model_assumes(run)}."])


def power_part(run):
    energy = of_log(run.lane, "energy_pj_per_bit")
    with_spare = of_log(run.lane, "energy_with_spare_pj_per_bit")
    rate = lane.LANE_BIT_RATE
    to_mw = 1e-12 * rate * 1e3                     # pJ/bit times the lane's bit rate, in mW
    tail = of_log(run.blocks, "pa_tail_a")
    tails = {c: PREAMPS * ngspice.CORNERS[c].vdd * tail[c] for c in CORNERS}
    least = {c: min(currents) for c, currents in run.dac_ua.items()}
    most = {c: max(currents) for c, currents in run.dac_ua.items()}
    dacs = {c: lane.BITS * ngspice.CORNERS[c].vdd * most[c] for c in CORNERS}
    rows = (("lane energy per data bit: VDD power plus VTT times the mean of its current's magnitude, of the eight "
             "data lanes and the whole strobe path, the spare's own blocks left out (its ammeters' currents taken "
             f"off), over {rate / 1e9:g} Gb/s (lane, transistors; pJ/bit)", energy, 1.0),
            ("the same with the spare's blocks counted, every block of the nine lanes and the strobe path, over the "
             f"same {rate / 1e9:g} Gb/s of the eight data bits (lane, transistors; pJ/bit)", with_spare, 1.0),
            (f"the lane's VDD and VTT power together, the spare's with the data lanes': that energy times "
             f"{rate / 1e9:g} Gb/s (mW)", with_spare, to_mw),
            (f"a preamp's tail current at its operating point (blocks bench, op of rx_fe with {BENCH_PREAMPS} tails on "
             "rx_bias, transistors; uA)", tail, 1e6),
            (f"the lane's {PREAMPS} preamps' tails from VDD (nine lanes and the strobe): {PREAMPS} times VDD times "
             "that current (mW)", tails, 1e3),
            (f"a Vref DAC's supply current from VDD, the least of its {dac.N_CODES} codes (blocks bench's DAC run, op "
             "of each code, loaded by rx_fe, transistors; uA)", least, 1.0),
            (f"the same, the largest of its {dac.N_CODES} codes (uA)", most, 1.0),
            (f"the {lane.BITS} data lanes' DACs from VDD at the largest: {lane.BITS} times VDD times that current "
             "(mW)", dacs, 1e-3))
    blocks = [(words, of_log(run.lane, f"power_{block}_mw"), 1.0) for block, words in POWER_BLOCKS]
    blocks.append(("VDD, the blocks' sum", of_log(run.lane, "power_vdd_mw"), 1.0))
    blocks.append(("VDD and VTT, the lane's whole power", with_spare, to_mw))
    shares = [(words, values, 1e-3 / rate * 1e12) for words, values, _ in blocks[:-1]]
    shares.append(("the lane's energy per data bit with the spare's blocks counted", with_spare, 1.0))
    shares.append(("the lane's energy per data bit, the spare's blocks left out (the energy row's)", energy, 1.0))
    return "\n".join([
        corner_table("Energy and power", rows), "",
        f"The rows: {row_said(run, 'energy')}; {row_said(run, 'energy_stretch')}. The energy row is judged at "
        "the typical corner; the lane's log prints the same figure at the other two corners, which no row judges. "
        "The energy with the spare counted is no row's; the spare's own power is in \"The spare's cost\".", "",
        "Power by block in the running lane (lane, transistors, rx_fe extracted, on the trained codes, PRBS7 on "
        "every lane beside its two neighbours, the spare's own PRBS7 on lane 8): the byte's blocks share one VDD "
        "and one VTT in the lane deck, and each kind of block takes its supply through a 0 V source of its own in "
        "its own branch (benches/lane.spice, section \"supplies\"); the lane checks that each supply's current is "
        "the sum of its ammeters' at every time point, and takes each block's mean power over the same window as "
        "the energy (one whole PRBS7 period after the settling time). The figures are the byte's: each kind of "
        "block of the eight data lanes together, the spare's (lane 8's) VDD blocks one figure of their own (its "
        "own ammeter from VDD; its termination's from VTT is among the ten terminations', and its power is in "
        "\"The spare's cost\"), and the strobe's blocks once. The bench "
        "sources (the neighbours, the clocks' and words' sources, the left-out lanes' loads in each of the lane's "
        "two parts) are not counted. VTT is one figure for the ten terminations, as the energy counts it (VTT "
        "spends what it sinks as what it sources: the magnitude is of the sum of the lines' currents, which is "
        "not the sum of their magnitudes).", "",
        corner_table("Power by block (mW)", blocks), "",
        corner_table("The same as energy per data bit: each power over the lane's "
                     f"{rate / 1e9:g} Gb/s (pJ/bit)", shares), "",
        f"The static figures above check two steady loads: the preamps' tails and the DACs, each at its operating "
        f"point in a block run, are part of the front ends', the strobe receiver's, the spare's and the DACs' power "
        f"in the lane (the blocks bench's op holds {BENCH_PREAMPS} tails on rx_bias, the lane {PREAMPS}: eight in "
        "the data lanes' front ends, one in the spare's, one in the strobe receiver's).", "",
        f"The logic: {shown(run.flow['logic_power_mw'])} mW, celsi16_logic (both bytes) in the flow's final power "
        f"report at its slow Liberty corner with OpenSTA's default activity, and "
        f"{shown(run.flow['logic_power_mission_mw'])} mW in mission mode (both bytes' training sequencers and PRBS "
        "checkers idle behind their clock gates, the rest at the default activity) (flow; not a simulation of the "
        "lane's traffic); it is not in the lane's energy."])


def spare_part(run):
    """The spare's cost: its figures and power in the lane run at each corner, the energy with it counted,
    and the device area of its blocks from their schematics (celsi.area) with rx_fe's drawn area."""
    rate = lane.LANE_BIT_RATE
    figures = [("bits compared on the spare with its own PRBS7 (lane, transistors)", of_log(run.lane, "spare_bits_checked"), 1.0),
               ("the spare's bit errors", of_log(run.lane, "spare_bit_errors"), 1.0),
               ("the spare's pad eye height (mV)", of_log(run.lane, "bit8_eye_height_mv"), 1.0),
               ("the spare's pad eye width (UI)", of_log(run.lane, "bit8_eye_width_ui"), 1.0),
               ("the spare's latency, serialiser's last clock edge to its slicer's rx_sr output (ns)",
                of_log(run.lane, "bit8_latency_ns"), 1.0)]
    power = [("the spare's blocks from VDD, all of them in one figure: ser8, sstl_drv with its near-end pad, "
              "vref_dac6, rx_fe with its far-end pad, des8 (mW)", of_log(run.lane, "power_spare_vdd_mw"), 1.0),
             ("the spare's rx_term, from VTT: VTT times the mean of its own current's magnitude (mW)",
              of_log(run.lane, "power_spare_vtt_mw"), 1.0)]
    power.append(("the spare's power, VDD and VTT (mW)", of_log(run.lane, "power_spare_mw"), 1.0))
    whole = {c: run.lane[c]["energy_with_spare_pj_per_bit"] * 1e-12 * rate * 1e3 for c in CORNERS}
    power.append(("the same as a share of the lane's whole power, VDD and VTT (%)",
                  {c: run.lane[c]["power_spare_mw"] / whole[c] for c in CORNERS}, 100.0))
    power.append((f"the same over the lane's {rate / 1e9:g} Gb/s (pJ/bit)", of_log(run.lane, "power_spare_mw"),
                   1e-3 / rate * 1e12))
    energy = [("energy per data bit, the spare's blocks left out (pJ/bit; the energy row's)",
               of_log(run.lane, "energy_pj_per_bit"), 1.0),
              ("energy per data bit with the spare's blocks counted (pJ/bit)",
               of_log(run.lane, "energy_with_spare_pj_per_bit"), 1.0),
              ("the difference: the spare's cost per data bit (pJ/bit)",
               {c: run.lane[c]["energy_with_spare_pj_per_bit"] - run.lane[c]["energy_pj_per_bit"] for c in CORNERS}, 1.0)]
    commit = run.commits["lane"]
    drawn = run.reports["drawn"]["figures"][f"{DRAWN_BLOCK}.area_um2"]
    lines = ["| Block of the spare lane | In a lane | Device area each (um2) | In the lane (um2) | Of |",
             "|---|---|---|---|---|"]
    total = 0.0
    for block, count, words in AREA_BLOCKS:
        each = run.areas[block].total
        total += count * each
        lines.append(f"| {words} | {count} | {shown(each)} | {shown(count * each)} | the schematic's devices |")
    total += drawn
    lines.append(f"| {DRAWN_BLOCK} | 1 | {shown(drawn)} | {shown(drawn)} | the drawn cell (signoff's lvs figure of "
                 "the drawn run) |")
    lines.append(f"| the spare lane's blocks | | | {shown(total)} | device area of the schematics and rx_fe's drawn "
                 "cell, no wiring between them |")
    lines.append(f"| CELSI16's two spare lanes | | | {shown(2 * total)} | the same, twice |")
    kinds = "; ".join(f"{block}: MOSFET {shown(run.areas[block].mos)}, resistor {shown(run.areas[block].res)}, MIM "
                      f"{shown(run.areas[block].cap)}, diode {shown(run.areas[block].diode)} um2, "
                      f"{run.areas[block].devices} devices"
                      for block, _, _ in AREA_BLOCKS)
    return "\n".join([
        "Each byte's spare, lane 8, is a lane of the same cells as a data lane's: tx_bit (ser8, sstl_drv, a "
        "microbump), the channel line, rx_bit (a microbump, rx_term, vref_dac6, rx_fe, des8). Where no lane is "
        "mapped out the spare is the unused lane, and the unused lane carries generator 8's PRBS7 in every "
        "mode, mission mode too: its power in mission mode is its power with PRBS7 traffic, which the lane run "
        "measures (its own PRBS7 on lane 8 beside its neighbours). Where a lane is mapped out, the spare carries "
        "that lane's data bit and the lane mapped out the PRBS7.", "",
        f"The spare in the lane run (`{RUN_COMMANDS[LANE_LIMITS]}`, bench lane, transistors, rx_fe extracted; "
        f"{row_said(run, 'prbs_spare')}):", "",
        corner_table("The spare, lane 8", figures), "",
        "Its power is two figures, one from VDD and one from VTT, each from an ammeter of its own (benches/lane.spice, "
        "section \"data bit 8\": Vispare from VDD into all the spare's VDD blocks, Vittspare from VTT into its "
        "termination), beside the data lanes' ammeters: its blocks are not split, and the spare's power by kind of "
        "block is not measured (two ammeters for the spare keep the lane deck's DC operating point, "
        "docs/failures/lane-spare-ammeters-dc-op.md). The shared blocks' "
        "part of the spare (clk_buf driving its two slicers and its des8's clock inputs, rx_bias's tail for its "
        "preamp, des_div's word clock to its des8) is in those blocks' power (\"Power and energy\"), not here:", "",
        corner_table("The spare's power", power), "",
        corner_table("The spare's cost in energy", energy), "",
        "The device area of the spare's blocks: the sum over each block's devices of the kit device's drawn area "
        "(MOSFETs W x L x m, W being the kit's total width of the nf fingers, each W / nf wide; resistors and MIM "
        "capacitors W x L x m; diodes their junction area x m), its subcircuits expanded with their multipliers, "
        f"from the schematics as committed at the lane run's commit {commit} (`python3 -m celsi.area BLOCK "
        f"--commit {commit}`, celsi/area.py). It is the device area of the schematic, no wiring, spacing, wells, "
        "taps, guard rings or contacts: a lower bound of a layout's area, not a layout's area. rx_fe, drawn, gives "
        f"its drawn cell's area (the drawn run's, DRAWN_RUN); its schematic's device area is "
        f"{shown(run.areas[DRAWN_BLOCK].total)} um2 by the same measurement.", "",
        "\n".join(lines), "",
        f"By kind (um2): {kinds}. The spare's share of the logic (the ninth PRBS7 generator and checker, the "
        "steering, the repair's registers and decision) is in celsi16_logic's area (\"The logic's area and "
        "timing\"), which the flow gives whole."])


def run_on(run, name, about):
    """What a row was run on: the netlist column of its values ("no netlist named" where a value's is
    empty, as a command bench without cells may leave it) and the source its about names; "not run" for a
    row that the run did not measure (read_sheet_run lets only a pending one through)."""
    if not run.entries.get(name):
        return "not run: its part is not built (Pending)"
    netlists = sorted({entry["netlist"].strip() or "no netlist named" for lines in run.entries.get(name, {}).values()
                       for entry in lines})
    source = re.search(r"\(([^()]*)\)\s*$", about)
    return "; ".join([", ".join(netlists)] + ([source.group(1)] if source else []))


def samples_of(run, row):
    """A row's samples: the transistor lane's bits, the mismatch samples, the logic bench's cases, the
    codes of a trim or DAC row, else the values of the run at each corner."""
    name, bench = row["name"], row["figure"].split(".")[0]
    counts = {corner: len(lines) for corner, lines in run.entries.get(name, {}).items()}
    if not counts:
        return "none"
    values = "values " + ", ".join(f"{corner_short(c)} {counts[c]}" for c in CORNERS if c in counts)
    if row["figure"].startswith("lane.spare_"):
        return "; ".join(f"{corner_short(c)} {run.lane[c]['spare_bits_checked']:.0f} bits compared on the spare, "
                         "lane 8" for c in CORNERS if c in counts)
    if bench == "lane":
        return "; ".join(f"{corner_short(c)} {run.lane[c]['bits_checked']:.0f} bits compared of "
                         f"{run.lane[c]['bits_simulated']:.0f} simulated" for c in CORNERS if c in counts)
    if "samples" in row:
        return f"{row['samples']} mismatch samples (the locked row's), {values}"
    if row["figure"] in REPAIR_FIGURES:
        return (f"{run.logic['repair_cases']:.0f} repair cases of the logic bench (the 16-bit lane's), "
                f"{run.logic['repair_runs']:.0f} runs")
    if bench == "logic":
        return f"{run.logic['cases']:.0f} cases of the logic bench"
    if bench == "trim":
        return f"{trim.CODES} codes, {values}"
    if row["figure"].startswith("blocks.vref_"):
        return f"{dac.N_CODES} codes, {values}"
    return values


def rows_part(run):
    parts = []
    for folder, limits, key in ((run.folder, LANE_LIMITS, "lane"), (run.drawn, DRAWN_LIMITS, "drawn")):
        rows = {row["name"]: row for row in locked_rows(limits) + own_rows(limits)}
        extra = (("Run on", "Samples"), lambda name: (run_on(run, name, rows[name].get("about", "")),
                                                      samples_of(run, rows[name])))
        parts.append(f"From the run of `{RUN_COMMANDS[limits]}` at commit {run.commits[key]} (signoff/{limits}):\n\n"
                     + table(folder, limits, benches=(), extra=extra))
    parts.append(drawn_cell_table(run.drawn, run.reports["drawn"]))
    parts.append(f"The rows of the model (logic on the model, model and transistors) are on {model_assumes(run)}; "
                 "the transistor lane's figures are of the bits it simulated, a count too short to show a low error "
                 "rate (ngspice's devices are silent in a transient).")
    return "\n\n".join(parts)


def flow_part(run):
    log = run.logs["flow"].relative_to(run.folder).as_posix()
    lines = [f"The flow bench's log `{log}` of the lane's run (the logic's top, celsi16_logic, both bytes, through "
             "the kit's stock OpenROAD flow, one run; the flow sets its own slow and fast Liberty corners):", "",
             "| The logic in the flow | figure |", "|---|---|"]
    lines += [f"| {words} | {shown(run.flow[figure])} |" for figure, words in FLOW_FIGURES]
    lines += [f"| the flow's time: its steps' elapsed times, as each step's log states them, added up (minutes) "
              f"| {run.flow_min:.1f} |"]
    lines += ["", "The rows: " + "; ".join(row_said(run, row["name"]) for row in locked_rows(LANE_LIMITS)
                                            if row["figure"].startswith("flow.")) + "."]
    lines += ["", "The logic's cells and flip-flops in its own quick synthesis (`make synth`: yosys flattened, "
              "abc on the typical Liberty, OpenSTA at the slow corner with ideal clocks), module by module, are in "
              "docs/logic.md, \"Size and timing\", of the same commit; the flow's own count is its cell instances "
              "above (its tap cells, the repair's buffers and the antenna diodes among them)."]
    return "\n".join(lines)


def pending_part(run):
    found, where = pending_entries(run.commits["lane"])
    lines = [f"From {where}.", ""]
    if not found:
        return "\n".join(lines + ["Nothing is pending."])
    lines += ["| Pending | Reason |", "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in found]
    return "\n".join(lines)


def sheet(folder, drawn, command, template=TEMPLATE):
    """The datasheet's text: the template with each {{name}} filled from the two whole runs
    (read_sheet_run); IncompleteRun where a run is short of whole, the template names a part that does
    not exist or lacks one, or the text would hold a machine path."""
    run = read_sheet_run(folder, drawn)
    parts = {"run": lambda: sheet_run_part(run, command), "corners": corners_part, "changes": lambda: changes_part(run),
             "latency": lambda: latency_part(run), "power": lambda: power_part(run), "rows": lambda: rows_part(run),
             "flow": lambda: flow_part(run), "pending": lambda: pending_part(run), "spare": lambda: spare_part(run)}
    text = _text(Path(template), "the datasheet's template")
    if text.startswith("<!--"):                      # the template's own note, not the sheet's
        text = text.split("-->", 1)[1].lstrip("\n")
    named = PLACEHOLDER.findall(text)
    unknown, absent = sorted(set(named) - set(parts)), sorted(set(parts) - set(named))
    if unknown or absent:
        raise IncompleteRun(f"the datasheet's template {template}: " + "; ".join(
            ([f"no part {', '.join(unknown)}"] if unknown else []) + ([f"lacks {', '.join(absent)}"] if absent else [])))
    filled = {name: make() for name, make in parts.items()}
    note = (f"<!-- written by {command} from {Path(template).name}; rerun it to change this file, which is "
            "never edited by hand -->\n")
    return no_machine_path(note + PLACEHOLDER.sub(lambda match: filled[match.group(1)], text), "the datasheet")


def main(argv=None):
    parser = ngspice.CommandParser(prog="python3 -m celsi.datasheet", description=__doc__.strip().split("\n")[0],
                                   epilog="Only a whole sign-off run is written: its report.json with a whole "
                                          "run's verdict that is not a failure (SIGNOFF PASS or SIGNOFF OPEN), "
                                          "spec/values.csv and spec/table.md with every locked row, "
                                          "and the lane's and the blocks bench's command logs at every corner "
                                          "(with --sheet, more: see the module's docstring). Anything less is "
                                          "refused in one line, and every file is left as it was.")
    parser.add_argument("folder", nargs="?", default="build/signoff/celsi",
                        help="a whole signoff run's folder (build/signoff/celsi)")
    parser.add_argument("readme", nargs="?", default=str(ROOT / "README.md"), help="the README to rewrite")
    parser.add_argument("--drawn", default=None,
                        help="also the drawn front end's whole run (build/signoff/rx_fe), into its own markers")
    parser.add_argument("--sheet", default=None,
                        help="also write the datasheet (docs/datasheet.md) from the same run and the drawn run "
                             "(needs --drawn), from docs/datasheet.template.md")
    args = parser.parse_args(argv)
    folder, readme = Path(args.folder), Path(args.readme)
    # the command as the sheet gives it: the runs by the names that its table of runs gives them, the README
    # and the sheet by their paths in the project
    command = " ".join(["python3 -m celsi.datasheet", "LANE_RUN", project_path(readme)]
                       + (["--drawn", "DRAWN_RUN"] if args.drawn else [])
                       + (["--sheet", project_path(args.sheet)] if args.sheet else []))
    scratches = []
    try:
        if not readme.is_file():
            raise IncompleteRun(f"{readme}: no such file")
        if args.sheet and not args.drawn:
            raise IncompleteRun("--sheet needs --drawn: the datasheet gives the drawn front end's rows too")
        text = readme.read_text()
        rewritten(text, readme, "", "")                    # the markers, before the run is read
        if args.drawn:
            rewritten(text, readme, "", "", DRAWN_BEGIN, DRAWN_END)
        report = check_run(folder)
        new = rewritten(text, readme, run_label(folder), table(folder, verdict=verdict_line(report)))
        if args.drawn:
            report = check_run(args.drawn, DRAWN_LIMITS, benches=())
            new = rewritten(new, readme, run_label(args.drawn, DRAWN_LIMITS), drawn_table(args.drawn, report),
                            DRAWN_BEGIN, DRAWN_END)
        # the README's parts that this command writes hold no machine path (the rest is the README's own)
        for begin, end in ((BEGIN, END),) + (((DRAWN_BEGIN, DRAWN_END),) if args.drawn else ()):
            no_machine_path(new.split(begin, 1)[1].split(end, 1)[0], f"{readme}'s part {begin}")
        written = [(readme, new)]
        if args.sheet:
            written.append((Path(args.sheet), sheet(folder, args.drawn, command)))
        # every file is made in full beside its place before any is replaced
        for path, content in written:
            scratch = path.with_name(f".{path.name}.datasheet")
            scratches.append(scratch)
            scratch.write_text(content)
        for (path, _), scratch in zip(written, scratches):
            os.replace(scratch, path)
    except (IncompleteRun, ValueError, KeyError, OSError) as error:
        for scratch in scratches:
            scratch.unlink(missing_ok=True)
        return ngspice.refuse("datasheet", error)
    print(f"datasheet: wrote the results of {folder} into {readme}" + (f" and {args.sheet}" if args.sheet else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
