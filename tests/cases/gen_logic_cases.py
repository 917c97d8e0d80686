"""Writes the logic bench's window-table cases, tests/cases/logic_table_*.json.

    python3 tests/cases/gen_logic_cases.py

Each case gives, for every data bit and delay code 0..31, the runs of Vref codes 0..63 that pass (the
loopback of benches/cocotb/table_loop.py injects errors everywhere else), or marks a bit stuck or noisy.
The bench (celsi.logic_bench) holds the training to the exhaustive sweep's centre of the table itself
(celsi.training's definition). The shapes are written here by formula; each case's "about" says what it
tries. Every file names this generator; rerunning it rewrites them all the same.
"""

import json
import math
from pathlib import Path

BITS, DELAYS, CODES = 8, 32, 64
HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/gen_logic_cases.py"


def flat(lo, hi, d0, d1):
    """One window [lo, hi] at every delay code d0..d1, closed elsewhere."""
    return [[[lo, hi]] if d0 <= d < d1 + 1 else [] for d in range(DELAYS)]


def lens(centre, half, d0, d1):
    """A lens over d0..d1: at d the window centre +- half * sqrt(1 - x^2), x from -1 to 1 across the
    run (its ends a little past d0 - 1 and d1 + 1), closed where that is under one code."""
    out = []
    mid, span = (d0 + d1) / 2, (d1 - d0) / 2 + 1
    for d in range(DELAYS):
        x = (d - mid) / span
        if not d0 <= d <= d1 or abs(x) >= 1:
            out.append([])
            continue
        h = half * math.sqrt(1 - x * x)
        lo, hi = int(math.ceil(centre - h)), int(math.floor(centre + h))
        lo, hi = max(lo, 0), min(hi, CODES - 1)
        out.append([[lo, hi]] if hi >= lo else [])
    return out


def with_hole(per_delay, code):
    """The same windows with one failing code inside each."""
    out = []
    for runs in per_delay:
        new = []
        for lo, hi in runs:
            if lo < code < hi:
                new += [[lo, code - 1], [code + 1, hi]]
            else:
                new.append([lo, hi])
        out.append(new)
    return out


def case(name, about, windows, stuck=None, noise=None):
    table = {"windows": windows}
    if stuck is not None:
        table["stuck"] = stuck
    if noise is not None:
        table["noise"] = noise
    dead = [b for b in range(BITS)
            if (stuck and stuck[b] is not None) or (noise and noise[b]) or
            not any(runs for runs in windows[b])]
    return {"name": name, "about": about, "generator": GENERATOR, "kind": "table", "table": table,
            "out_of_range_bits": dead}


def cases():
    out = []
    out.append(case(
        "logic_table_vref_high",
        "windows above mid-scale (codes 38..59, a little different a bit), flat over delay codes 4..27",
        [flat(38 + b % 3, 57 + b % 3, 4, 27) for b in range(BITS)]))
    out.append(case(
        "logic_table_vref_low",
        "windows below mid-scale (codes 1..23, a little different a bit), flat over delay codes 4..27",
        [flat(1 + b % 3, 21 + b % 3, 4, 27) for b in range(BITS)]))
    out.append(case(
        "logic_table_vref_mid",
        "windows around mid-scale, each bit's offset a code or two from its neighbour's, flat over 5..26",
        [flat(20 + b, 44 - b % 3, 5, 26) for b in range(BITS)]))
    out.append(case(
        "logic_table_narrow",
        "narrow windows of 4 to 5 codes spread over the DAC's range, two of them at its ends (0..4 and "
        "59..63), flat over delay codes 6..25: acquisition needs its second list of codes",
        [flat(lo, hi, 6, 25) for lo, hi in
         [(0, 4), (10, 14), (21, 24), (30, 35), (40, 44), (47, 50), (53, 57), (59, 63)]]))
    windows = [flat(12, 50, 4, 27) for _ in range(BITS)]
    windows[2] = [[[10, 20], [30, 40]] if 4 <= d <= 27 else [] for d in range(DELAYS)]
    out.append(case(
        "logic_table_gap",
        "bit 2 passes at two runs of equal length, 10..20 and 30..40, with a gap between them: the centre "
        "of its first longest run is 15, and the middle of its outer edges (25) fails",
        windows))
    windows = [flat(12, 50, 4, 27) for _ in range(BITS)]
    windows[1] = with_hole(flat(12, 50, 4, 27), 31)
    windows[5] = with_hole(flat(10, 50, 4, 27), 26)
    out.append(case(
        "logic_table_hole",
        "one failing code inside a window: bit 1 at its middle (31 of 12..50: runs 12..30 and 32..50, "
        "the first kept, centre 21), bit 5 off its middle (26 of 10..50: centre 38.5 of 27..50)",
        windows))
    out.append(case(
        "logic_table_eye_start",
        "the eye open only at delay codes 0..6 (lens-shaped, centres 29..36), closed over the rest of "
        "the trim's range: its run touches code 0",
        [lens(29 + b, 22, 0, 6) for b in range(BITS)]))
    out.append(case(
        "logic_table_eye_middle",
        "the eye open only at delay codes 12..19 (lens-shaped, centres 28..35)",
        [lens(35 - b, 22, 12, 19) for b in range(BITS)]))
    out.append(case(
        "logic_table_eye_end",
        "the eye open only at delay codes 25..31 (lens-shaped, centres 30..37): its run touches code 31",
        [lens(30 + b, 22, 25, 31) for b in range(BITS)]))
    out.append(case(
        "logic_table_flat24",
        "a flat eye over 24 delay codes (4..27), Vref codes 8..55 on every bit: m(d) = 48 on the whole "
        "run, centre 15.5",
        [flat(8, 55, 4, 27) for _ in range(BITS)]))
    out.append(case(
        "logic_table_lens24",
        "a lens-shaped eye over 24 delay codes (4..27), up to 24 codes either side of each bit's centre "
        "(30..33), the bits' runs shifted by a code either way",
        [lens(30 + b % 4, 24, 4 + (b % 3) - 1, 27 + (b % 3) - 1) for b in range(BITS)]))
    windows = [flat(10, 50, 3, 28) for _ in range(BITS)]
    noise = [False] * BITS
    noise[3] = True
    out.append(case(
        "logic_table_one_dead",
        "bit 3 a dead receiver (random bits whatever is sent), the others flat 10..50 over 3..28: bit 3 "
        "must end flagged, the other seven trained",
        windows, noise=noise))
    out.append(case(
        "logic_table_stuck",
        "a stuck link: every bit's receiver puts out a constant (0 on even bits, 1 on odd ones): all "
        "eight must end flagged",
        [[[] for _ in range(DELAYS)] for _ in range(BITS)], stuck=[b % 2 for b in range(BITS)]))
    out.append(case(
        "logic_table_dead",
        "a dead link: every bit's receiver puts out random bits: all eight must end flagged",
        [[[] for _ in range(DELAYS)] for _ in range(BITS)], noise=[True] * BITS))
    return out


def main():
    for c in cases():
        (HERE / f"{c['name']}.json").write_text(json.dumps(c, indent=1) + "\n")
        print(f"wrote {c['name']}.json")


if __name__ == "__main__":
    main()
