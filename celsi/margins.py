"""The link model's margins: the bathtub (error rate against sampling phase) and the margin scan (error
counts over Vref code x strobe delay code), with points of the transistor lane beside them.

One concept: how far the trained codes sit from where the receiver starts to fail.

Bathtub. For decisions i = 1 .. N of one data bit, x_i(phi) the model's noise-free slicer input (the
preamp's output z, V) at the decision instant phi after the launch edge of the bit it decides, b_i that
bit, theta_i = pa_gain sa_offset of the slicer that makes it (V), sigma_n = pa_gain noise_in_rms_v (V)
and sigma_j = jitter_rms_s (s), the model's decision q = [x + pa_gain n > theta] errs with

    p_i(phi) = integral Q(s_i (x_i(phi + t) - theta_i) / sigma_n) g(t; sigma_j) dt,   s_i = 2 b_i - 1
    BER(phi) = (1 / N) sum_i p_i(phi)

Q the Gaussian tail, g the Gaussian density of the jitter. The integral is a sum over the phase grid
(step h): t_k = k h, |k| <= ceil(JITTER_REACH sigma_j / h), weights g(t_k) normalised to 1; x_i beyond
the grid's ends is held at its end values. Everything is summed in logarithms (scipy's log_ndtr), so the
rate reaches far below what any count could. It is an estimate: the model's ISI from one PRBS7 period
(127 patterns a bit), with the noise and jitter taken as Gaussian with unbounded tails.

Opening at a rate: the run of phases around a given instant where BER < target, its ends interpolated
linearly in log10 BER between grid points. The worst bit is the one with the narrowest opening.

Margin scan: celsi.model's sweep (celsi.training.model_sweeps) gives each bit's error count E_i[v, d]
over one PRBS7 period at Vref code v = 0..63 and delay code d = 0..31:
    failing_bits[v, d] = number of bits i with E_i[v, d] > 0
    worst_errors[v, d] = max over i of E_i[v, d]
edge_points picks transistor-lane points on one bit's sweep: the trained point and, at the trained Vref
code and at Vref codes 0 and 63, the last passing delay code before the first failing one from the
trained delay code on (towards code 0 first), and that failing code; at the trained Vref code also two
and four codes further inside.

    python3 -m celsi.margins points --blocks BLOCKS --out build/margins   runs the lane points
    python3 -m celsi.margins plot --blocks BLOCKS --points build/margins --out docs/img --run "COMMAND at commit HASH"

BLOCKS is a run folder of the bench blocks (params.json, training.json, header.spice, cells.spice); --run
names the run that made it in the titles, by its command and commit (celsi.ngspice.run_name: a commit's
hash and no machine path; make margins reads the commit that the run's folder records).
"""

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, logsumexp

from celsi.figures import fit_title, save_with_note

UI_S = 500e-12
VREF_CODES = 64
DELAY_CODES = 32
BITS = 8
JITTER_REACH = 10.0           # jitter integral over +-10 sigma_j: Q(10) = 7.6e-24, below the plots' floor
PHASE_STEP_S = 0.5e-12        # the bathtub's phase grid
TARGET_LOG10 = -12.0          # the opening is read at an error rate of 1e-12
LANE_BIT = 0                  # the transistor points run data bit 0 with the other seven as its loads
INSIDE_STEPS = (2, 4)         # inside points: delay codes this far in from the model's edge, at the trained Vref
POINT_WORKERS = 3             # lane points at a time (one ngspice thread and about 1.5 GB each)
POINT_FILE = "point.json"


class MarginError(ValueError):
    """A margin's input is missing, garbled or not physical, or an opening cannot be read."""


def _finite(values, what, ndim):
    array = np.asarray(values, dtype=float) if values is not None else None
    if array is None or array.ndim != ndim or array.size == 0 or not np.all(np.isfinite(array)):
        raise MarginError(f"{what}: a non-empty finite {ndim}-D array is expected")
    return array


def _positive(value, what, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise MarginError(f"{what}: a finite number {'>= 0' if allow_zero else '> 0'} is expected, got {value!r}")
    return float(value)


# ---- the bathtub ----------------------------------------------------------------------------------

def bathtub(samples_v, sent, threshold_v, noise_rms_v, jitter_rms_s, step_s):
    """log10 BER(phi) (module docstring) at each phase of the grid.

    samples_v: (N, P) noise-free slicer input (V) of N decisions at P phases step_s apart; sent: (N,) the
    bit (0/1) each decision should give; threshold_v: a number or (N,) (V); noise_rms_v > 0 (V) at the
    slicer input; jitter_rms_s >= 0 (s). Returns (P,) floats."""
    x = _finite(samples_v, "samples", 2)
    bits = np.asarray(sent)
    if bits.shape != (x.shape[0],) or bits.dtype.kind not in "biu" or np.any((bits != 0) & (bits != 1)):
        raise MarginError(f"sent: {x.shape[0]} bits of 0 and 1 are expected, one a decision")
    theta = np.broadcast_to(np.asarray(threshold_v, dtype=float), (x.shape[0],)) \
        if np.ndim(threshold_v) <= 1 and np.size(threshold_v) in (1, x.shape[0]) else None
    if theta is None or not np.all(np.isfinite(theta)):
        raise MarginError("threshold: a finite number or one a decision is expected")
    sigma_n = _positive(noise_rms_v, "noise rms")
    sigma_j = _positive(jitter_rms_s, "jitter rms", allow_zero=True)
    h = _positive(step_s, "phase step")
    sign = 2.0 * bits.astype(float) - 1.0
    log_q = log_ndtr(-(sign[:, None] * (x - theta[:, None])) / sigma_n)       # (N, P): log P(err | x)
    reach = int(math.ceil(JITTER_REACH * sigma_j / h)) if sigma_j > 0 else 0
    k = np.arange(-reach, reach + 1)
    log_w = -0.5 * (k * h / sigma_j) ** 2 if sigma_j > 0 else np.zeros(1)
    log_w -= logsumexp(log_w)
    columns = np.arange(x.shape[1])
    total = np.full(x.shape, -np.inf)
    for shift, weight in zip(k.tolist(), log_w.tolist()):
        total = np.logaddexp(total, weight + log_q[:, np.clip(columns + shift, 0, x.shape[1] - 1)])
    return (logsumexp(total, axis=0) - math.log(x.shape[0])) / math.log(10.0)


def opening(phases_s, log10_rate, around_s, target_log10=TARGET_LOG10):
    """(left, right) (s): the ends of the run of phases around around_s where log10 BER < target, each
    interpolated linearly in log10 BER. MarginError where the rate at around_s is not below the target
    or the run reaches an end of the grid (the opening is then not inside the bathtub)."""
    phi = _finite(phases_s, "phases", 1)
    rate = _finite(log10_rate, "log10 error rate", 1)
    if rate.shape != phi.shape or np.any(np.diff(phi) <= 0):
        raise MarginError("phases must rise, one log10 rate a phase")
    if not phi[0] <= around_s <= phi[-1]:
        raise MarginError(f"{around_s * 1e12:.1f} ps lies outside the phases")
    below = rate < target_log10
    i = int(np.clip(np.searchsorted(phi, around_s), 0, phi.size - 1))
    if not below[i]:
        raise MarginError(f"the error rate at {phi[i] * 1e12:.1f} ps is 1e{rate[i]:.1f}, not below 1e{target_log10:g}")
    lo, hi = i, i
    while lo > 0 and below[lo - 1]:
        lo -= 1
    while hi < phi.size - 1 and below[hi + 1]:
        hi += 1
    if lo == 0 or hi == phi.size - 1:
        raise MarginError("the opening reaches an end of the phases: widen them")

    def cross(a, b):                  # a below the target, b not
        return phi[a] + (target_log10 - rate[a]) * (phi[b] - phi[a]) / (rate[b] - rate[a])
    return float(cross(lo, lo - 1)), float(cross(hi, hi + 1))


def worst(openings):
    """Index of the narrowest opening of a list of (left, right) (s); the first on a tie."""
    if openings is None or len(openings) == 0:
        raise MarginError("no openings to compare")
    widths = []
    for n, pair in enumerate(openings):
        if pair is None or len(pair) != 2 or not all(math.isfinite(v) for v in pair) or pair[1] <= pair[0]:
            raise MarginError(f"opening {n}: (left, right) with right > left is expected, got {pair!r}")
        widths.append(pair[1] - pair[0])
    return int(np.argmin(widths))


def model_bathtub(m, bit, vref_code, delay_code, phases_s, settle_bits=None):
    """log10 BER of one data bit of the link model m at vref_code and delay_code, at phases_s (s): each
    decision's instant after the launch edge of the bit it decides (celsi.model's sampling_instant_s
    axis), each bit kept on the slicer that decides it at delay_code.

    The bits: the bit's own PRBS7 (celsi.training's seed), the PERIOD bits after settle_bits counted
    (those of model_sweeps), three more sent after them so that the last ones' far side is the stream's.
    Returns (log10 BER (P,), {"e": instant, "o": instant} (s) of the decisions at delay_code)."""
    from celsi import prbs, training
    settle = training.SETTLE_BITS if settle_bits is None else settle_bits
    phases = _finite(phases_s, "phases", 1)
    if phases.size < 2 or not np.allclose(np.diff(phases), phases[1] - phases[0], rtol=1e-6, atol=0):
        raise MarginError("phases: an even grid of two points or more is expected")
    sent = prbs.prbs7(settle + prbs.PERIOD + 3, training.SEEDS[bit])
    z = m.slicer_record(bit, sent, [vref_code])[0]
    grid = np.arange(z.size) * m.dt                                   # s, tau from sent[0]'s launch
    decided = np.arange(settle, settle + prbs.PERIOD)
    tau, is_e = m.decision_instants(bit, delay_code, decided)
    shift = m.pa_delay + m.skews_s[bit]                               # real instant = effective + shift
    samples = np.interp(decided[:, None] * UI_S + (phases[None, :] - shift), grid, z)
    theta = m.gain * np.where(is_e, m.sa_offset["e"], m.sa_offset["o"])
    rate = bathtub(samples, sent[decided], theta, m.gain * m.noise_v, m.jitter_s, phases[1] - phases[0])
    instants = tau - decided * UI_S + shift
    return rate, {"e": float(instants[is_e][0]), "o": float(instants[~is_e][0])}


# ---- the margin scan ------------------------------------------------------------------------------

def _sweeps(sweeps):
    from celsi import training
    if sweeps is None or len(sweeps) == 0:
        raise MarginError("no sweeps")
    try:
        return np.array([training._check_sweep(s, f"sweep of bit {n}") for n, s in enumerate(sweeps)])
    except training.TrainingError as error:
        raise MarginError(str(error)) from None


def failing_bits(sweeps):
    """Number of bits with errors at each (Vref code, delay code): int [64, 32]."""
    return np.count_nonzero(_sweeps(sweeps) > 0, axis=0)


def worst_errors(sweeps):
    """The largest error count over the bits at each (Vref code, delay code): int [64, 32]."""
    return _sweeps(sweeps).max(axis=0)


def edge_points(sweep, delay_code, vref_code):
    """[(label, delay code, Vref code)]: the trained point, then at vref_code, 0 and 63 the last passing
    delay code before the first failing one ("edge") and that code ("outside"), searched from delay_code
    towards code 0, else towards 31, and at vref_code the codes INSIDE_STEPS further in from the edge
    ("inside") that lie between it and the trained code; a Vref code where the trained delay code fails
    or no delay code fails gives none."""
    errors = _sweeps([sweep])[0]
    for value, top, what in ((delay_code, DELAY_CODES, "delay"), (vref_code, VREF_CODES, "Vref")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < top:
            raise MarginError(f"trained {what} code {value!r}: a whole number 0 .. {top - 1}")
    if errors[vref_code, delay_code] != 0:
        raise MarginError(f"the trained point (delay {delay_code}, Vref {vref_code}) fails on the model")
    points = [("trained", int(delay_code), int(vref_code))]
    for vref in dict.fromkeys((int(vref_code), 0, VREF_CODES - 1)):
        if errors[vref, delay_code] != 0:
            continue
        for step in (-1, 1):
            d = delay_code
            while 0 <= d + step < DELAY_CODES and errors[vref, d + step] == 0:
                d += step
            if 0 <= d + step < DELAY_CODES:
                points += [("edge", d, vref), ("outside", d + step, vref)]
                if vref == vref_code:
                    points += [("inside", d - k * step, vref) for k in INSIDE_STEPS
                               if 0 < (delay_code - (d - k * step)) * -step]
                break
    return points


# ---- the transistor lane's points -----------------------------------------------------------------

def run_point(folder, cells, header, delay_code, vref_code, words=None):
    """Data bit LANE_BIT of the transistor lane at one (delay code, Vref code), the other seven bits as
    its loads on the shared nets (benches/loads/bit_loads.spice, as in the lane's parts), one ngspice
    thread in folder: its deserialised words against the sent PRBS7 (celsi.lane's compare). Writes and
    returns the point's record (POINT_FILE)."""
    from celsi import lane, ngspice, prbs, waves
    words = lane.WORDS if words is None else words
    folder = Path(folder)
    _, corner = lane.design_header(header)
    vdd = ngspice.CORNERS[corner].vdd
    others = [bit for bit in range(BITS) if bit != LANE_BIT]
    streams = lane.prepare(folder, cells, header, vdd, [vref_code], delay_code, words, [LANE_BIT], others)
    started = time.monotonic()
    log = ngspice.run(folder / "lane.spice", folder)
    wall_s = time.monotonic() - started
    data = waves.read_wrdata(folder / "lane.dat")
    waves.need(data, ["time", *lane.vectors([LANE_BIT])])
    errors, checked = prbs.compare(streams[LANE_BIT][:prbs.PERIOD], lane.received_words(data, LANE_BIT, vdd))
    record = {"bit": LANE_BIT, "delay_code": int(delay_code), "vref_code": int(vref_code), "corner": corner,
              "bit_errors": errors, "bits_checked": checked, "bits_simulated": words * lane.WORD_BITS,
              "loaded_bits": others, "cells": str(cells), "header": str(header), "wall_s": wall_s,
              **lane.solver_counts(log)}
    (folder / POINT_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_point(folder):
    """A lane point's record, checked: MarginError where it is missing or garbled."""
    path = Path(folder) / POINT_FILE
    if not path.is_file():
        raise MarginError(f"{folder}: no {POINT_FILE} (the point did not run or did not finish)")
    try:
        record = json.loads(path.read_text())
        errors, checked = record["bit_errors"], record["bits_checked"]
        delay, vref = record["delay_code"], record["vref_code"]
    except (ValueError, KeyError, TypeError) as error:
        raise MarginError(f"{path}: garbled ({error})") from None
    for value, what in ((errors, "bit_errors"), (checked, "bits_checked"), (delay, "delay_code"), (vref, "vref_code")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MarginError(f"{path}: {what} {value!r} is no whole number >= 0")
    if checked == 0 or errors > checked or delay >= DELAY_CODES or vref >= VREF_CODES:
        raise MarginError(f"{path}: {errors} errors of {checked} bits at delay {delay}, Vref {vref} is not a count")
    return record


def need_folder(path, what):
    """MarginError where path, or the nearest of its parents that exists, is not a folder (a file there:
    the folders under it can't be made); a path not there yet is made later."""
    path = Path(path)
    for where in (path, *path.parents):
        if where.exists() or where.is_symlink():
            if not where.is_dir():
                raise MarginError(f"{what} {path} is a file, not a folder" if where == path else
                                  f"{what} {path}: its parent {where} is a file, not a folder")
            return path
    return path


def point_folder(root, delay_code, vref_code):
    return Path(root) / f"d{delay_code:02d}_v{vref_code:02d}"


# ---- the blocks run's parts ------------------------------------------------------------------------

def blocks_run(folder):
    """(model, trained codes {delay_code, vref_codes, delay_centre, vref_centres}, corner) of a run folder
    of the bench blocks: its params.json and training.json."""
    from celsi import model, params
    folder = Path(folder)
    try:
        p = params.load(folder / "params.json")
        m = model.LinkModel(p)
    except (params.ParamsError, model.ModelError) as error:
        raise MarginError(str(error)) from None
    path = folder / "training.json"
    if not path.is_file():
        raise MarginError(f"{folder}: no training.json")
    try:
        found = json.loads(path.read_text())
        trained = {name: found[name] for name in ("delay_code", "vref_codes", "delay_centre", "vref_centres")}
    except (ValueError, KeyError, TypeError) as error:
        raise MarginError(f"{path}: garbled ({error})") from None
    # the trim's setting that the training chose (a training.json from before the setting: setting 0)
    try:
        m.select_setting(found.get("setting", 0))
    except model.ModelError as error:
        raise MarginError(f"{path}: garbled setting ({error})") from None
    codes = [trained["delay_code"]] + (list(trained["vref_codes"]) if isinstance(trained["vref_codes"], list) else [])
    tops = [DELAY_CODES] + [VREF_CODES] * BITS
    centres = trained["vref_centres"] if isinstance(trained["vref_centres"], list) else []
    if len(codes) != 1 + BITS or len(centres) != BITS \
            or any(isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < top for c, top in zip(codes, tops)) \
            or any(c is not None and not isinstance(c, (int, float)) for c in [trained["delay_centre"], *centres]):
        raise MarginError(f"{path}: garbled trained codes or centres ({trained})")
    return m, trained, p.corner["name"]


# ---- the plots: bathtub.png and margin_scan.png ---------------------------------------------------

def plot_bathtub(m, trained, png, corner, run):
    """The link model's bathtub of each data bit at the trained codes (model_bathtub): log10
    error rate against the decision instant after the decided bit's launch edge, the worst bit (the
    narrowest opening at 1e-12) drawn heavy. Returns the figures it shows."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from celsi import prbs, training
    shift = m.pa_delay
    phases = np.arange(m.crossing_s + shift - 0.25 * UI_S, m.crossing_s + shift + 1.25 * UI_S,
                       PHASE_STEP_S)
    curves, openings, instants = [], [], None
    for bit in range(BITS):
        rate, instants = model_bathtub(m, bit, trained["vref_codes"][bit], trained["delay_code"], phases)
        curves.append(rate)
        openings.append(opening(phases, rate, instants["e"]))
    worst_bit = worst(openings)
    left, right = openings[worst_bit]
    floor = -18.0
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for bit, rate in enumerate(curves):
        if bit != worst_bit:
            axes.plot(phases * 1e12, np.maximum(rate, floor), linewidth=0.7, alpha=0.6, label=f"bit {bit}")
    axes.plot(phases * 1e12, np.maximum(curves[worst_bit], floor), color="black", linewidth=1.8,
              label=f"bit {worst_bit} (worst)")
    axes.axhline(TARGET_LOG10, color="tab:gray", linewidth=0.8, linestyle="--")
    for slicer, style in (("e", "-"), ("o", ":")):
        axes.axvline(instants[slicer] * 1e12, color="tab:red", linewidth=0.9, linestyle=style,
                     label=f"trained instant, slicer {slicer.upper()} ({instants[slicer] * 1e12:.1f} ps)")
    axes.set_ylim(floor - 0.5, 0.5)
    axes.set_xlabel("decision instant after the decided bit's launch edge (ps)")
    axes.set_ylabel("log10 error rate (model estimate)")
    axes.legend(loc="upper center", fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    fit_title(axes, f"bathtub of the link model at the trained codes (delay {trained['delay_code']}, "
                    f"Vref {'/'.join(str(c) for c in sorted(set(trained['vref_codes'])))}), {corner}\n"
                    f"model estimate; run: {run}", 8)
    summary = {"worst_bit": worst_bit, "opening_ps": (right - left) * 1e12, "left_ps": left * 1e12,
               "right_ps": right * 1e12, "instant_e_ps": instants["e"] * 1e12, "instant_o_ps": instants["o"] * 1e12,
               "margin_left_ps": (min(instants.values()) - left) * 1e12,
               "margin_right_ps": (right - max(instants.values())) * 1e12,
               "noise_mv": m.noise_v * 1e3, "jitter_ps": m.jitter_s * 1e12,
               "openings_ps": [(b - a) * 1e12 for a, b in openings]}
    save_with_note(figure, png,
                f"Model (celsi.model on the run's params.json), an estimate: the ISI of {prbs.PERIOD} PRBS7 bits a data "
                f"bit (after {training.SETTLE_BITS}) at each instant,\nwith the model's Gaussian input noise "
                f"{summary['noise_mv']:.3f} mV rms (preamp .noise) and jitter {summary['jitter_ps']:.2f} ps rms (the "
                f"strobe path's supply sensitivity x 5 mV rms of supply\nnoise, assumed), tails unbounded; drawn "
                f"down to 1e{floor:g}. Worst bit {worst_bit}: open {summary['opening_ps']:.0f} ps at 1e-12, the trained "
                f"instants {summary['margin_left_ps']:.0f} / {summary['margin_right_ps']:.0f} ps inside its walls.",
                bottom=0.1)
    return summary


def plot_margin_scan(sweeps, trained, points, png, corner, run):
    """The model's margin scan (failing_bits of the sweeps) over delay code and Vref code
    with the trained point and the sweep's centre, and bit LANE_BIT's own sweep with the transistor lane's
    points [(label, record)] (read_point) beside it. Returns the figures it shows."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import BoundaryNorm, ListedColormap
    from celsi import prbs, training
    failing = failing_bits(sweeps)
    bit = LANE_BIT
    own = np.asarray(sweeps[bit])
    extent = (-0.5, DELAY_CODES - 0.5, -0.5, VREF_CODES - 0.5)
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.6), dpi=100, sharey=True)
    colours = ListedColormap(["white"] + [plt.cm.Reds(0.25 + 0.75 * k / 8) for k in range(1, 9)])
    image = axes[0].imshow(failing, origin="lower", extent=extent, aspect="auto", cmap=colours,
                           norm=BoundaryNorm(np.arange(-0.5, 9.5), 9))
    figure.colorbar(image, ax=axes[0], ticks=range(9), label="data bits with errors (of 8)", pad=0.01)
    delay, vrefs = trained["delay_code"], trained["vref_codes"]
    axes[0].scatter([delay] * len(vrefs), vrefs, marker="x", color="tab:blue", s=30,
                    label=f"trained: delay {delay}, each bit's Vref")
    centres = [c for c in trained["vref_centres"] if c is not None]
    axes[0].scatter([trained["delay_centre"]] * len(centres), centres, marker="o", facecolors="none",
                    edgecolors="tab:green", s=40, label=f"sweep centre: delay {trained['delay_centre']:g}, each bit's Vref")
    axes[0].set_title("model: bits failing over one PRBS7 period each", fontsize=8)
    image = axes[1].imshow(np.where(own > 0, own, np.nan), origin="lower", extent=extent, aspect="auto",
                           cmap="Greys", vmin=0, vmax=max(int(own.max()), 1))
    figure.colorbar(image, ax=axes[1], label=f"model errors of bit {bit} (of {prbs.PERIOD})", pad=0.01)
    listed = []
    for number, (label, record) in enumerate(points, start=1):
        d, v, e, n = record["delay_code"], record["vref_code"], record["bit_errors"], record["bits_checked"]
        colour = "tab:green" if e == 0 else "tab:red"
        axes[1].scatter([d], [v], marker="o" if e == 0 else "s", color=colour, s=36, edgecolors="black", zorder=3)
        axes[1].annotate(str(number), (d, v), xytext=(3, 3 if v < 60 else -9), textcoords="offset points",
                         fontsize=7, color="black")
        listed.append(f"{number} {label}: delay {d}, Vref {v}: lane {e}/{n}, model {own[v, d]}/{prbs.PERIOD}")
    axes[1].text(0.97, 0.97, "\n".join(["points (errors/bits):"] + listed), transform=axes[1].transAxes,
                 fontsize=6, ha="right", va="top", bbox={"facecolor": "white", "edgecolor": "tab:gray"})
    axes[1].set_title(f"data bit {bit}: model sweep and transistor-lane points (errors/bits)", fontsize=8)
    for axis in axes:
        axis.set_xlabel("strobe delay code")
        axis.set_xlim(extent[0], extent[1])
        axis.grid(alpha=0.2)
    axes[0].set_ylabel("Vref code")
    axes[0].legend(loc="upper right", fontsize=6)
    simulated = sorted({record["bits_simulated"] for _, record in points})
    figure.suptitle(f"margin scan at {corner}: the link model's sweep (model) and the transistor lane (points)\n"
                    f"run: {run}", fontsize=8)
    save_with_note(figure, png,
                f"model: celsi.training.model_sweeps on the run's params.json, {prbs.PERIOD} bits a data bit and point "
                f"after {training.SETTLE_BITS}. Points: transistor lane (benches/lane.spice, the run's cells.spice: rx_fe "
                f"extracted by Magic, the other cells schematics; its header.spice), data bit {bit}\nwith the other seven "
                f"bits as its loads, one ngspice thread a point, {'/'.join(str(s) for s in simulated)} bits simulated, "
                f"the bits after the settling time and the aligning word compared (python3 -m celsi.margins points).",
                bottom=0.07)
    return {"points": [(label, record["delay_code"], record["vref_code"], record["bit_errors"],
                        record["bits_checked"], int(own[record["vref_code"], record["delay_code"]]))
                       for label, record in points],
            "passing_points": int(np.count_nonzero(failing == 0))}


def main(argv=None):
    """Every input is read and checked before a run starts or a PNG is drawn; a refusal is one line on
    stderr and exit 1. `points` runs edge_points of bit LANE_BIT's sweep (POINT_WORKERS at a time, one
    folder each under --out, skipping a folder whose point.json reads back); `plot` draws bathtub.png and
    margin_scan.png (plot_bathtub, plot_margin_scan) in a temporary folder and moves them into --out when both are made."""
    import shutil
    import tempfile
    from celsi import lane, ngspice, training, waves
    parser = ngspice.CommandParser(prog="python3 -m celsi.margins", description=__doc__.split("\n")[0],
                                   epilog=main.__doc__)
    parser.add_argument("action", choices=("points", "plot"))
    parser.add_argument("--blocks", required=True, help="a run folder of the bench blocks")
    parser.add_argument("--points", default="build/margins", help="the lane points' folders (plot)")
    parser.add_argument("--out", default=None, help="points: their folders (build/margins); plot: docs/img")
    parser.add_argument("--run", default="", help="plot: the command and commit of the run that made --blocks, "
                        "for the titles (a commit's hash, no machine path)")
    args = parser.parse_args(argv)
    try:
        out = Path(args.out or ("build/margins" if args.action == "points" else "docs/img"))
        need_folder(out, "--out")
        run = ngspice.run_name(args.run) if args.action == "plot" else None
        m, trained, corner = blocks_run(args.blocks)
        sweeps = training.model_sweeps(m)
        chosen = edge_points(sweeps[LANE_BIT], trained["delay_code"], trained["vref_codes"][LANE_BIT])
        if args.action == "points":
            header = ngspice.need_file(Path(args.blocks) / "header.spice", "corner header")
            cells = ngspice.need_file(Path(args.blocks) / "cells.spice", "cells netlist")
            lane.design_header(header)
            todo = []
            for _, delay, vref in chosen:
                try:
                    read_point(point_folder(out, delay, vref))
                except MarginError:
                    todo.append((delay, vref))
            with ThreadPoolExecutor(max_workers=POINT_WORKERS) as pool:
                records = list(pool.map(lambda dv: run_point(point_folder(out, *dv), cells, header, *dv), todo))
            for record in records:
                print(f"point d{record['delay_code']} v{record['vref_code']}: bit_errors = {record['bit_errors']}, "
                      f"bits_checked = {record['bits_checked']}, wall_s = {record['wall_s']:.0f}")
            return 0
        points = [(label, read_point(point_folder(args.points, delay, vref))) for label, delay, vref in chosen]
        with tempfile.TemporaryDirectory(prefix="celsi_margins_") as scratch:
            scratch = Path(scratch)
            shown = plot_bathtub(m, trained, scratch / "bathtub.png", corner, run)
            shown.update(plot_margin_scan(sweeps, trained, points, scratch / "margin_scan.png", corner, run))
            out.mkdir(parents=True, exist_ok=True)
            for png in ("bathtub.png", "margin_scan.png"):
                shutil.move(str(scratch / png), str(out / png))
    except (MarginError, ngspice.InputError, ngspice.SimulationFailed, lane.LaneError, waves.MeasurementError,
            OSError) as error:
        return ngspice.refuse("margins", error)
    for name, value in shown.items():
        print(f"{name} = {value}")
    print(f"margins: wrote bathtub.png and margin_scan.png in {out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
