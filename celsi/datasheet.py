"""The README's table of results, written from a sign-off run's own tables (never typed by hand).

    python3 -m celsi.datasheet build/signoff/celsi [README.md]

It reads the run's spec/values.csv (row, where, value, unit, netlist) and spec/table.md (the status of
each row), and the lane's command logs for the bit counts and CPU time, and rewrites the part of the
README between the markers '<!-- results: begin -->' and '<!-- results: end -->'.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

from celsi import ngspice

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = list(ngspice.CORNERS)   # the locked limits file's corners, in its order


def rows_of_limits():
    """[(name, about, limit text, unit, stretch)] in the locked file's order."""
    table = tomllib.loads((ROOT / "signoff" / "celsi.limits.toml").read_text())
    found = []
    for row in table["spec"]:
        bars = [f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row]
        found.append((row["name"], row.get("about", ""), " ".join(bars), row.get("unit", ""), row.get("stretch", False)))
    return found


def read_run(folder):
    """{row: {corner: value}} and {row: status} from a run folder's spec tables."""
    folder = Path(folder)
    values, status = {}, {}
    # A row judged on several values at a corner (both slicers, the mismatch samples) shows its worst:
    # the largest against a max, the smallest against a min.
    bounds = {row["name"]: ("max" if "max" in row else "min") for row in
              tomllib.loads((ROOT / "signoff" / "celsi.limits.toml").read_text())["spec"]}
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
    abouts = {about: name for name, about, *_ in rows_of_limits()}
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


LANE_HEADING = "Lane run (transistors, schematic, on the trained codes; `signoff run signoff/celsi.toml`)"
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


def table(folder):
    values, status = read_run(folder)
    lines = ["| Row (the specification's) | Limit | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, about, bars, unit, stretch in rows_of_limits():
        numbers = [f"{values[name][corner]:.4g}" if corner in values.get(name, {}) else "" for corner in CORNERS]
        state = status.get(name, "not run") + (" (stretch)" if stretch and "stretch" not in status.get(name, "") else "")
        lines.append(f"| {name}: {about} | {bars} {unit} | " + " | ".join(numbers) + f" | {state} |")
    for bench, heading, figures in (("lane", LANE_HEADING, LANE_FIGURES), ("blocks", BLOCKS_HEADING, BLOCKS_FIGURES)):
        logs = bench_logs(folder, bench)
        if not logs:
            continue
        lines += ["", f"| {heading} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for figure, words in figures:
            lines.append(f"| {words} | " + " | ".join(f"{logs[c][figure]:.4g}" if figure in logs.get(c, {}) else ""
                                                      for c in CORNERS) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/signoff/celsi")
    readme = Path(argv[1] if len(argv) > 1 else ROOT / "README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme} has no {BEGIN} ... {END} markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    note = f"<!-- written by python3 -m celsi.datasheet from {folder.as_posix()} -->"
    readme.write_text(f"{head}{BEGIN}\n{note}\n{table(folder)}\n{END}{tail}")


if __name__ == "__main__":
    main()
