"""The bench flow: the byte logic with its spare through the kit's stock OpenROAD flow, figures from its reports.

    python3 -m celsi.flow                 as signoff's bench `flow` (no corners): runs flow/run.sh on the
                                          top celsi_logic (BITS = 9, the byte with its spare: flow/config.mk
                                          sets it) in $SIGNOFF_DIR/orfs (build/flow outside signoff), then
                                          reads it
    python3 -m celsi.flow --top celsi16_logic
                                          the same on the two bytes, celsi16_logic (make flow16), in
                                          $SIGNOFF_DIR/orfs (build/flow16 outside signoff)
    python3 -m celsi.flow --read WORK     reads the reports of a flow already run in WORK (of the top
                                          --top, celsi_logic where not given)

The figures, each from a file that the flow wrote (FOLDER = sky130hd/TOP/base under WORK, TOP the top):
    route_violations     the detailed router's violations: the entries of reports/FOLDER/5_route_drc.rpt,
                         which must equal the router's own count, detailedroute__route__drc_errors of
                         logs/FOLDER/5_2_route.json
    derate_pct           the on-chip-variation derate of results/FOLDER/6_final.sdc (the SDC as the flow
                         last wrote it): the smaller of (1 - early) and (late - 1), in %, over cell and
                         net delays; a kind of delay that no set_timing_derate covers counts 0
    word_clock_period_ns, fast_clock_period_ns
                         -period of create_clock clk125 and clk250 in that SDC
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                         reports/FOLDER/6_corners.rpt (flow/corner_report.tcl, after the final report,
                         parasitics extracted by OpenRCX), one line each
    logic_area_um2, core_area_um2, logic_instances
                         finish__design__instance__area__stdcell, finish__design__core__area and
                         finish__design__instance__count__stdcell of logs/FOLDER/6_report.json
    logic_power_mw       the slow corner's total power in 6_corners.rpt (OpenSTA's default activity)
    logic_power_mission_mw
                         the slow corner's total power in mission mode in 6_corners.rpt: the same
                         default activity with the training sequencer and the nine PRBS checkers of
                         each byte (the one byte of celsi_logic, both of celsi16_logic) held idle (their
                         registers' outputs at activity 0, the enables of clock gates that clock only
                         them held low; flow/corner_report.tcl says how)
    flow_cpu_min, flow_wall_min
                         the flow's CPU and wall minutes: over its steps' logs (every logs/FOLDER/N_*.log,
                         N a digit; a step still running, N_*.tmp.log, is none), the sum of each step's
                         user and system CPU time, and the sum of its elapsed times, from the one line that
                         GNU time ends each step's log with (the stock flow's TIME_CMD, its
                         scripts/variables.mk): 'Elapsed time: [H:]M:S[h:]min:sec. CPU time: user U sys S
                         (P%). Peak memory: ...'. The steps run one after another, so the wall minutes are
                         the steps' own; the few seconds that make and each step's start take between them
                         (an OpenROAD run of noop.tcl, the step's elapsed-time table) are not counted. A step
                         log without that line, or with two, fails
A file that is missing or is not UTF-8 text, a line that can't be read, or a figure that is absent or
not finite is a FlowError: one line on stderr and exit 1, after the flow's own failure if it failed;
nothing is printed as a zero in its place. A bad command line is refused in one line (exit 2); an empty
--read, or a FLOW_CORES that flow/run.sh would refuse, in one line (exit 1) before anything starts.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from celsi import ngspice

ROOT = Path(__file__).resolve().parents[1]
# the tops that the flow takes (flow/config.mk's CELSI_TOP), each with its folder outside signoff; the first
# is the bench's (make flow), the second make flow16's
TOPS = {"celsi_logic": ROOT / "build" / "flow", "celsi16_logic": ROOT / "build" / "flow16"}
TOP = "celsi_logic"


def folder_of(top=TOP):
    """The flow's folder of a top under WORK's reports/, logs/ and results/ (sky130hd/TOP/base)."""
    return Path("sky130hd") / top / "base"


FOLDER = folder_of(TOP)
CLOCKS = {"word_clock_period_ns": "clk125", "fast_clock_period_ns": "clk250"}
CORNERS = ("slow", "fast")
ORDER = ("route_violations", "derate_pct", "word_clock_period_ns", "fast_clock_period_ns",
         "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
         "logic_area_um2", "core_area_um2", "logic_instances", "logic_power_mw", "logic_power_mission_mw",
         "flow_cpu_min", "flow_wall_min")


class FlowError(RuntimeError):
    """The flow failed, or a report of it is missing or can't be read."""


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FlowError(f"{path}: can't be read ({err.strerror})") from None
    except UnicodeDecodeError as err:
        raise FlowError(f"{path}: not UTF-8 text (byte {err.start})") from None


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def drc_entries(text):
    """Count of violations in a TritonRoute DRC report: one 'violation type:' line each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def route_violations(work, top=TOP):
    rpt = Path(work) / "reports" / folder_of(top) / "5_route_drc.rpt"
    metrics = Path(work) / "logs" / folder_of(top) / "5_2_route.json"
    entries = drc_entries(_text(rpt))
    try:
        doc = json.loads(_text(metrics))
    except json.JSONDecodeError as err:
        raise FlowError(f"{metrics}: not JSON ({err.msg})") from None
    key = "detailedroute__route__drc_errors"
    if key not in doc:
        raise FlowError(f"{metrics}: no {key}")
    count = _number(doc[key], f"{metrics}: {key}")
    if count != entries:
        raise FlowError(f"{rpt} lists {entries} violations, the router counted {count:g}")
    return entries


SDC_WORD = re.compile(r"\S+")


def sdc_figures(text, where="SDC"):
    """{derate_pct, word_clock_period_ns, fast_clock_period_ns} of an SDC as OpenSTA writes it.

    set_timing_derate lines: -early or -late, optionally -cell_delay / -net_delay (neither: both),
    then the factor (written last, since no object is named). Each kind (cell, net) takes the least
    margin of its early and late factors; the figure is the least over the kinds, 0 where a kind or a
    side has no derate."""
    margins = {(kind, side): 0.0 for kind in ("cell", "net") for side in ("early", "late")}
    periods = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "set_timing_derate":
            side = [w[1:] for w in words if w in ("-early", "-late")]
            kinds = [w[1:-6] for w in words if w in ("-cell_delay", "-net_delay")] or ["cell", "net"]
            if len(side) != 1 or any(w.startswith("[") for w in words):
                raise FlowError(f"{where} line {number}: can't read {line.strip()!r}")
            factor = _number(words[-1], f"{where} line {number}")
            margin = (1.0 - factor) if side[0] == "early" else (factor - 1.0)
            for kind in kinds:
                margins[(kind, side[0])] = 100.0 * margin
        elif words[0] == "create_clock":
            names = [words[i + 1] for i, w in enumerate(words[:-1]) if w == "-name"]
            periods_here = [words[i + 1] for i, w in enumerate(words[:-1]) if w == "-period"]
            if len(names) != 1 or len(periods_here) != 1:
                raise FlowError(f"{where} line {number}: can't read {line.strip()!r}")
            periods[names[0]] = _number(periods_here[0], f"{where} line {number}")
    figures = {"derate_pct": round(min(margins.values()), 6)}
    for figure, clock in CLOCKS.items():
        if clock not in periods:
            raise FlowError(f"{where}: no create_clock -name {clock}")
        figures[figure] = periods[clock]
    return figures


def corner_figures(text, where="6_corners.rpt"):
    """{setup_slack_slow_ns, ..., logic_power_mw, logic_power_mission_mw} of flow/corner_report.tcl's report.

    Lines 'CORNER setup|hold SLACK_NS', 'CORNER power TOTAL_W' and 'CORNER power_mission TOTAL_W'; '#'
    starts a comment. No line may appear twice; the four slacks, the slow corner's power and its mission
    power must appear."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in ("setup", "hold", "power", "power_mission"):
            raise FlowError(f"{where} line {number}: can't read {line.strip()!r}")
        key = (words[0], words[1])
        if key in found:
            raise FlowError(f"{where} line {number}: {words[0]} {words[1]} given twice")
        found[key] = _number(words[2], f"{where} line {number}")
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise FlowError(f"{where}: no {corner} {check} slack")
            figures[f"{check}_slack_{corner}_ns"] = found[(corner, check)]
    if ("slow", "power") not in found:
        raise FlowError(f"{where}: no slow power")
    figures["logic_power_mw"] = 1e3 * found[("slow", "power")]
    if ("slow", "power_mission") not in found:
        raise FlowError(f"{where}: no slow power_mission")
    figures["logic_power_mission_mw"] = 1e3 * found[("slow", "power_mission")]
    return figures


AREA_KEYS = {"logic_area_um2": "finish__design__instance__area__stdcell",
             "core_area_um2": "finish__design__core__area",
             "logic_instances": "finish__design__instance__count__stdcell"}


def area_figures(doc, where="6_report.json"):
    figures = {}
    for figure, key in AREA_KEYS.items():
        if key not in doc:
            raise FlowError(f"{where}: no {key}")
        figures[figure] = _number(doc[key], f"{where}: {key}")
    return figures


# GNU time's line at the end of each step's log (TIME_CMD of the stock flow's scripts/variables.mk):
#   Elapsed time: 1:35.15[h:]min:sec. CPU time: user 96.23 sys 1.54 (102%). Peak memory: 194796KB.
# %E is M:SS.ss under an hour and H:MM:SS from an hour up.
TIME_LINE = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\S+) sys (\S+) \(")
STEP_LOG = re.compile(r"\d_[A-Za-z0-9_]+\.log")


def step_time(text, where="step log"):
    """(elapsed, cpu) seconds of one step's log: its one GNU time line; cpu is user + system."""
    lines = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise FlowError(f"{where}: {len(lines)} lines 'Elapsed time: ... CPU time: ...', one expected")
    match = TIME_LINE.match(lines[0])
    if not match:
        raise FlowError(f"{where}: can't read {lines[0].strip()!r}")
    hours, minutes, seconds, user, system = match.groups()
    elapsed = 3600 * int(hours or 0) + 60 * int(minutes) + _number(seconds, f"{where}: elapsed seconds")
    cpu = _number(user, f"{where}: user CPU time") + _number(system, f"{where}: system CPU time")
    return elapsed, cpu


def flow_times(work, top=TOP):
    """{flow_cpu_min, flow_wall_min} of the step logs in WORK/logs/FOLDER."""
    base = Path(work) / "logs" / folder_of(top)
    steps = sorted(path for path in base.glob("*.log") if STEP_LOG.fullmatch(path.name))
    if not steps:
        raise FlowError(f"{base}: no step log (N_*.log)")
    elapsed = cpu = 0.0
    for step in steps:
        wall, used = step_time(_text(step), str(step))
        elapsed, cpu = elapsed + wall, cpu + used
    return {"flow_cpu_min": cpu / 60, "flow_wall_min": elapsed / 60}


def read(work, top=TOP):
    """Every figure of a finished flow of top in WORK, in ORDER. FlowError where WORK holds no flow of that
    top (its folder sky130hd/TOP/base under logs/ absent: another top's flow, or none)."""
    work = Path(work)
    folder = folder_of(top)
    if not (work / "logs" / folder).is_dir():
        others = [other for other in TOPS if other != top and (work / "logs" / folder_of(other)).is_dir()]
        raise FlowError(f"{work}: no flow of {top} (no logs/{folder})" +
                        (f"; a flow of {', '.join(others)} (--top)" if others else ""))
    figures = {"route_violations": route_violations(work, top)}
    figures.update(sdc_figures(_text(work / "results" / folder / "6_final.sdc"), "6_final.sdc"))
    figures.update(corner_figures(_text(work / "reports" / folder / "6_corners.rpt")))
    report = work / "logs" / folder / "6_report.json"
    try:
        doc = json.loads(_text(report))
    except json.JSONDecodeError as err:
        raise FlowError(f"{report}: not JSON ({err.msg})") from None
    figures.update(area_figures(doc, str(report)))
    figures.update(flow_times(work, top))
    return {name: figures[name] for name in ORDER}


def flow_cores(environ=None):
    """FLOW_CORES as flow/run.sh reads it, checked the same way before run.sh starts: unset or empty (run.sh
    takes every core then), or a whole number from 1 up; FlowError in one line otherwise."""
    environ = os.environ if environ is None else environ
    text = environ.get("FLOW_CORES", "")
    if text and not (re.fullmatch(r"[0-9]+", text) and int(text) >= 1):
        raise FlowError(f"FLOW_CORES={text!r} is not a whole number from 1 up")
    return int(text) if text else None


def main(argv=None):
    parser = ngspice.CommandParser(prog="python3 -m celsi.flow", description=__doc__.split("\n")[0])
    parser.add_argument("--read", metavar="WORK", help="read a flow already run in WORK")
    parser.add_argument("--top", choices=list(TOPS), default=TOP,
                        help=f"the top (default {TOP}, BITS = 9: the bench's; celsi16_logic: the two bytes, make flow16)")
    args = parser.parse_args(argv)
    try:
        if args.read is not None:
            if not args.read.strip():
                raise FlowError("--read: no folder given (WORK, the folder of a flow already run)")
            work = Path(args.read)
        else:
            flow_cores()
            sdir = os.environ.get("SIGNOFF_DIR")
            work = Path(sdir) / "orfs" if sdir else TOPS[args.top]
            run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                 env=os.environ | {"CELSI_TOP": args.top})
            if run.returncode != 0:
                raise FlowError(f"flow/run.sh exited {run.returncode}")
        figures = read(work, args.top)
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
