"""Writes the generated files of tests/cases/datasheet_run: python3 tests/cases/gen_datasheet_run.py

spec/table.md: the table in the layout of signoff's spec/table.md (Row | Limit | Worst | Unit | Where |
Least | Greatest | Status): one line for every row of the locked signoff/celsi.limits.toml, its row text
the row's about, its worst, least and greatest taken from the values of datasheet_run/spec/values.csv
(typed in), and its status from STATUS below (typed in; "met on the schematic" where it names none; a row
with no value gets signoff's line of a row not measured, empty figures and the status "not measured").
celsi.datasheet reads the first column and the status; the other columns give the file the run table's
layout.

spec/blocks/CORNER/runs/dac_codes/dac_codes.log: the lines of the blocks bench's DAC block run that the
datasheet reads (benches/model/dac_codes.spice's echo lines: the supplies, then each code's vref and
supply current): vref rising by DAC_STEP_V a code about VTT, the supply current DAC_SUPPLY_UA[corner] at
code 0 and DAC_SUPPLY_STEP_UA more at each code, so that the least is code 0's and the largest code 63's.

commit, in datasheet_run/ and in datasheet_drawn_run/: the run's commit as make signoff and .ci/run write
it after a run (one line, `git rev-parse HEAD`), here COMMIT below (typed in): ef9818b, the commit of the
project's last whole run of .ci/run, a commit that the project holds and whose signoff/pending differs
from later ones, so that the datasheet's pending list shows that it is read at the run's commit.
"""

import csv
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RUN = ROOT / "tests" / "cases" / "datasheet_run"
DRAWN_RUN = ROOT / "tests" / "cases" / "datasheet_drawn_run"
COMMIT = "ef9818be99d881eb50d23989a7fce246fbc35fe5"
STATUS = {"prbs_tt": "missed on the schematic", "prbs": "missed on the schematic",
          "sample_offset": "missed on the schematic", "energy_stretch": "met on the schematic (stretch)",
          "logic_bench": "met", "logic_timeout": "met", "logic_reset": "met",
          "trim_lost_codes": "missed on the schematic", "prbs_spare": "missed on the schematic",
          "repair": "met", "repair_flagged": "met", "training_time_16": "met"}
STATUS.update({name: "met" for name in ("flow_violations", "flow_derate", "flow_word_clock", "flow_fast_clock",
                                        "slack_setup_slow", "slack_hold_slow", "slack_setup_fast", "slack_hold_fast")})
# corner: (vdd, vtt) of the locked corners, and the DAC's supply current at code 0 (uA)
SUPPLIES = {"tt_025C_1v80": (1.8, 0.9), "ss_125C_1v71": (1.71, 0.855), "ff_n40C_1v89": (1.89, 0.945)}
DAC_SUPPLY_UA = {"tt_025C_1v80": 74.9, "ss_125C_1v71": 62.3, "ff_n40C_1v89": 88.1}
DAC_SUPPLY_STEP_UA = 0.01
DAC_STEP_V = 0.0044
GENERATED = "written by python3 tests/cases/gen_datasheet_run.py"


def table():
    rows = tomllib.loads((ROOT / "signoff" / "celsi.limits.toml").read_text())["spec"]
    with open(RUN / "spec" / "values.csv", newline="") as stream:
        entries = list(csv.DictReader(stream))
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = [(float(entry["value"]), entry["where"]) for entry in entries if entry["row"] == row["name"]]
        limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        if not found:
            # a row without a value: the line that signoff writes for a row not measured
            lines.append(f"| {row['about']} | {limit} |  | {row['unit']} |  |  |  | not measured |")
            continue
        worst = max(found) if "max" in row else min(found)
        lines.append(f"| {row['about']} | {limit} | {worst[0]:g} | {row['unit']} | {worst[1]} | "
                     f"{min(found)[0]:g} | {max(found)[0]:g} | {STATUS.get(row['name'], 'met on the schematic')} |")
    lines += ["", f"<!-- {GENERATED} -->"]
    (RUN / "spec" / "table.md").write_text("\n".join(lines) + "\n")


def dac_logs():
    for corner, (vdd, vtt) in SUPPLIES.items():
        lines = [f"* {GENERATED}", f"dac_vdd_v {vdd:g} dac_vtt_v {vtt:g}"]
        for code in range(64):
            lines.append(f"dac_code {code} vref_v {vtt + (code - 31.5) * DAC_STEP_V:.6g} "
                         f"supply_ua {DAC_SUPPLY_UA[corner] + code * DAC_SUPPLY_STEP_UA:.6g}")
        log = RUN / "spec" / "blocks" / corner / "runs" / "dac_codes" / "dac_codes.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("\n".join(lines) + "\n")


def commits():
    for folder in (RUN, DRAWN_RUN):
        (folder / "commit").write_text(COMMIT + "\n")


if __name__ == "__main__":
    table()
    dac_logs()
    commits()
