"""Each slicer's lag: the centroid of its impulse sensitivity after its clock's 50 % point.

One concept: from the records of benches/model/sa_aperture.spice (rx_fe at the corner, its clocks through
the real stb_trim and clk_buf with the byte's clock load) to each slicer's lag, the model's aperture
(celsi.blockruns) and the lane's effective sampling instant (celsi.lane).

The deck forces the slicers' input, the preamp's differential output pa_p - pa_n, from bench sources: a
common mode (the preamp's own at its operating point), a small fixed pin (PIN_V, so that every decision
goes the same way and the latches' states repeat) and, in the pulsed cycles, a short differential pulse
(PULSE_V high, PULSE_EDGE_S edges, PULSE_TOP_S flat) at a fixed offset from the slicer's clock edge. The
offsets are run in PARTS block runs of the one deck side by side (part p takes every PARTS-th offset from
the p-th), each on its own schedule(part): baseline cycles, one pulsed cycle an offset, baseline cycles,
one cycle a strobe period (PERIOD_S), both slicers pulsed in the same cycles (slicer O's clock rises half
a period after E's, beyond the other's window).

For each slicer, part and cycle m (the record's clock rise nearest its anchor + m PERIOD_S):
    t_c(m)   clock's 50 % rising crossing at rx_fe's clock pin
    D        readout delay: the baseline cycles' mean time from t_c to where the regenerating pair's
             common mode (xp + xn) / 2 falls through vdd / 2
    Y(m)     xp - xn at t_c(m) + D (the regenerating pair's imbalance, still in its linear region)
    S_k      (Y(m) - Y_base) / (PULSE_V * pulse width) for the pulsed cycle m of offset k, Y_base the mean
             of the part's baseline cycles
    tau_k    the pulse's centre - t_c(m)
    lag      centroid of S over tau (both parts' offsets together): trapz(tau S) / trapz(S)
A missing or garbled record, a decision that goes the other way or an imbalance beyond LINEAR_LIMIT_V at
the readout, a baseline that spreads, a sensitivity
whose area is not positive or that the window cuts (its first or last value above EDGE_FRACTION of its
peak) fails with ApertureError: never a number.

The deck's main transient takes its largest step at 2 ps: with 5 ps, the baseline cycles read up to
0.8 mV apart at ff_n40C_1v89 as the step sequence changed from cycle to cycle, a sixth of a 2 mV pulse's
response; at 2 ps they read within 0.02 mV at tt_025C_1v80 and ff_n40C_1v89, against 14 mV of the 5 mV
pulses' largest response.
"""

import math
from pathlib import Path

import numpy as np

from celsi import waves

ROOT = Path(__file__).resolve().parent.parent
PERIOD_S = 1e-9                  # s, strobe period (clk_e and clk_o each rise once a period)
PULSE_V = 5e-3                   # V, differential pulse height at the slicers' input
PULSE_EDGE_S = 5e-12             # s, its rise and fall
PULSE_TOP_S = 10e-12             # s, its flat top; width at half height PULSE_EDGE_S + PULSE_TOP_S = 15 ps
PIN_V = -3e-3                    # V, fixed differential input that sets every decision's direction
STEP_S = 15e-12                  # s, between two offsets: the pulses tile the window (trapezoids, equal sums)
OFFSETS_S = tuple(-60e-12 + STEP_S * k for k in range(16))   # s, the pulses' centres after the clock edge
PARTS = 2                        # block runs of the one deck, side by side
BASE_CYCLES = 2                  # baseline cycles before a part's pulses, and as many after
EDGE_FRACTION = 0.1              # the window's first and last values, at most this of the peak
BASE_SPREAD = 0.05               # the baseline cycles, within this of the largest |Y - Y_base|
LINEAR_LIMIT_V = 0.2             # V, |Y| of every cycle read at most this (the latch's linear region)
SLICERS = ("e", "o")


class ApertureError(ValueError):
    """The record or the sensitivity can't give a lag."""


def schedule(part):
    """The cycles after the anchor (m = 1, 2, ...) of one part: 'base' or the index of an offset."""
    if part not in range(PARTS):
        raise ApertureError(f"no part {part!r}: the parts are 0 .. {PARTS - 1}")
    return ("base",) * BASE_CYCLES + tuple(range(part, len(OFFSETS_S), PARTS)) + ("base",) * BASE_CYCLES


RUN_S = (len(schedule(0)) + 1.3) * PERIOD_S   # s, the main transient after the anchor (the deck's tend)


def pulse_width_s():
    return PULSE_EDGE_S + PULSE_TOP_S


def pulse_corners(slicer, part, offsets=OFFSETS_S):
    """[(time expression, volts)] of one slicer's pulse source in one part: times as the deck's
    expressions of its anchor parameter (t_e or t_o, the clock's rise found by the deck's first pass)."""
    anchor = f"t_{slicer}"
    corners = [("0", 0.0)]
    for m, entry in enumerate(schedule(part), start=1):
        if entry == "base":
            continue
        centre = m * PERIOD_S + offsets[entry]
        start = centre - pulse_width_s() / 2 - PULSE_EDGE_S / 2
        for at, volts in ((start, 0.0), (start + PULSE_EDGE_S, PULSE_V),
                          (start + PULSE_EDGE_S + PULSE_TOP_S, PULSE_V),
                          (start + 2 * PULSE_EDGE_S + PULSE_TOP_S, 0.0)):
            corners.append((f"{{{anchor}+{at:.6e}}}", volts))
    return corners


def sources_text(part):
    """sa_aperture_pulses.spice of one part: the pulse sources vpe (slicer E) and vpo (slicer O), the pin."""
    lines = [f"* the slicers' input pulses of part {part} (celsi.aperture.sources_text): offsets "
             + " ".join(f"{OFFSETS_S[k] * 1e12:g}" for k in schedule(part) if k != "base")
             + " ps after each clock's 50 % point, "
             f"{PULSE_V * 1e3:g} mV, {PULSE_EDGE_S * 1e12:g} ps edges, {PULSE_TOP_S * 1e12:g} ps top",
             f".param pin_v={PIN_V:g}",
             f".csparam sa_part={part}"]
    for slicer in SLICERS:
        points = " ".join(f"{at} {volts:g}" for at, volts in pulse_corners(slicer, part))
        lines.append(f"vp{slicer} p{slicer} 0 PWL({points})")
    return "\n".join(lines) + "\n"


def probe_nodes(extracted):
    """rx_fe's inner nets xp, xn of each slicer: Magic's flat names where rx_fe is extracted, else the
    schematic's hierarchy."""
    sep = "_" if extracted else "."
    return {slicer: (f"xdut.xsa_{slicer}{sep}xp", f"xdut.xsa_{slicer}{sep}xn") for slicer in SLICERS}


def probes_text(extracted):
    """sa_aperture_probes.spice: each slicer's xp and xn copied onto the bench nodes sa_xp_E, sa_xn_E."""
    lines = ["* each slicer's regenerating pair, copied onto bench nodes (celsi.aperture.probes_text; rx_fe "
             + ("extracted" if extracted else "schematic") + ")"]
    for slicer, (xp, xn) in probe_nodes(extracted).items():
        lines.append(f"bsa_xp_{slicer} sa_xp_{slicer} 0 v=v({xp})")
        lines.append(f"bsa_xn_{slicer} sa_xn_{slicer} 0 v=v({xn})")
    return "\n".join(lines) + "\n"


def is_extracted(cells_text):
    """Whether a cells netlist holds rx_fe as Magic's flat extraction (its slicers' nets xsa_e_xp ...)."""
    start = cells_text.find(".subckt rx_fe ")
    if start < 0:
        raise ApertureError("the cells netlist has no rx_fe")
    body = cells_text[start:cells_text.find(".ends", start)]
    return "xsa_e_xp" in body


def rising(t, v, level):
    return waves.crossings(t, v, level, "rise")


def falling(t, v, level):
    return waves.crossings(t, v, level, "fall")


def cycle_edges(t, clock, vdd, anchor_s, count):
    """The clock's 50 % rising crossings nearest anchor + m PERIOD_S, m = 1 .. count; each within 20 ps."""
    rises = rising(t, clock, vdd / 2)
    if rises.size == 0:
        raise ApertureError("the clock never rises")
    out = []
    for m in range(1, count + 1):
        want = anchor_s + m * PERIOD_S
        near = rises[np.argmin(np.abs(rises - want))]
        if abs(near - want) > 20e-12:
            raise ApertureError(f"no clock rise within 20 ps of {want:g} s (nearest {near:g} s)")
        out.append(float(near))
    return np.array(out)


def sensitivity(t, clock, xp, xn, vdd, anchor_s, part, offsets=OFFSETS_S):
    """(tau_k, S_k, readout delay D) of one slicer from one part's record (arrays on one time grid)."""
    cycles = schedule(part)
    t = np.asarray(t, float)
    arrays = [np.asarray(a, float) for a in (clock, xp, xn)]
    if any(a.shape != t.shape for a in arrays) or t.size < 10:
        raise ApertureError("the record's vectors are missing, short or of unequal length")
    if not all(np.all(np.isfinite(a)) for a in [t] + arrays) or np.any(np.diff(t) <= 0):
        raise ApertureError("the record holds non-finite values or a time that does not rise")
    clock, xp, xn = arrays
    edges = cycle_edges(t, clock, vdd, anchor_s, len(cycles))
    base = [i for i, entry in enumerate(cycles) if entry == "base"]
    falls = falling(t, (xp + xn) / 2, vdd / 2)
    delays = []
    for i in base:
        after = falls[(falls > edges[i]) & (falls < edges[i] + PERIOD_S / 2)]
        if after.size == 0:
            raise ApertureError(f"the regenerating pair's common mode never falls through vdd/2 in cycle {i + 1}")
        delays.append(after[0] - edges[i])
    readout = float(np.mean(delays))
    imbalance = np.interp(edges + readout, t, xp - xn)
    base_y = imbalance[base]
    ref = float(np.mean(base_y))
    for i in range(len(cycles)):
        if np.sign(imbalance[i]) != np.sign(ref) or abs(imbalance[i]) > LINEAR_LIMIT_V:
            raise ApertureError(f"cycle {i + 1}: the imbalance {imbalance[i]:g} V against the baseline's {ref:g} V: "
                                f"not a decision that goes the same way within +-{LINEAR_LIMIT_V:g} V (linear)")
    taus, values = [], []
    for i, entry in enumerate(cycles):
        if entry == "base":
            continue
        centre = anchor_s + (i + 1) * PERIOD_S + offsets[entry]
        taus.append(centre - edges[i])
        values.append((imbalance[i] - ref) / (PULSE_V * pulse_width_s()))
    taus, values = np.array(taus), np.array(values)
    # the largest pulse response |Y - Y_base| (V) against the spread of the baselines
    largest = float(np.max(np.abs(values))) * PULSE_V * pulse_width_s() if values.size else 0.0
    spread = float(np.max(base_y) - np.min(base_y))
    if largest == 0.0 or spread > BASE_SPREAD * largest:
        raise ApertureError(f"the baseline cycles spread by {spread:g} V, against a largest pulse response of "
                            f"{largest:g} V")
    return taus, values, readout


def centroid(taus, values):
    """trapz(tau S) / trapz(S) over the offsets (s), after the checks of the module's doc."""
    taus, values = np.asarray(taus, float), np.asarray(values, float)
    if taus.ndim != 1 or taus.shape != values.shape or taus.size < 5:
        raise ApertureError("a sensitivity needs at least five offsets and as many values")
    if not (np.all(np.isfinite(taus)) and np.all(np.isfinite(values))):
        raise ApertureError("the sensitivity holds a value that is not finite")
    if np.any(np.diff(taus) <= 0):
        raise ApertureError("the offsets do not rise")
    area = float(np.trapezoid(values, taus))
    peak = float(np.max(values))
    if not area > 0 or not peak > 0:
        raise ApertureError(f"the sensitivity's area ({area:g}) is not positive: a swapped sign or input")
    if max(abs(values[0]), abs(values[-1])) > EDGE_FRACTION * peak:
        raise ApertureError("the window cuts the sensitivity: its first or last value is "
                            f"{max(abs(values[0]), abs(values[-1])) / peak:.0%} of its peak")
    return float(np.trapezoid(taus * values, taus)) / area


def check_parts(printed):
    """The part numbers that the runs printed (sa_part), in the parts' order: each run must be its own part."""
    if list(printed) != list(range(PARTS)):
        raise ApertureError(f"the runs printed parts {list(printed)}, not 0 .. {PARTS - 1} in order")


def lags(records, vdd):
    """{slicer: (lag s, readout delay s, taus, values)} from the parts' sa_aperture records: records is
    [(data, anchors)] in the parts' order, data a record (waves.read_wrdata's dict), anchors {slicer: s}."""
    if len(records) != PARTS:
        raise ApertureError(f"{len(records)} records for the {PARTS} parts")
    out = {}
    for slicer in SLICERS:
        xp, xn = f"sa_xp_{slicer}", f"sa_xn_{slicer}"
        taus, values, readouts = [], [], []
        for part, (data, anchors) in enumerate(records):
            names = ["time", f"v(clk_{slicer})", f"v({xp})", f"v({xn})"]
            missing = [name for name in names if name not in data]
            if missing:
                raise ApertureError(f"part {part}: the record lacks {', '.join(missing)}")
            if slicer not in anchors or not math.isfinite(anchors[slicer]):
                raise ApertureError(f"part {part}: no anchor for slicer {slicer.upper()}")
            found = sensitivity(data["time"], data[f"v(clk_{slicer})"], data[f"v({xp})"], data[f"v({xn})"],
                                vdd, anchors[slicer], part)
            taus.append(found[0])
            values.append(found[1])
            readouts.append(found[2])
        taus, values = np.concatenate(taus), np.concatenate(values)
        order = np.argsort(taus)
        out[slicer] = (centroid(taus[order], values[order]), float(np.mean(readouts)), taus[order], values[order])
    return out


def effective_offsets(clock_offsets_s, lags_s):
    """{(bit, slicer): offset at the effective instant} = the clock's 50 % offset + that slicer's lag."""
    out = {}
    for (bit, slicer), offset in clock_offsets_s.items():
        if slicer not in lags_s:
            raise ApertureError(f"no lag for slicer {slicer.upper()}")
        if not (math.isfinite(offset) and math.isfinite(lags_s[slicer])):
            raise ApertureError(f"bit {bit} slicer {slicer.upper()}: an offset or lag that is not finite")
        out[(bit, slicer)] = offset + lags_s[slicer]
    return out


def worst(offsets_s):
    """(|offset| s, bit, slicer) of the largest |offset|; the first of equals in the given order."""
    if not offsets_s:
        raise ApertureError("no offsets")
    (bit, slicer), value = max(offsets_s.items(), key=lambda item: abs(item[1]))
    return abs(value), bit, slicer
