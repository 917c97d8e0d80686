"""The logic's quick synthesis: celsi16_logic (rtl/*.sv as it stands) through yosys and OpenSTA, no flow.

    python3 -m celsi.synth [--out DIR]    runs it in DIR (default build/synth; a folder under build/),
                                          then reads and prints its figures (make synth)
    python3 -m celsi.synth --read DIR     reads a run already made in DIR
    --top celsi_logic                     the same of one byte alone: the byte logic with its spare,
                                          celsi_logic at BITS = 9 (read_slang's -G BITS=9, as the flow sets
                                          it: PARAMS), with flow/celsi_logic.sdc, in place of the top
                                          celsi16_logic (the two bytes of nine lanes, flow/celsi16_logic.sdc)

The run, in DIR: yosys twice side by side (flow/quick_synth.tcl: read_slang -D SYNTHESIS --keep-hierarchy
with the top's parameters as -G NAME=VALUE, the kit's typical Liberty sky130_fd_sc_hd__tt_025C_1v80.lib
read with read_liberty -lib for the clock gate's cell; synth, the platform's latch map, dfflibmap, abc
with the flow's abc_speed.script at -D the word clock's period (clk125's -period in the top's SDC, in ps),
the platform's dont-use cells excluded; once with synth -flatten in flat/, once with the hierarchy kept
in hier/), then OpenSTA (flow/quick_sta.tcl) on the flattened netlist at ss_100C_1v60 with the top's SDC,
ideal clocks, no wires, recovery and removal not checked. This is a size and depth check of the mapped logic, not the stock flow's result: no
placement, clock tree, buffering or repair (make flow gives those).

The figures, each from a file that the run wrote:
    cells, area_um2          the flattened mapped design's cells and their area on the typical Liberty
                             (flat/mapped.json, yosys's stat -json -liberty)
    flip_flops, latch_cells, clock_gates
                             its cells of each sequential kind, by the Liberty's own groups: a cell with an
                             ff group, a latch group, or a clock_gating_integrated_cell (the Liberty's other
                             cells are combinational); every sequential cell falls in one of the three
    setup_slack_ns, hold_slack_ns
                             OpenSTA's worst slack of each check (sta.log, 'quick_sta setup|hold SLACK'),
                             beside each path group's worst endpoint (report_checks -format end)
    logic_loops              the logic loops that yosys's check passes report (flat/yosys.log), counted in
                             the pass that reports the most (synth checks before the flattening, after it and
                             at its end, each pass each loop it sees once), with their modules and source
                             lines. read_slang makes a variable of an always_comb that some path leaves
                             unassigned (a latch elsewhere) into such a loop: an unintended latch shows here
    latch_warnings           yosys's and read_slang's warnings that name a latch (flat/yosys.log)
    inferred_latches         latch cells after synth, before any mapping (flat/generic.json: $dlatch,
                             $adlatch, $dlatchsr, $sr and their fine-grained $_DLATCH*_, $_SR_*_)
    check_problems           the problems of yosys's check -mapped on the mapped design (flat/check.txt):
                             unmapped cells, undriven or multiply driven nets; it sees no loop through
                             the kit's cells (read_liberty -lib gives them no arcs), which logic_loops counts
and the same cells and sequential kinds module by module from the hierarchy kept (hier/mapped.json: each
module's own cells, the copies of a module added up by how often the hierarchy instantiates it; both bytes'
copies of a module together). Both passes must have the top that was asked for (the flattened design its
one module, the hierarchy its root).
A file that is missing or is not UTF-8 text, a report that can't be read, or a figure that is absent or
not finite is a SynthError: one line on stderr and exit 1, nothing printed as a zero in its place. The
figures printed, the exit status is 1 where yosys found a logic loop or check -mapped a problem, else 0.
A bad command line is refused in one line (exit 2).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from celsi import ngspice

ROOT = Path(__file__).resolve().parents[1]
# the tops that the quick synthesis takes, each with its SDC; the first is make synth's
TOPS = {"celsi16_logic": ROOT / "flow" / "celsi16_logic.sdc", "celsi_logic": ROOT / "flow" / "celsi_logic.sdc"}
TOP = "celsi16_logic"
SDC = TOPS[TOP]
# each top's parameters, as the flow sets them (flow/config.mk's VERILOG_TOP_PARAMS): the byte with its spare
PARAMS = {"celsi16_logic": {}, "celsi_logic": {"BITS": 9}}
WORD_CLOCK = "clk125"
MAP_CORNER, STA_CORNER = "tt_025C_1v80", "ss_100C_1v60"
PASSES = ("flat", "hier")
ORDER = ("cells", "flip_flops", "latch_cells", "clock_gates", "area_um2", "setup_slack_ns", "hold_slack_ns",
         "logic_loops", "latch_warnings", "inferred_latches", "check_problems")
KINDS = ("flip_flops", "latch_cells", "clock_gates")
# the platform's variables that the synthesis takes from $FLOW_HOME/platforms/sky130hd/config.mk
PLATFORM_VARS = ("DONT_USE_CELLS", "LATCH_MAP_FILE", "ABC_DRIVER_CELL", "ABC_LOAD_IN_FF", "TIEHI_CELL_AND_PORT",
                 "TIELO_CELL_AND_PORT")


class SynthError(RuntimeError):
    """The run failed, or a report of it is missing or can't be read."""


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise SynthError(f"{path}: can't be read ({err.strerror})") from None
    except UnicodeDecodeError as err:
        raise SynthError(f"{path}: not UTF-8 text (byte {err.start})") from None


def _json(path):
    try:
        return json.loads(_text(path))
    except json.JSONDecodeError as err:
        raise SynthError(f"{path}: not JSON ({err.msg}, line {err.lineno})") from None


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SynthError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SynthError(f"{what}: {text!r} is not finite")
    return value


# ---- the Liberty's sequential cells -------------------------------------------------------------

LIB_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
LIB_KIND = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(|^\s*(clock_gating_integrated_cell)\s*:")
KIND_OF_GROUP = {"ff": "flip_flops", "ff_bank": "flip_flops", "latch": "latch_cells", "latch_bank": "latch_cells",
                 "clock_gating_integrated_cell": "clock_gates"}


def liberty_cells(text, where="Liberty"):
    """{cell: kind} of a Liberty's cells: 'flip_flops' (an ff group), 'latch_cells' (a latch group),
    'clock_gates' (clock_gating_integrated_cell, which takes precedence over the latch inside it) or
    None (combinational). SynthError where the text holds no cell."""
    cells, cell = {}, None
    for line in text.splitlines():
        match = LIB_CELL.match(line)
        if match:
            cell = match.group(1)
            cells[cell] = None
            continue
        match = LIB_KIND.match(line)
        if match and cell is not None:
            kind = KIND_OF_GROUP[match.group(1) or match.group(2)]
            if cells[cell] != "clock_gates":
                cells[cell] = kind
    if not cells:
        raise SynthError(f"{where}: no cell group")
    return cells


# ---- yosys's stat -json -----------------------------------------------------------------------------

def stat_modules(doc, where="stat"):
    """{module: {cell type: count}} of yosys's stat -json, each module's own cells (its submodules'
    instances left out), with {module: {submodule: instances}} beside it. SynthError where the document
    is not stat's, or where a module's counts do not add up to its num_cells."""
    modules = doc.get("modules") if isinstance(doc, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise SynthError(f"{where}: no modules")
    names = {name.lstrip("\\") for name in modules}
    cells, subs = {}, {}
    for raw, entry in modules.items():
        name = raw.lstrip("\\")
        by_type = entry.get("num_cells_by_type") if isinstance(entry, dict) else None
        total = entry.get("num_cells") if isinstance(entry, dict) else None
        if not isinstance(by_type, dict) or not isinstance(total, int) or isinstance(total, bool):
            raise SynthError(f"{where}: module {name} has no num_cells and num_cells_by_type")
        own, inst = {}, {}
        for kind, count in by_type.items():
            if not isinstance(count, int) or isinstance(count, bool) or count < 0:
                raise SynthError(f"{where}: module {name}: {kind} count {count!r} is not a whole number")
            (inst if kind.lstrip("\\") in names else own)[kind.lstrip("\\")] = count
        if sum(own.values()) != total:
            raise SynthError(f"{where}: module {name}: its cells by type add up to {sum(own.values())}, "
                             f"not its num_cells {total}")
        cells[name], subs[name] = own, inst
    return cells, subs


def copies(subs, top=TOP, where="stat"):
    """{module: how many times the hierarchy under top holds it} (top: 1). SynthError where top is
    not a module or the hierarchy has a cycle."""
    if top not in subs:
        raise SynthError(f"{where}: no module {top}")
    count, order, state = {}, [], {}

    def visit(name):                      # depth-first, parents after their children
        if state.get(name) == 1:
            raise SynthError(f"{where}: module {name} instantiates itself")
        if state.get(name) == 2:
            return
        state[name] = 1
        for sub in subs[name]:
            visit(sub)
        state[name] = 2
        order.append(name)

    visit(top)
    count[top] = 1
    for name in reversed(order):          # parents first
        for sub, n in subs[name].items():
            count[sub] = count.get(sub, 0) + count[name] * n
    return count


def base_name(module):
    """A module's name in the source: yosys-slang names each copy MODULE$PATH (train_unit$celsi_logic.u_train...)."""
    return module.split("$", 1)[0]


def kind_counts(by_type, lib, where="stat"):
    """{cells, flip_flops, latch_cells, clock_gates} of one module's cells by type, each type a cell of
    the Liberty lib ({cell: kind}); SynthError at a type that is not (an unmapped cell)."""
    counts = {"cells": 0, **{kind: 0 for kind in KINDS}}
    for cell, n in by_type.items():
        if cell not in lib:
            raise SynthError(f"{where}: cell type {cell} is not a cell of the Liberty")
        counts["cells"] += n
        if lib[cell]:
            counts[lib[cell]] += n
    return counts


def design_figures(doc, lib, where="flat/mapped.json", top=TOP):
    """{cells, flip_flops, latch_cells, clock_gates, area_um2} of the flattened mapped design (one module, top)."""
    cells, subs = stat_modules(doc, where)
    if list(cells) != [top]:
        raise SynthError(f"{where}: modules {', '.join(cells)}, not {top} alone (not flattened, or another top)")
    figures = kind_counts(cells[top], lib, where)
    area = [entry.get("area") for name, entry in doc["modules"].items() if name.lstrip("\\") == top][0]
    figures["area_um2"] = _number(area, f"{where}: area")
    return figures


def module_figures(doc, lib, where="hier/mapped.json", top=TOP):
    """{source module: {copies, cells, flip_flops, latch_cells, clock_gates}} of the hierarchy kept: each
    module's own cells (not its submodules'), its copies added up by how often the hierarchy holds them;
    the top first, then by name."""
    cells, subs = stat_modules(doc, where)
    count = copies(subs, top, where)
    found = {}
    for name in sorted(count, key=lambda n: (n != top, base_name(n))):
        own = kind_counts(cells[name], lib, where)
        entry = found.setdefault(base_name(name), {"copies": 0, "cells": 0, **{kind: 0 for kind in KINDS}})
        entry["copies"] += count[name]
        for key, value in own.items():
            entry[key] += count[name] * value
    return found


LATCH_TYPE = re.compile(r"^\$(dlatch|adlatch|dlatchsr|sr|_DLATCH_\w*|_DLATCHSR_\w*|_SR_\w*)$")


def inferred_latches(doc, where="flat/generic.json"):
    """Latch cells of the generic netlist after synth, before any mapping (the design's every module)."""
    cells, _ = stat_modules(doc, where)
    return sum(n for own in cells.values() for cell, n in own.items() if LATCH_TYPE.match(cell))


# ---- yosys's log and check ------------------------------------------------------------------------

LOOP = re.compile(r"^Warning: found logic loop in module (\S+?):?$")
SOURCE = re.compile(r"^\s+cell \S+ \(\S+\) source: ([^|:\s]+):(\d+)")
WARNING = re.compile(r"^(Warning: |\S+:\d+:\d+: warning: )(.*)$")
CHECK_PASS = re.compile(r"^(\d+(?:\.\d+)*)\. Executing CHECK pass")
OUTSIDE = "outside a check pass"


def log_warnings(text):
    """The logic loops and latch warnings of a yosys log:
        'passes'          {check pass: loops it reported}, for each CHECK pass in the log's order (synth runs
                          three: before the flattening, after it, at its end), and OUTSIDE where a loop
                          warning stands elsewhere
        'loops'           {source module: [its loops in the pass that reported the most, the sorted
                          'file:line' of the cells listed under its loop warnings in any pass]}, for the
                          modules of that pass
        'logic_loops'     the loops of the pass that reported the most (each pass reports each loop that it
                          sees once; the first of the most where passes tie), 0 where none did
        'latch_warnings'  the warnings of yosys ('Warning: ...') or read_slang ('file:line:col: warning: ...')
                          that name a latch
    A warning 'found logic loop in module M:' is followed by its cells, each '    cell NAME (TYPE) source: ...'."""
    passes, sources, latch = {}, {}, 0
    here, module = None, None
    for line in text.splitlines():
        match = CHECK_PASS.match(line)
        if match:
            here, module = match.group(1), None
            passes.setdefault(here, {})
            continue
        if re.match(r"^\d+(?:\.\d+)*\. Executing ", line):
            here, module = None, None
            continue
        match = LOOP.match(line)
        if match:
            module = base_name(match.group(1))
            counts = passes.setdefault(here or OUTSIDE, {})
            counts[module] = counts.get(module, 0) + 1
            sources.setdefault(module, set())
            continue
        match = SOURCE.match(line)
        if match and module is not None:
            sources[module].add(f"{Path(match.group(1)).name}:{match.group(2)}")
            continue
        if not line.startswith(" "):
            module = None
        match = WARNING.match(line)
        if match and "latch" in match.group(2).lower():
            latch += 1
    totals = {name: sum(counts.values()) for name, counts in passes.items()}
    worst = max(totals, key=lambda name: totals[name]) if totals else None
    most = passes[worst] if worst is not None else {}
    return {"passes": totals, "logic_loops": sum(most.values()),
            "loops": {name: [count, sorted(sources[name], key=_source_key)] for name, count in most.items()},
            "latch_warnings": latch}


def _source_key(source):
    name, line = source.rsplit(":", 1)
    return name, int(line)


def yosys_log(text, where="yosys.log"):
    """log_warnings of a whole yosys log: SynthError where the log does not end as a finished run does
    ('End of script.')."""
    if not re.search(r"^End of script\.", text, re.M):
        raise SynthError(f"{where}: no 'End of script.' (yosys did not finish)")
    return log_warnings(text)


CHECK = re.compile(r"^Found and reported (\d+) problems\.$", re.M)


def check_problems(text, where="check.txt"):
    """The count of yosys's check: its one line 'Found and reported N problems.'."""
    found = CHECK.findall(text)
    if len(found) != 1:
        raise SynthError(f"{where}: {len(found)} lines 'Found and reported N problems.', one expected")
    return int(found[0])


# ---- OpenSTA -------------------------------------------------------------------------------------

STA_LINE = re.compile(r"^quick_sta (setup|hold) (\S+)$")
STA_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*?)\s*$")
STA_END = re.compile(r"^(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
NO_PATH = 1e6        # ns: OpenSTA's worst slack where no path is timed is +-1e30
ROUNDING = 0.006     # ns: report_checks's slack has two decimals


def sta_figures(text, where="sta.log"):
    """({setup_slack_ns, hold_slack_ns}, {(check, group): (endpoint, slack)}) of flow/quick_sta.tcl's output.

    Each 'quick_sta setup|hold SLACK' line once; each path group's worst endpoint as report_checks -format
    end gives it, the first row after its heading. The worst slack must be the least of its groups'
    (within their two decimals): a report cut short or of another run is refused."""
    found, groups, group = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        match = STA_LINE.match(line)
        if match:
            check = match.group(1)
            if check in found:
                raise SynthError(f"{where} line {number}: {check} slack given twice")
            value = _number(match.group(2), f"{where} line {number}")
            if abs(value) > NO_PATH:
                raise SynthError(f"{where} line {number}: {check} slack {value:g}: no path timed")
            found[check] = value
            continue
        match = STA_GROUP.match(line)
        if match:
            group = ("setup" if match.group(1).startswith("max") else "hold", match.group(2))
            continue
        match = STA_END.match(line)
        if match and group is not None:
            if group in groups:
                raise SynthError(f"{where} line {number}: group {group[1]} ({group[0]}) has two worst endpoints")
            groups[group] = (match.group(1), _number(match.group(5), f"{where} line {number}"))
            group = None
    figures = {}
    for check in ("setup", "hold"):
        if check not in found:
            raise SynthError(f"{where}: no line 'quick_sta {check} SLACK'")
        worst = [slack for (side, _), (_, slack) in groups.items() if side == check]
        if not worst:
            raise SynthError(f"{where}: no path group's worst {check} endpoint")
        if abs(min(worst) - found[check]) > ROUNDING:
            raise SynthError(f"{where}: worst {check} slack {found[check]:g} ns is not its groups' least, "
                             f"{min(worst):g} ns")
        figures[f"{check}_slack_ns"] = found[check]
    return figures, groups


# ---- a run's folder --------------------------------------------------------------------------------

def read(folder, liberty, top=TOP):
    """Every figure of a run of top in folder: (figures in ORDER, modules (module_figures), warnings
    (log_warnings of the flattened pass), groups (sta_figures)); liberty is the path of the Liberty that abc
    mapped on, whose groups tell the sequential cells."""
    folder = Path(folder)
    lib = liberty_cells(_text(liberty), str(liberty))
    figures = design_figures(_json(folder / "flat" / "mapped.json"), lib, str(folder / "flat" / "mapped.json"), top)
    sta, groups = sta_figures(_text(folder / "sta.log"), str(folder / "sta.log"))
    figures.update(sta)
    warnings = yosys_log(_text(folder / "flat" / "yosys.log"), str(folder / "flat" / "yosys.log"))
    figures["logic_loops"] = warnings["logic_loops"]
    figures["latch_warnings"] = warnings["latch_warnings"]
    figures["inferred_latches"] = inferred_latches(_json(folder / "flat" / "generic.json"),
                                                   str(folder / "flat" / "generic.json"))
    figures["check_problems"] = check_problems(_text(folder / "flat" / "check.txt"), str(folder / "flat" / "check.txt"))
    modules = module_figures(_json(folder / "hier" / "mapped.json"), lib, str(folder / "hier" / "mapped.json"), top)
    return {name: figures[name] for name in ORDER}, modules, warnings, groups


def report(figures, modules, warnings, groups):
    """The printed lines of a run's figures."""
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in figures.items()]
    for (check, group), (endpoint, slack) in sorted(groups.items()):
        lines.append(f"  worst {check} of group {group}: {slack:.2f} ns at {endpoint}")
    if warnings["passes"]:
        lines.append("  logic loops by check pass of yosys: " +
                     ", ".join(f"{name} {count}" for name, count in warnings["passes"].items()))
    for module, (count, sources) in sorted(warnings["loops"].items()):
        shown = ", ".join(sources[:8]) + (f", ... ({len(sources)} lines)" if len(sources) > 8 else "")
        lines.append(f"  logic loops in {module}: {count} (its cells at {shown or 'no source line'})")
    lines.append("by module (the hierarchy kept; each module's own cells, its copies added up):")
    header = ("module", "copies", "cells", "flip_flops", "latch_cells", "clock_gates")
    rows = [(name, *(str(entry[key]) for key in header[1:])) for name, entry in modules.items()]
    totals = {key: sum(entry[key] for entry in modules.values()) for key in header[2:]}
    rows.append(("(all modules)", "", *(str(totals[key]) for key in header[2:])))
    widths = [max(len(row[i]) for row in [header, *rows]) for i in range(len(header))]
    for row in [header, *rows]:
        lines.append("  " + "  ".join(cell.ljust(widths[0]) if i == 0 else cell.rjust(widths[i])
                                      for i, cell in enumerate(row)))
    return lines


# ---- the run --------------------------------------------------------------------------------------

def _env(name):
    value = os.environ.get(name, "")
    if not value:
        raise SynthError(f"{name} is not set")
    return value


def word_clock_ps(text, where=str(SDC)):
    """abc's -D: the word clock's -period in an SDC (create_clock -name clk125 -period NS), in ps."""
    periods = re.findall(rf"^\s*create_clock\s+-name\s+{WORD_CLOCK}\s+-period\s+(\S+)", text, re.M)
    if len(periods) != 1:
        raise SynthError(f"{where}: {len(periods)} lines create_clock -name {WORD_CLOCK} -period, one expected")
    return round(1000 * _number(periods[0], f"{where}: {WORD_CLOCK}'s period"))


def platform_vars(flow_home, folder):
    """{name: value} of PLATFORM_VARS as the platform's config.mk sets them (read by make itself)."""
    platform = Path(flow_home) / "platforms" / "sky130hd"
    mk = Path(folder) / "platform.mk"
    mk.write_text(f"include {platform / 'config.mk'}\nprint:\n" +
                  "".join(f"\t@echo '{name}=$({name})'\n" for name in PLATFORM_VARS))
    run = subprocess.run(["make", "-s", "-f", str(mk), "print", f"PLATFORM_DIR={platform}"], capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise SynthError(f"{platform / 'config.mk'}: make can't read it ({ngspice.one_line(run.stderr)})")
    found = dict(line.split("=", 1) for line in run.stdout.splitlines() if "=" in line)
    for name in PLATFORM_VARS:
        if not found.get(name, "").strip():
            raise SynthError(f"{platform / 'config.mk'}: no {name}")
    return {name: found[name].strip() for name in PLATFORM_VARS}


def signoff_sdc_tcl():
    """signoff's SDC helper, beside the signoff command (<prefix>/bin/signoff, <prefix>/sdc.tcl), as
    flow/run.sh finds it."""
    command = shutil.which("signoff")
    if not command:
        raise SynthError("signoff is not on PATH (its sdc.tcl, which the flow's SDC sources, is beside it)")
    helper = Path(command).resolve().parent.parent / "sdc.tcl"
    if not helper.is_file():
        raise SynthError(f"no sdc.tcl beside {command}")
    return helper


def _failure(log, fallback):
    """The first error line of a tool's log (yosys 'ERROR: ...', OpenSTA 'Error: ...'), else fallback."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return fallback
    for line in text.splitlines():
        if re.match(r"^(ERROR|Error)\b", line.strip()):
            return line.strip()
    return fallback


def inputs():
    """The run's inputs other than rtl/ that the machine gives, each checked: {"libs": {corner: Liberty},
    "flow_home", "abc_script", "helper" (signoff's sdc.tcl)}."""
    for tool in ("yosys", "sta", "make"):
        if not shutil.which(tool):
            raise SynthError(f"{tool} is not on PATH")
    hd_lib = Path(_env("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libs = {corner: hd_lib / f"sky130_fd_sc_hd__{corner}.lib" for corner in (MAP_CORNER, STA_CORNER)}
    for lib in libs.values():
        if not lib.is_file():
            raise SynthError(f"no Liberty {lib}")
    flow_home = Path(_env("FLOW_HOME"))
    abc_script = flow_home / "scripts" / "abc_speed.script"
    if not abc_script.is_file():
        raise SynthError(f"no {abc_script} (FLOW_HOME)")
    return {"libs": libs, "flow_home": flow_home, "abc_script": abc_script, "helper": signoff_sdc_tcl()}


def yosys_env(found, folder, rtl, period_ps, top=TOP, params=None):
    """The environment of flow/quick_synth.tcl for the files rtl, top module top with the parameters params
    ({name: value}; None or empty: the top's defaults) (found: inputs())."""
    platform = platform_vars(found["flow_home"], folder)
    return os.environ | {
        "TMPDIR": "/tmp", "CELSI_TOP": top, "CELSI_PARAMS": " ".join(f"{k} {v}" for k, v in (params or {}).items()),
        "CELSI_RTL": " ".join(str(path) for path in rtl), "CELSI_LIB": str(found["libs"][MAP_CORNER]),
        "CELSI_DONT_USE": platform["DONT_USE_CELLS"], "CELSI_LATCH_MAP": platform["LATCH_MAP_FILE"],
        "CELSI_ABC_DRIVER": platform["ABC_DRIVER_CELL"], "CELSI_ABC_LOAD": platform["ABC_LOAD_IN_FF"],
        "CELSI_TIEHI": platform["TIEHI_CELL_AND_PORT"], "CELSI_TIELO": platform["TIELO_CELL_AND_PORT"],
        "CELSI_ABC_SCRIPT": str(found["abc_script"]), "CELSI_ABC_PS": str(period_ps)}


def start_yosys(folder, name, env):
    """flow/quick_synth.tcl started in folder/name (made here): flattened where name is 'flat', the
    hierarchy kept where it is 'hier'. Returns wait(), which waits for it and returns its failure as one
    line, or None."""
    out_dir = Path(folder) / name
    out_dir.mkdir()
    out = open(out_dir / "yosys.out", "w")
    proc = subprocess.Popen(["yosys", "-q", "-l", str(out_dir / "yosys.log"), "-c", str(ROOT / "flow" / "quick_synth.tcl")],
                            cwd=out_dir, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            env=env | {"CELSI_FLATTEN": "1" if name == "flat" else "0", "CELSI_OUT": str(out_dir)})

    def wait():
        code = proc.wait()
        out.close()
        if code == 0:
            return None
        return f"yosys ({name}) exited {code}: {_failure(out_dir / 'yosys.log', 'see ' + str(out_dir / 'yosys.out'))}"
    return wait


def run(folder, top=TOP):
    """The quick synthesis of rtl/*.sv, top module top (a key of TOPS), in folder (emptied first, under
    build/); returns the Liberty that abc mapped on."""
    if top not in TOPS:
        raise SynthError(f"top {top}: not one of {', '.join(TOPS)}")
    sdc = TOPS[top]
    folder = Path(folder).resolve()
    build = (ROOT / "build").resolve()
    if build not in folder.parents:
        raise SynthError(f"{folder} is not a folder under {build}")
    found = inputs()
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise SynthError(f"no SystemVerilog file in {ROOT / 'rtl'}")
    period = word_clock_ps(_text(sdc), str(sdc))
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    env = yosys_env(found, folder, rtl, period, top, PARAMS[top])
    params = "".join(f", {name} = {value}" for name, value in PARAMS[top].items())
    print(f"synth: {top}{params}, {len(rtl)} files of rtl/ in {folder.relative_to(build.parent)}: yosys flattened and with the "
          f"hierarchy kept, side by side (abc on {MAP_CORNER}, -D {period} ps), then OpenSTA", flush=True)
    waits = [start_yosys(folder, name, env) for name in PASSES]
    failed = [failure for failure in (wait() for wait in waits) if failure]
    if failed:
        raise SynthError("; ".join(failed))
    with open(folder / "sta.log", "w") as out:
        code = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "quick_sta.tcl")],
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=env | {"CELSI_LIB": str(found["libs"][STA_CORNER]), "SIGNOFF_SDC_TCL": str(found["helper"]),
                                         "CELSI_NETLIST": str(folder / "flat" / "netlist.v"),
                                         "CELSI_SDC": str(sdc)}).returncode
    if code != 0:
        raise SynthError(f"OpenSTA exited {code}: {_failure(folder / 'sta.log', 'see ' + str(folder / 'sta.log'))}")
    return found["libs"][MAP_CORNER]


def main(argv=None):
    parser = ngspice.CommandParser(prog="python3 -m celsi.synth", description=__doc__.split("\n")[0])
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--out", metavar="DIR", help="the run's folder, under build/ (default build/synth)")
    where.add_argument("--read", metavar="DIR", help="read a run already made in DIR")
    parser.add_argument("--top", choices=list(TOPS), default=TOP,
                        help=f"the top module (default {TOP}; celsi_logic: one byte alone, at BITS = 9)")
    args = parser.parse_args(argv)
    try:
        if args.read:
            folder = Path(args.read)
            liberty = (Path(_env("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
                       f"sky130_fd_sc_hd__{MAP_CORNER}.lib")
        else:
            folder = Path(args.out) if args.out else ROOT / "build" / "synth"
            liberty = run(folder, args.top)
        figures, modules, warnings, groups = read(folder, liberty, args.top)
    except SynthError as err:
        print(f"synth: {ngspice.one_line(err)}", file=sys.stderr)
        return 1
    params = "".join(f", {name} = {value}" for name, value in PARAMS[args.top].items())
    print(f"synth: {args.top}{params}: abc on {MAP_CORNER}; OpenSTA at {STA_CORNER} on flow/{TOPS[args.top].name}, ideal clocks, no wires, "
          "no recovery or removal check; no placement, clock tree or repair")
    for line in report(figures, modules, warnings, groups):
        print(line)
    failures = []
    if figures["logic_loops"]:
        failures.append(f"yosys found {figures['logic_loops']} logic loops ("
                        + ", ".join(f"{m} {n}" for m, (n, _) in sorted(warnings["loops"].items())) + ")")
    if figures["check_problems"]:
        failures.append(f"check -mapped found {figures['check_problems']} problems ({folder}/flat/check.txt)")
    if failures:
        print(f"synth: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
