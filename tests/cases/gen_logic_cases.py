"""Writes the logic bench's window-table cases, tests/cases/logic_table_*.json and, by class of eye,
tests/cases/logic_class_<class>_<variant>.json.

    python3 tests/cases/gen_logic_cases.py

Each case gives, for every data bit and delay code 0..31, the runs of Vref codes 0..63 that pass (the
loopback of benches/cocotb/table_loop.py injects errors everywhere else), or marks a bit stuck, noisy or
inverted; a table may give an edge band (edge_error_rate, edge_band: failing points beside a passing one
err only sparsely). The bench (celsi.logic_bench) holds the training to the exhaustive sweep's centre of
the table itself (celsi.training's definition), at each of its phases of wclk. A case may also say
"retrain" (the logic trained twice with no reset between, the two compared), and "expect_no_common" with
"expect_flagged_bits" (an eye with no delay code common to every bit: the flag no common eye and the bits
flagged at the fallback delay code 15 are checked, not a centre). The shapes are written here by
formula; each case's "about" says what it tries. Every file names this generator; rerunning it rewrites
them all the same.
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


def case(name, about, windows, stuck=None, noise=None, invert=None, edge=None, retrain=False,
         expect_no_common=False, expect_flagged_bits=None, setting_windows=None, expect_setting=None,
         sparse_bands=None, lost_codes=None, vref_cut_bits=None):
    """One case file's content. edge: (edge_error_rate, edge_band) of the table or None;
    setting_windows: the windows at each of the strobe trim's four settings, in place of windows (None);
    sparse_bands, lost_codes: the table's keys of those names (table_loop.py), or None; vref_cut_bits:
    the bits whose window the DAC's end cuts, which must end flagged but not dead (or None)."""
    table = {"windows": windows} if setting_windows is None else {"setting_windows": setting_windows}
    if setting_windows is not None:
        windows = setting_windows[0]
    if stuck is not None:
        table["stuck"] = stuck
    if noise is not None:
        table["noise"] = noise
    if invert is not None:
        table["invert"] = invert
    if edge is not None:
        table["edge_error_rate"], table["edge_band"] = edge
    if sparse_bands is not None:
        table["sparse_bands"] = sparse_bands
    if lost_codes is not None:
        table["lost_codes"] = lost_codes
    dead = [b for b in range(BITS)
            if (stuck and stuck[b] is not None) or (noise and noise[b]) or (invert and invert[b]) or
            not any(runs for runs in windows[b])]
    out = {"name": name, "about": about, "generator": GENERATOR, "kind": "table", "table": table,
           "out_of_range_bits": dead}
    if retrain:
        out["retrain"] = True
    if expect_no_common:
        out["expect_no_common"] = True
        out["expect_flagged_bits"] = expect_flagged_bits
    if expect_setting is not None:
        out["expect_setting"] = expect_setting
    if vref_cut_bits is not None:
        out["vref_cut_bits"] = vref_cut_bits
    return out


def full_eye(d0, d1, shift=0):
    """An eye whose windows are the whole DAC range (0..63) at delay codes d0..d1 and narrow over the
    three codes beyond each end (12..51, 20..43, 28..35, each a code higher a step of shift), closed
    elsewhere: the model's eyes are so, the whole range at their middle."""
    out = []
    for d in range(DELAYS):
        if d0 <= d <= d1:
            out.append([[0, CODES - 1]])
            continue
        k = d0 - d if d < d0 else d - d1
        if k > 3:
            out.append([])
            continue
        lo, hi = 4 + 8 * k + shift, 59 - 8 * k + shift
        out.append([[lo, hi]])
    return out


def setting_cases():
    """The strobe trim's setting: windows that differ with the setting (setting_windows)."""
    out = []
    out.append(case(
        "logic_table_setting_31",
        "the trim's setting: at setting 0 the eye's full windows (0..63) run over delay codes 12..31, "
        "cut by the trim's last code, at settings 1..3 over 4..25: the training must move to setting 1 "
        "and centre there (14.5)",
        None, setting_windows=[[full_eye(12, 31, b % 2) for b in range(BITS)]] +
        [[full_eye(4, 25, b % 2) for b in range(BITS)] for _ in range(3)], expect_setting=1))
    out.append(case(
        "logic_table_setting_0",
        "the trim's setting: at settings 0 and 1 the full windows run over delay codes 0..18 and 0..22, "
        "cut by the trim's first code, at settings 2 and 3 over 6..27: the training must move to setting "
        "2 and centre there (16.5)",
        None, setting_windows=[[full_eye(0, 18, b % 2) for b in range(BITS)],
                               [full_eye(0, 22, b % 2) for b in range(BITS)]] +
        [[full_eye(6, 27, b % 2) for b in range(BITS)] for _ in range(2)], expect_setting=2))
    out.append(case(
        "logic_table_setting_cut",
        "the trim's setting: at every setting the full windows run over delay codes 10..31, cut by the "
        "trim's last code: the training must end at the last setting, 3, with eye cut raised (centre "
        "20.5)",
        None, setting_windows=[[full_eye(10, 31, b % 2) for b in range(BITS)] for _ in range(4)],
        expect_setting=3))
    return out


# ---- the shapes that the edge-band cases put sparse errors around --------------------------------

NARROW = [(0, 4), (10, 14), (21, 24), (30, 35), (40, 44), (47, 50), (53, 57), (59, 63)]


def shape_flat():
    return [flat(8, 55, 4, 27) for _ in range(BITS)]


def shape_lens():
    return [lens(30 + b % 4, 24, 4 + (b % 3) - 1, 27 + (b % 3) - 1) for b in range(BITS)]


def shape_gap():
    windows = [flat(12, 50, 4, 27) for _ in range(BITS)]
    windows[2] = [[[10, 20], [30, 40]] if 4 <= d <= 27 else [] for d in range(DELAYS)]
    return windows


def shape_narrow():
    return [flat(lo, hi, 6, 25) for lo, hi in NARROW]


def shape_hole():
    windows = [flat(12, 50, 4, 27) for _ in range(BITS)]
    windows[1] = with_hole(flat(12, 50, 4, 27), 31)
    windows[5] = with_hole(flat(10, 50, 4, 27), 26)
    return windows


SHAPES = {
    "flat": (shape_flat, "a flat eye, Vref codes 8..55 on every bit over delay codes 4..27 (centre 15.5)"),
    "lens": (shape_lens, "a lens-shaped eye over 24 delay codes, up to 24 codes either side of each bit's "
                         "centre (30..33), the bits' runs shifted by a code either way"),
    "gap": (shape_gap, "flat windows 12..50 over 4..27, bit 2 in two runs 10..20 and 30..40 (centre 15)"),
    "narrow": (shape_narrow, "narrow windows of 4 to 5 codes spread over the DAC's range (two at its ends), "
                             "flat over delay codes 6..25"),
    "hole": (shape_hole, "flat windows 12..50 over 4..27 with a failing code inside bit 1's (31, centre 21) "
                         "and bit 5's (26 of 10..50, centre 38.5): each hole an edge point of its own"),
}
AXES = {
    "vref": ({"vref": 1, "delay": 0}, "the failing Vref codes next to a window at the same delay code"),
    "delay": ({"vref": 0, "delay": 1}, "the failing points one delay code beyond the eye at the same Vref code"),
    "both": (1, "the failing points next to a window in Vref or one delay code beyond it"),
}
EDGE_RATE = 1 / 128


def edge_cases():
    """The sparse-error cases: each shape with its edge band on the Vref axis, the delay axis and both,
    at 1/128 a decision; two more at 1/64 and 1/256."""
    out = []
    for shape, (make, text) in SHAPES.items():
        for axis, (band, where) in AXES.items():
            out.append(case(
                f"logic_table_edge_{shape}_{axis}",
                f"{text}; sparse errors at its edges: {where} err at 1/128 a decision (a 64-bit count then "
                "reads a pass 61 % of the time, a 32-bit one 78 %), every other failing point at 1/4",
                make(), edge=(EDGE_RATE, band)))
    out.append(case(
        "logic_table_edge_flat_both_r64",
        f"{SHAPES['flat'][1]}; sparse errors at its Vref and delay edges (one code) at 1/64 a decision "
        "(a 64-bit count reads a pass 37 % of the time)",
        shape_flat(), edge=(1 / 64, 1)))
    out.append(case(
        "logic_table_edge_lens_both_r256",
        f"{SHAPES['lens'][1]}; sparse errors two codes deep at its Vref and delay edges at 1/256 a decision "
        "(a 64-bit count reads a pass 78 % of the time)",
        shape_lens(), edge=(1 / 256, 2)))
    return out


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
    out += edge_cases()
    out += more_cases()
    out += setting_cases()
    out.append(case(
        "logic_table_vref_cut",
        "windows that the DAC's ends cut, flat over delay codes 4..27: bits 0, 3, 5 and 7 over the whole "
        "range (0..63, 64 codes), bit 1 0..25 (26 codes), bit 2 0..31 (32, half the widest), bit 6 40..63 "
        "(24, at the top end), bit 4 0..32 (33, more than half): bits 1, 2 and 6 must end flagged, not dead "
        "(an offset beyond the DAC's range by the widest window's height), bit 4 trained at its window's "
        "middle (16) and the four full bits at 31; the delay centre is 15.5",
        [flat(0, 63, 4, 27), flat(0, 25, 4, 27), flat(0, 31, 4, 27), flat(0, 63, 4, 27), flat(0, 32, 4, 27),
         flat(0, 63, 4, 27), flat(40, 63, 4, 27), flat(0, 63, 4, 27)], vref_cut_bits=[1, 2, 6]))
    out.append(case(
        "logic_table_edge_ends_vref_r64",
        "windows 1..62 on every bit, flat over delay codes 4..27, the DAC's end codes 0 and 63 erring "
        "sparsely (1/64 a decision, a Vref edge band of one code): the full-window test (codes 0 and 63) "
        "reads a pass now and then, so that it can take a delay code for one whose every window is "
        "0..63; the centre is 15.5 with windows of 62 codes",
        [flat(1, 62, 4, 27) for _ in range(BITS)], edge=(1 / 64, {"vref": 1, "delay": 0})))
    return out


def more_cases():
    """Narrow windows, skewed eyes, a second training without reset, dead bits beside live ones."""
    out = []
    out.append(case(
        "logic_table_win2",
        "windows of two Vref codes, flat over delay codes 4..27: the even bits' between acquisition's grid "
        "codes (1..2, 17..18, 33..34, 49..50: the grid misses them), the odd bits' on one (11..12, 27..28, "
        "43..44, 59..60): no bit may end flagged and no common eye must stay clear",
        [flat(8 * b + 1, 8 * b + 2, 4, 27) if b % 2 == 0 else flat(8 * b + 3, 8 * b + 4, 4, 27)
         for b in range(BITS)]))
    out.append(case(
        "logic_table_win2_off",
        "windows of two Vref codes, flat over delay codes 4..27, every one between acquisition's grid codes "
        "(1..2, 9..10, ... 57..58): the grid finds no bit; no bit may end flagged and no common eye must "
        "stay clear",
        [flat(8 * b + 1, 8 * b + 2, 4, 27) for b in range(BITS)]))
    out.append(case(
        "logic_table_win3",
        "windows of three Vref codes, flat over delay codes 4..27: the even bits' between acquisition's grid "
        "codes (5..7, 21..23, 37..39, 53..55), the odd bits' on one (11..13, 27..29, 43..45, 59..61): no "
        "bit may end flagged and no common eye must stay clear",
        [flat(8 * b + 5, 8 * b + 7, 4, 27) if b % 2 == 0 else flat(8 * b + 3, 8 * b + 5, 4, 27)
         for b in range(BITS)]))
    out.append(case(
        "logic_table_skew_common",
        "eyes skewed in delay: bit b open (Vref codes 14..48, shifted by b codes) over delay codes b..b+20, "
        "so that delay codes 7..20 are common to every bit (centre 13.5)",
        [flat(14 + b, 48 + b, b, b + 20) for b in range(BITS)]))
    out.append(case(
        "logic_table_skew_drift",
        "windows of five Vref codes that move three codes a delay code (bit b at 3d - 20 + b .. 3d - 16 + b, "
        "where that lies in the DAC's range): each bit passes at its acquisition code at a delay code or "
        "two only, and no two bits at the same ones, yet every bit has its whole window at every delay code "
        "7..24 (m(d) = 5 there, centre 15.5): no common eye must stay clear and the eye train to its centre",
        [[[[max(0, 3 * d - 20 + b), min(CODES - 1, 3 * d - 16 + b)]]
          if 3 * d - 16 + b >= 0 and 3 * d - 20 + b <= CODES - 1 else [] for d in range(DELAYS)]
         for b in range(BITS)]))
    out.append(case(
        "logic_table_skew_split",
        "eyes skewed so that no delay code is common to all bits: bits 0..3 open over delay codes 2..13, bits "
        "4..7 over 17..28 (Vref 12..50): the flag no common eye must be raised; at the fallback delay code "
        "15 no bit passes, so all eight end flagged",
        [flat(12, 50, 2, 13) if b < 4 else flat(12, 50, 17, 28) for b in range(BITS)],
        expect_no_common=True, expect_flagged_bits=list(range(BITS))))
    out.append(case(
        "logic_table_skew_one_out",
        "eyes skewed so that no delay code is common to all bits: bits 0..6 open over delay codes 4..22, bit 7 "
        "only over 25..31 (Vref 12..50): the flag no common eye must be raised; at the fallback delay code 15 "
        "bit 7 fails and ends flagged, the other seven train there",
        [flat(12, 50, 4, 22) if b < 7 else flat(12, 50, 25, 31) for b in range(BITS)],
        expect_no_common=True, expect_flagged_bits=[7]))
    out.append(case(
        "logic_table_no_run",
        "windows 40..50 on every bit, flat over delay codes 4..27, with sparse errors (1/128 a decision) "
        "eight Vref codes deep either side (32..39 and 51..58): acquisition's first code, 32, and the delay "
        "loop's probes there read passes often, so that the loop can measure no centre run at all; a "
        "training that finds none must end flagged, one that finds the run trains to its centre (15.5)",
        [flat(40, 50, 4, 27) for _ in range(BITS)], edge=(EDGE_RATE, {"vref": 8, "delay": 0})))
    out.append(case(
        "logic_table_no_run_late",
        "the windows and sparse errors of logic_table_no_run (40..50, 1/128 a decision eight codes deep on "
        "either side) over delay codes 18..31 only (centre 24.5, the run touching code 31): a training that "
        "finds no centre run must end flagged, and the fallback delay code 15 fails there",
        [flat(40, 50, 18, 31) for _ in range(BITS)], edge=(EDGE_RATE, {"vref": 8, "delay": 0})))
    out.append(case(
        "logic_table_retrain_flat",
        "the flat eye of logic_table_flat24 (codes 8..55 over delay codes 4..27), trained twice: the second "
        "training, started over the bus with no reset after the first ends, must give the same codes and "
        "flags",
        [flat(8, 55, 4, 27) for _ in range(BITS)], retrain=True))
    out.append(case(
        "logic_table_retrain_edge_lens",
        f"{SHAPES['lens'][1]}, with sparse errors at its Vref and delay edges (1/128 a decision), trained "
        "twice with no reset between: both trainings must give the same codes and flags",
        shape_lens(), edge=(EDGE_RATE, 1), retrain=True))
    windows = [flat(10, 50, 3, 28) for _ in range(BITS)]
    stuck = [None, 0, 1, None, None, None, None, None]
    invert = [False] * BITS
    invert[5] = True
    noise = [False] * BITS
    noise[6] = True
    out.append(case(
        "logic_table_dead_mix",
        "dead bits beside live ones: bit 1 stuck at 0, bit 2 stuck at 1, bit 5 inverted (every decision "
        "flipped), bit 6 noise; bits 0, 3, 4 and 7 flat 10..50 over delay codes 3..28: the four dead bits "
        "must end flagged, the four live ones trained",
        windows, stuck=stuck, noise=noise, invert=invert))
    stuck = [None, None, None, 1, None, None, None, 0]
    invert = [True] + [False] * 7
    noise = [False] * BITS
    noise[4] = True
    out.append(case(
        "logic_table_dead_mix_b",
        "dead bits beside live ones at other places: bit 0 inverted, bit 3 stuck at 1, bit 4 noise, bit 7 "
        "stuck at 0; bits 1, 2, 5 and 6 flat 10..50 over delay codes 3..28: the four dead bits must end "
        "flagged, the four live ones trained",
        windows, stuck=stuck, noise=noise, invert=invert))
    return out


# ---- the cases by class (logic_class_<class>_<variant>) -------------------------------------------

CLASS_EDGE = (1 / 120, {"vref": 2, "delay": 1})     # sparse failing points around the eye
CLASS_EDGE_TEXT = ("sparse errors around it: the failing points within 2 Vref codes of a window at the same "
                   "delay code, or 1 delay code beyond it at the same Vref code, err at 1/120 a decision (a "
                   "64-bit count then reads a pass 59 % of the time), every other failing point at 1/4")


def class_lens():
    """Every bit a lens over delay codes 4..27, up to 24 codes either side of its centre (30..33)."""
    return [lens(30 + b % 4, 24, 4, 27) for b in range(BITS)]


def narrow_lens(centre, d0, d1, least=6, most=10):
    """A window of `least` codes at delay codes d0 and d1 widening to `most` at their middle (most - least
    times sqrt(1 - x^2), rounded, more), about `centre`, closed elsewhere."""
    out = []
    mid, half = (d0 + d1) / 2, (d1 - d0) / 2
    for d in range(DELAYS):
        if not d0 <= d <= d1:
            out.append([])
            continue
        x = (d - mid) / half
        width = least + int(round((most - least) * math.sqrt(max(0.0, 1 - x * x))))
        lo = centre - (width - 1) // 2
        out.append([[lo, lo + width - 1]])
    return out


def with_notch(per_delay, d0, d1, depth):
    """The same windows with their upper edge lowered by `depth` codes at delay codes d0..d1 (a notch in
    one side of the eye)."""
    out = []
    for d, runs in enumerate(per_delay):
        out.append([[lo, hi - depth] if d0 <= d <= d1 and hi - depth >= lo else [lo, hi] for lo, hi in runs])
    return out


def band_windows():
    """Flat windows 10..50 over delay codes 4..27 on every bit (bit 3's band lies in its window)."""
    return [flat(10, 50, 4, 27) for _ in range(BITS)]


def class_cases():
    """The cases by class of eye (module docstring); each about gives the sweep's centre."""
    out = []
    out.append(case(
        "logic_class_sparse_edge_lens",
        "sparse failing regions about a plain lens eye: every bit a lens over delay codes 4..27, up to 24 "
        f"codes either side of its centre (30..33); {CLASS_EDGE_TEXT}; the sweep's centre is delay 15.5",
        class_lens(), edge=CLASS_EDGE))
    out.append(case(
        "logic_class_sparse_edge_narrow",
        "sparse failing regions about a narrow-Vref eye: bit b's window 6 codes wide at delay codes 4 and 27 "
        "and 10 at their middle, about Vref code 8 + 7 b, closed elsewhere; "
        f"{CLASS_EDGE_TEXT}; the sweep's centre is delay 15.5 (windows of 10 codes over 10..21)",
        [narrow_lens(8 + 7 * b, 4, 27) for b in range(BITS)], edge=CLASS_EDGE))
    out.append(case(
        "logic_class_sparse_edge_notch",
        "sparse failing regions about a non-convex eye: the lens of logic_class_sparse_edge_lens with a notch "
        "in its upper side, every bit's upper edge 10 codes lower at delay codes 11..14; "
        f"{CLASS_EDGE_TEXT}; the sweep's centre moves beside the notch: the widest minimum (47 codes) runs "
        "over delay codes 15..19 only, centre 17 (the lens alone: 12..19, centre 15.5)",
        [with_notch(w, 11, 14, 10) for w in class_lens()], edge=CLASS_EDGE))
    for rate, text in ((1 / 100, "1/100 (a 64-bit count then reads a pass 53 % of the time)"),
                       (1 / 400, "1/400 (a 64-bit count then reads a pass 85 % of the time)")):
        out.append(case(
            f"logic_class_sparse_band_r{round(1 / rate)}",
            "a sparse band inside a window: every bit flat 10..50 over delay codes 4..27, and on bit 3 the "
            f"Vref codes 24..26 at every one of those delay codes err at {text}, the other failing points at "
            "1/4; the band's points fail in the sweep, so bit 3's Vref centre is that of the longest run "
            "beside the band, 38.5 (27..50, the run 10..23 below it shorter), not the window's middle 30; the "
            "delay centre is 15.5",
            band_windows(), sparse_bands=[{"bit": 3, "vref": [24, 26], "delay": [4, 27], "error_rate": rate}]))
    out.append(case(
        "logic_class_trim_ends_first",
        "an eye at the trim's first codes: bit b's window 10 + 2 b .. 44 + b at delay codes 0..10 (narrower "
        "than the DAC's range, so the setting stays 0), closed elsewhere: the sweep's centre is delay 5, its "
        "run touching code 0, eye cut raised",
        [flat(10 + 2 * b, 44 + b, 0, 10) for b in range(BITS)], expect_setting=0))
    out.append(case(
        "logic_class_trim_ends_last",
        "an eye at the trim's last codes: bit b's window 10 + 2 b .. 44 + b at delay codes 21..31 (narrower "
        "than the DAC's range, so the setting stays 0), closed elsewhere: the sweep's centre is delay 26, its "
        "run touching code 31, eye cut raised",
        [flat(10 + 2 * b, 44 + b, 21, 31) for b in range(BITS)], expect_setting=0))
    out.append(case(
        "logic_class_lost_clock_top",
        "a lost clock at the top codes, wclk stopped there: at setting 0 the trim loses the clock at delay "
        "codes 28..31 (lost_codes: every point there fails, and wclk stops while such a code is at the pins), "
        "the same at no other setting; every bit's full windows (0..63) run over delay codes 12..31 at every "
        "setting (narrowing over the three codes below 12), so that at setting 0 the eye ends at code 27 and "
        "does not touch 31: the training must stay at setting 0 and centre at delay 19.5 (12..27)",
        [full_eye(12, 31, b % 2) for b in range(BITS)], lost_codes=[[28, 29, 30, 31], [], [], []],
        expect_setting=0))
    stuck = [None, 1] + [None] * 6
    noise = [False] * 6 + [True, False]
    widths = [40, None, 12, 30, 20, 36, None, 16]
    out.append(case(
        "logic_class_dead_bits_stuck_noise",
        "dead bits beside live ones: bit 1 stuck at 1, bit 6 noise; the six live bits' windows of different "
        "widths about Vref code 32 (bits 0, 2, 3, 4, 5, 7: 40, 12, 30, 20, 36 and 16 codes) over delay codes "
        "3 + b mod 3 .. 26 + b mod 2: the two dead bits must end flagged, the six live ones trained; the "
        "sweep's centre is delay 15.5 (5..26, every live bit open)",
        [flat(32 - w // 2, 32 - w // 2 + w - 1, 3 + b % 3, 26 + b % 2) if w else flat(10, 50, 3, 28)
         for b, w in enumerate(widths)], stuck=stuck, noise=noise))
    noise = [False] * 4 + [True] + [False] * 3
    windows = band_windows()
    windows[3] = flat(27, 31, 4, 27)
    windows[5] = flat(36, 40, 4, 27)
    out.append(case(
        "logic_class_dead_bits_narrow_neighbours",
        "a dead bit whose neighbours have narrow windows: bit 4 noise (random bits whatever is sent), bits 3 "
        "and 5 beside it 5 codes wide (27..31 and 36..40), the other five 10..50, every live bit over delay "
        "codes 4..27: bit 4 must end flagged, the seven live ones trained; the sweep's centre is delay 15.5",
        windows, noise=noise))
    out.append(case(
        "logic_class_retrain_sparse_edge",
        f"retraining on sparse edges: the lens of logic_class_sparse_edge_lens with {CLASS_EDGE_TEXT}, trained "
        "twice with no reset between: both trainings must give the same codes and flags; the sweep's centre "
        "is delay 15.5",
        class_lens(), edge=CLASS_EDGE, retrain=True))
    return out


def main():
    for c in cases() + class_cases():
        (HERE / f"{c['name']}.json").write_text(json.dumps(c, indent=1) + "\n")
        print(f"wrote {c['name']}.json")


if __name__ == "__main__":
    main()
