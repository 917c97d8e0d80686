"""The model's block runs: the decks of benches/model at one corner, and the parameters fitted to them.

One concept: from transistor runs of the lane's blocks (through signoff's header and cells netlist) to
the parameter file of celsi.params. run_all() runs every deck in its own subfolder, in parallel, one
ngspice thread each (celsi.ngspice.run, which fails on an error line); measure() reads what they
wrote and returns the parameters; each reader below states what it takes from its deck.

Figures (all in SI units unless a name says otherwise):
- line steps (link_steps): R(k dt) = v_rx(T_r + k dt) - pad_low, F(k dt) = pad_high - v_rx(T_f + k dt),
  T_r and T_f the 50 % crossings of the ph0 and ph180 edges that launch the rise and the fall;
- crosstalk (link_xtalk): X(k dt) = v_rx(T + k dt) - v_rx(T), T each neighbour ramp's start;
- preamp (pa_fit): gain, limit, pole and delay by least squares of z = pole(limit tanh(gain
  (vin(t - delay) - offset) / limit)) against pa_p - pa_n;
- slicers (sa_offset; sa_aperture: each slicer's lag, celsi.aperture), the strobe's delays at each of the
  trim's four settings (stb_codes_*: eight codes a setting, fitted to d(code) = d0 + sum_b w_b t_b, below), its supply
  sensitivity (stb_supply), the DAC (dac_codes), the driver, pad and termination (drv_static) and the
  channel's loss (benches/blocks/chan_ac.spice through celsi.channel).
"""

import math
import os
import queue
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from celsi import aperture, channel, dac, ngspice, params, waves
from celsi.sources import pwl, stepped

ROOT = ngspice.ROOT
DECKS = ROOT / "benches" / "model"
UI_S = 500e-12
T0_S = 1e-9                              # s, the decks' first ph0 edge (benches/model/link_net.spice)
STEP_DT_S = 5e-12                        # s, grid of the step responses written to the parameters
STEP_SPAN_S = 4.5e-9                     # s, length of each step response (the line settles in it)
RISE_EDGE_S = T0_S + 2e-9                # s, link_steps: ph0 edge that launches the rise
FALL_EDGE_S = T0_S + 7e-9                # s, link_steps: ph180 edge that launches the fall
XTALK_STARTS_S = {"a_rise": 3.2e-9, "a_fall": 7.7e-9, "b_rise": 12.2e-9, "b_fall": 16.7e-9}
STB_DECKS = 8                            # runs stb_codes_0 .. 7 of the one deck stb_codes.spice
STB_CODES_PER_DECK = 4
STB_SETTINGS = params.TRIM_SETTINGS      # the trim's settings (s1 s0), two runs each
# The codes of a setting's two runs, six independent (d0 and the five bit weights of the fit) and two
# more for its residual. Each code after a run's first follows a change of one bit, the trim's top bit
# (t4) never among them, and each run ends on its largest code, so that a code that loses the clock
# leaves the codes before it measured. A change of many bits leaves the next measured rise unsettled: in
# runs at tt_025C_1v80 (schematic cells of commit 8b56927, setting 0) code 15 read 1093.0 ps after 16
# (every bit changing) against 1071.3 ps held from the start, code 24 after 8 (t4 on) 4.6 ps short and
# code 7 after 3 (t2 on) 0.6 ps long; with these codes the fit's rms residual was 1.3 ps and its
# delays at codes 15, 31, 24 and 7 within 0.3, 3.7, 2.5 and 0.6 ps of those codes held from the start
# (the codes 0 1 2 4 and 8 16 15 31 gave 7.2 ps and up to 9.7 ps).
# The second run starts at 16 (held from the start) and steps t3, t0, t1: its first change is half the top
# bit's weight, so that the long chain's larger steps (settings 2 and 3) keep a clock rise's gap within
# STB_GAP_SLACK_S of the strobe period (8 -> 24 moved clk_e by more than 400 ps at tt_025C_1v80, setting 2);
# the accuracies above are of the run 8 24 25 27, not measured again for 16 24 25 27.
STB_RUN_CODES = ((0, 1, 3, 7), (16, 24, 25, 27))
STB_FIT_MIN_CODES = 1 + params.TRIM_BITS  # codes that keep the clock, at least, for the fit
STB_LOST_FROM_S = 1.0e-9                 # s after a code is set: from here to the next code's setting (or
                                         # the record's end) clk_e must rise and fall, else it lost the clock
STB_RECORD_END_S = 11.5e-9               # s, stb_codes.spice's transient
STB_CODE_BITS = 5                        # trim code t0 .. t4 (t0 the LSB)
STB_FIRST_CODE_S = 5.25e-9               # s, stb_codes: the second code is set here, each next one 2 ns later
STB_CODE_PERIOD_S = 2e-9                 # s, stb_codes: each code's slot
STB_CODE_EDGE_S = 50e-12                 # s, edge of the code sources (behind 1 kohm in stb_net.spice)
STB_FIRST_MEASURED = 1                   # strobe rise (0 = the first, at 2 ns) of a deck's first code
STB_RISES_PER_CODE = 2                   # strobe rises between two codes' measured launches (2 ns)
MIN_PATH_S = 0.3e-9                      # s, the strobe path's delay is more than this at any corner
STB_GAP_SLACK_S = 0.4e-9                 # s, a clock rise's gap to the one before may differ from the strobe
                                         # period by this much across a code change (strobe_delays)
SUPPLY_RISES_APART = 3                   # stb_supply: rises between its two measured launches (3 ns)
SUPPLY_STEP_V = 0.02                     # V, stb_supply: vdd_rx at vdd -/+ this
SUPPLY_NOISE_RMS_V = 0.005               # V rms, the supply noise the model assumes on the strobe path
SUPPLY_CODE = 16                         # trim code of stb_supply

# Run name -> the deck it runs (chan_ac is the channel's own deck; the eight stb_codes runs share one deck,
# each with its own code sources, and so do the sa_aperture runs, each with its own pulses).
STB_RUNS = [f"stb_codes_{deck}" for deck in range(STB_DECKS)]       # run k: setting k // 2, codes
                                                                    # STB_RUN_CODES[k % 2]
# the slicers' lags: one deck in aperture.PARTS runs, each with its share of the offsets (celsi.aperture)
APERTURE_RUNS = [f"sa_aperture_{part}" for part in range(aperture.PARTS)]
RUNS = {name: DECKS / f"{name}.spice" for name in
        ["link_steps", "link_xtalk", "pa_fit", "pa_ac", "sa_offset", "drv_static",
         "dac_codes", "stb_supply"]}
RUNS.update({name: DECKS / "stb_codes.spice" for name in STB_RUNS})
RUNS.update({name: DECKS / "sa_aperture.spice" for name in APERTURE_RUNS})
RUNS["chan_ac"] = channel.AC_DECK
# The longest first, so that a pool of a few workers ends soonest.
ORDER = APERTURE_RUNS + STB_RUNS + ["stb_supply", "link_xtalk", "pa_fit", "link_steps", "dac_codes",
                    "sa_offset", "pa_ac", "drv_static", "chan_ac"]


class BlockRunError(RuntimeError):
    """A block run failed, or what it wrote cannot give a parameter."""


def deck_label(name):
    return str(RUNS[name].relative_to(ROOT))


def stb_run(name):
    """(setting, codes) of a stb_codes run."""
    if name not in STB_RUNS:
        raise BlockRunError(f"{name!r} is not a stb_codes run")
    k = STB_RUNS.index(name)
    return k // len(STB_RUN_CODES), STB_RUN_CODES[k % len(STB_RUN_CODES)]


def trim_sources(codes, setting):
    """stb_codes_trim.spice of a stb_codes run: the sources Vtrim0 .. 4 of the codes (a sequence of
    STB_CODES_PER_DECK trim codes, in order) and Vset0, Vset1 of the trim's setting (0 .. 3, s0 its LSB).

    codes[0] holds from t = 0, and codes[j] (j >= 1) from STB_FIRST_CODE_S + 2 (j - 1) ns, each code bit
    stepping in STB_CODE_EDGE_S; a bit that never changes is one level. The setting holds throughout,
    s0 and s1 at 0 or vdd.
    """
    codes = list(codes) if isinstance(codes, (list, tuple)) else None
    if codes is None or len(codes) != STB_CODES_PER_DECK or \
            not all(isinstance(c, int) and not isinstance(c, bool) and 0 <= c < 2 ** STB_CODE_BITS for c in codes):
        raise BlockRunError(f"stb_codes: {STB_CODES_PER_DECK} trim codes 0 .. {2 ** STB_CODE_BITS - 1} expected, "
                            f"got {codes!r}")
    if isinstance(setting, bool) or not isinstance(setting, int) or not 0 <= setting < STB_SETTINGS:
        raise BlockRunError(f"stb_codes: setting must be 0 .. {STB_SETTINGS - 1}, got {setting!r}")
    lines = []
    for bit in range(STB_CODE_BITS):
        levels = [c >> bit & 1 for c in codes]
        # code j >= 1 from STB_FIRST_CODE_S + 2 (j - 1) ns: a stepped source of 2 ns slots from 2 ns before
        corners = stepped(levels, STB_FIRST_CODE_S - STB_CODE_PERIOD_S, STB_CODE_PERIOD_S, STB_CODE_EDGE_S, "vdd",
                          end_point=False)
        lines.append(f"Vtrim{bit} strim{bit} 0 PWL({pwl(corners)})")
    # the trim's setting pins s0 s1 (stb_net.spice's sset0 sset1)
    lines += [f"Vset{bit} sset{bit} 0 {'vdd' if setting >> bit & 1 else 0}" for bit in range(2)]
    return "\n".join(lines) + "\n"


def run_one(name, folder, header, cells, idle=False):
    """Run one deck in folder/name with header.spice and cells.spice beside it (at the idle priority where
    idle); return its log text."""
    run_folder = Path(folder) / name
    try:
        ngspice.copy_inputs(run_folder, header, cells)
    except ngspice.InputError as error:
        raise BlockRunError(f"{name}: {error}") from None
    if name in STB_RUNS:
        setting, codes = stb_run(name)
        (run_folder / "stb_codes_trim.spice").write_text(
            f"* {name}: setting {setting}, trim codes {', '.join(map(str, codes))} "
            "(celsi.blockruns.trim_sources)\n" + trim_sources(codes, setting))
    if name in APERTURE_RUNS:
        write_aperture_inputs(run_folder, cells, APERTURE_RUNS.index(name))
    return ngspice.run(RUNS[name], run_folder, idle=idle)


def write_aperture_inputs(run_folder, cells, part):
    """A sa_aperture run's two inputs beside its deck: its part's input pulses and the probes of each
    slicer's regenerating pair (rx_fe's extracted or schematic names, from the cells netlist)."""
    try:
        extracted = aperture.is_extracted(Path(cells).read_text())
    except (OSError, aperture.ApertureError) as error:
        raise BlockRunError(f"sa_aperture: {error}") from None
    (run_folder / "sa_aperture_pulses.spice").write_text(aperture.sources_text(part))
    (run_folder / "sa_aperture_probes.spice").write_text(aperture.probes_text(extracted))


def slicer_lags(folder, logs, vdd):
    """{slicer: (lag s, readout delay s)} from the sa_aperture runs (celsi.aperture)."""
    try:
        aperture.check_parts([echoed(logs[name], "sa_part") for name in APERTURE_RUNS])
        records = [(read_dat(folder, name),
                    {slicer: echoed(logs[name], f"sa_anchor_{slicer}_s") for slicer in aperture.SLICERS})
                   for name in APERTURE_RUNS]
        found = aperture.lags(records, vdd)
    except (aperture.ApertureError, waves.MeasurementError) as error:
        raise BlockRunError(f"sa_aperture: {error}") from None
    return {slicer: (value[0], value[1]) for slicer, value in found.items()}


# Memory: a strobe deck holds about 1.1 GB (its 1 100 kit MOSFETs expanded with their own binned models;
# three side by side held 3.4 GB at tt_025C_1v80). A blocks bench, or a lane's own block runs, may start
# while other lanes' parts hold about 3.3 GB each (20 GB for the three corners' six parts in the
# machine's 24 GB; in CI's schedule a blocks bench starts once a lane has ended, beside two lanes at
# most, README "CI: the schedule and each bench's time"), so a bench starts a run beside its
# others only while the machine has EXTRA_RUN_FREE_BYTES available; with less, its runs go one at a time
# (a bench always has one run going: it never waits on another's memory). 9 GB: with two corners' parts
# going (13 GB) the runs already go one at a time, so that the third corner's parts (7 GB more) still
# find room beside three benches of one run each.
EXTRA_RUN_FREE_BYTES = 9e9
ADMIT_POLL_S = 2.0                       # s between two looks at the free memory while a run waits
ADMIT_SETTLE_S = 10.0                    # s after a run starts before the next one is admitted beside it
                                         # (a strobe deck takes its memory within its first seconds)


def mem_available_bytes(meminfo=Path("/proc/meminfo")):
    """The kernel's MemAvailable (bytes), or 0 where it can't be read (the runs then go one at a time)."""
    try:
        for line in Path(meminfo).read_text().splitlines():
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) * 1024
    except (OSError, ValueError, IndexError):
        pass
    return 0


class Admission:
    """Lets a block run start at once when none of this bench's runs is going, and beside others only
    while mem_available() >= free_bytes, at least settle_s after the last start."""

    def __init__(self, free_bytes=EXTRA_RUN_FREE_BYTES, mem_available=mem_available_bytes,
                 poll_s=ADMIT_POLL_S, settle_s=ADMIT_SETTLE_S, clock=time.monotonic, sleep=time.sleep):
        self.free_bytes, self.mem_available, self.poll_s, self.settle_s = free_bytes, mem_available, poll_s, settle_s
        self.clock, self.sleep = clock, sleep
        self.lock, self.going, self.last_start = threading.Lock(), 0, None

    def enter(self):
        while True:
            with self.lock:
                alone = self.going == 0
                settled = self.last_start is None or self.clock() - self.last_start >= self.settle_s
                if alone or (settled and self.mem_available() >= self.free_bytes):
                    self.going += 1
                    self.last_start = self.clock()
                    return
            self.sleep(self.poll_s)

    def leave(self):
        with self.lock:
            self.going -= 1


WORKERS = 3          # block runs at a time where CELSI_BLOCK_WORKERS is not set (the bench blocks; the lane
                     # sets its own count, celsi.lane.BLOCK_WORKERS)
IDLE_WORKERS = 0     # block runs at the idle priority beside them where CELSI_BLOCK_IDLE_WORKERS is not set


def block_workers(environ=None):
    """Block runs at a time: CELSI_BLOCK_WORKERS, a whole number from 1 up, else WORKERS; BlockRunError in
    one line where it is anything else (the blocks bench checks it before any run)."""
    try:
        return ngspice.whole_number_env("CELSI_BLOCK_WORKERS", WORKERS, environ)
    except ngspice.InputError as error:
        raise BlockRunError(str(error)) from None


def block_idle_workers(environ=None):
    """Block runs at the idle priority beside the others: CELSI_BLOCK_IDLE_WORKERS, a whole number from 0
    up, else IDLE_WORKERS; BlockRunError in one line where it is anything else."""
    try:
        return ngspice.whole_number_env("CELSI_BLOCK_IDLE_WORKERS", IDLE_WORKERS, environ, least=0)
    except ngspice.InputError as error:
        raise BlockRunError(str(error)) from None


def run_all(folder, header, cells, workers=None, names=None, admission=None, idle_workers=0):
    """Run the block runs in parallel; return {name: log text}. Raises BlockRunError naming every failure."""
    names = [name for name in ORDER if names is None or name in names]
    # `workers` at a time at ngspice's own priority (the bench blocks' CELSI_BLOCK_WORKERS where not
    # given) and `idle_workers` more at the idle priority, the strobe decks first (ORDER), each start
    # beside others subject to the machine's free memory (Admission). A run takes a worker's place from
    # the queue of places, the ones at ngspice's priority first, and gives it back when it ends, so the
    # next run takes it: `workers` runs at ngspice's priority go on while the queue has runs left, and
    # the idle places take the cores that nothing else wants. The bench takes at most its time with
    # `workers` alone and the rest of one run at the idle priority, which then shares the cores that the
    # machine's other work leaves (this bench's own among them) with any other work at that priority.
    workers = workers or block_workers()
    admission = admission or Admission()
    places = queue.Queue()
    for idle in [False] * workers + [True] * idle_workers:
        places.put(idle)

    def admitted(name):
        idle = places.get()
        try:
            admission.enter()
            try:
                return run_one(name, folder, header, cells, idle=idle)
            finally:
                admission.leave()
        finally:
            places.put(idle)
    logs, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers + idle_workers) as pool:
        futures = {name: pool.submit(admitted, name) for name in names}
        for name, future in futures.items():
            try:
                logs[name] = future.result()
            except (ngspice.SimulationFailed, BlockRunError, OSError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise BlockRunError("block runs failed: " + "; ".join(failures))
    return logs


# ---- readers ------------------------------------------------------------------------------------

def echoed(text, name):
    """The number printed as 'name = value' in a log; BlockRunError if absent or not a number."""
    found = ngspice.printed(text, name)
    if not found:
        raise BlockRunError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BlockRunError(f"{name} = {found[-1]!r} is no number") from None
    if not math.isfinite(value):
        raise BlockRunError(f"{name} is not finite")
    return value


def result(text, name):
    """The number of a 'RESULT name value' line (benches/model/drv_static.spice)."""
    found = re.findall(rf"^RESULT {re.escape(name)} (\S+)\s*$", text, re.M)
    if not found:
        raise BlockRunError(f"the log prints no RESULT {name}")
    return float(found[-1])


def crossing_near(t, v, level, direction, near, window=0.3e-9):
    """The one crossing of level within +-window of near (s)."""
    times = waves.crossings(t, v, level, direction)
    times = times[np.abs(times - near) <= window]
    if times.size != 1:
        raise BlockRunError(f"{times.size} {direction} crossings of {level:g} within {window:g} s of {near:g} s")
    return float(times[0])


def samples(t, v, start, span=STEP_SPAN_S, dt=STEP_DT_S):
    """v at start + k dt, k = 0 .. span / dt - 1 (linear interpolation inside the record)."""
    times = start + np.arange(int(round(span / dt))) * dt
    if times[-1] > t[-1]:
        raise BlockRunError(f"the record ends at {t[-1]:g} s, before {times[-1]:g} s")
    return np.interp(times, t, v)


def line_steps(data, vdd):
    """(phase_edge_lag_s, pad_low, pad_high, rise, fall) from link_steps.dat.

        T_r = ph0's 50 % crossing near t0 + 2 ns; T_f = ph180's near t0 + 7 ns
        pad_low  = mean of v_rx over [T_r - 0.5 ns, T_r]; pad_high = mean over [T_f - 0.5 ns, T_f]
        R(k dt) = v_rx(T_r + k dt) - pad_low;  F(k dt) = pad_high - v_rx(T_f + k dt)
    """
    t = data["time"]
    t_rise = crossing_near(t, data["v(ph0)"], vdd / 2, "rise", RISE_EDGE_S)
    t_fall = crossing_near(t, data["v(ph180)"], vdd / 2, "rise", FALL_EDGE_S)
    rx = data["v(rx)"]
    low = float(np.mean(rx[(t >= t_rise - 0.5e-9) & (t <= t_rise)]))
    high = float(np.mean(rx[(t >= t_fall - 0.5e-9) & (t <= t_fall)]))
    rise = samples(t, rx, t_rise) - low
    fall = high - samples(t, rx, t_fall)
    return t_rise - RISE_EDGE_S, low, high, rise, fall


def crosstalk(data):
    """{a_rise, a_fall, b_rise, b_fall: X(k dt)} from link_xtalk.dat, X = v_rx(T + k dt) - v_rx(T)."""
    t, rx = data["time"], data["v(rx)"]
    return {name: samples(t, rx, start) - float(np.interp(start, t, rx))
            for name, start in XTALK_STARTS_S.items()}


def one_pole(u, pole):
    """z[i] = pole z[i-1] + (1 - pole) u[i], from z[-1] = u[0]."""
    from scipy.signal import lfilter
    z, _ = lfilter([1.0 - pole], [1.0, -pole], u, zi=[pole * u[0]])
    return z


def preamp_model(t, vin, gain, limit, f3db_hz, delay_s, offset_v):
    """The model's preamp on a uniform grid t (s): z = pole(limit tanh(gain (vin(t - delay) - offset) / limit))."""
    dt = t[1] - t[0]
    shifted = np.interp(t - delay_s, t, vin)
    u = limit * np.tanh(gain * (shifted - offset_v) / limit)
    return one_pole(u, math.exp(-2 * math.pi * f3db_hz * dt))


def fit_preamp(data, offset_v, gain_guess, skip_s=2e-9, dt=2e-12):
    """(gain, limit, f3db_hz, delay_s, rms_v): least squares of preamp_model against pa_p - pa_n."""
    t = data["time"]
    grid = np.arange(t[0], t[-1], dt)
    vin = np.interp(grid, t, data["v(pad)"] - data["v(vref)"])
    out = np.interp(grid, t, data["v(xfe.pa_p)"] - data["v(xfe.pa_n)"])
    keep = grid >= skip_s
    x0 = [gain_guess, float(np.max(np.abs(out[keep]))), 2e9, 20e-12]
    scale = np.array([1.0, 0.1, 1e9, 10e-12])

    def residual(x):
        g, lim, f, d = x * scale
        return (preamp_model(grid, vin, g, lim, f, d, offset_v) - out)[keep]

    found = least_squares(residual, np.array(x0) / scale,
                          bounds=(np.array([1.0, 0.05, 0.1e9, 0.0]) / scale,
                                  np.array([50.0, 2.0, 30e9, 300e-12]) / scale))
    if not found.success:
        raise BlockRunError(f"the preamp fit did not converge: {found.message}")
    g, lim, f, d = found.x * scale
    rms = float(np.sqrt(np.mean(found.fun**2)))
    return float(g), float(lim), float(f), float(d), rms


def strobe_delays(data, vdd, first_rise=STB_FIRST_MEASURED, every=STB_RISES_PER_CODE, count=STB_CODES_PER_DECK):
    """(clk_e delays, clk_o delays) (s), one a code, from a stb_codes (or stb_supply) record.

    The strobe's rises are launched at the ph0 and ph180 rising crossings from the first ph180 one on
    (L_0, L_1, ...); clk_e starts low and its rise m follows the strobe's rise m, clk_o starts high and
    its rise m follows the strobe's fall m (launched 0.5 ns after L_m). Code j is measured on the rise
    L_m, m = first_rise + every j:
        clk_e_s = t(clk_e rise m) - L_m,   clk_o_s = t(clk_o rise m) - L_m
    """
    t = data["time"]
    half = vdd / 2
    if data["v(clk_e)"][0] > half or data["v(clk_o)"][0] < half:
        raise BlockRunError("the strobe's clocks do not start with clk_e low and clk_o high")
    ph180 = waves.crossings(t, data["v(ph180)"], half, "rise")
    if ph180.size == 0:
        raise BlockRunError("ph180 never rises")
    launches = np.sort(np.concatenate([waves.crossings(t, data["v(ph0)"], half, "rise"), ph180]))
    launches = launches[launches >= ph180[0]]
    rises_e = waves.crossings(t, data["v(clk_e)"], half, "rise")
    rises_o = waves.crossings(t, data["v(clk_o)"], half, "rise")
    index = first_rise + every * np.arange(count)
    if index[-1] >= min(rises_e.size, rises_o.size, launches.size):
        raise BlockRunError(f"the record has {rises_e.size} clk_e and {rises_o.size} clk_o rises for "
                            f"{launches.size} launches; rise {index[-1]} is needed")
    # One clock rise a strobe period, the first at least MIN_PATH_S after its launch (a rise sooner than
    # the path's own delay is a glitch). A code change moves the next rise by the two codes' difference:
    # up to half the weight of the trim's top bit (16 -> 24 in STB_RUN_CODES, about a quarter of its
    # range), so a gap may be 1 ns -+ STB_GAP_SLACK_S; a missing rise (2 ns) or a glitch or a doubled
    # rise (0.5 ns or less) lies outside.
    for name, rises, first_launch in (("clk_e", rises_e, launches[0]), ("clk_o", rises_o, launches[0] + UI_S)):
        gaps = np.diff(rises[: index[-1] + 1])
        if np.any(gaps < 1e-9 - STB_GAP_SLACK_S) or np.any(gaps > 1e-9 + STB_GAP_SLACK_S):
            raise BlockRunError(f"{name}'s rises are not one a strobe period: gaps {gaps.min():g} .. {gaps.max():g} s")
        if rises[0] < first_launch + MIN_PATH_S:
            raise BlockRunError(f"{name} rises {rises[0] - first_launch:g} s after the strobe's first launch: a glitch")
    return rises_e[index] - launches[index], rises_o[index] - launches[index]


def lost_codes(data, vdd, count=STB_CODES_PER_DECK):
    """bool [count]: the codes of a stb_codes record at which the trim loses the clock: clk_e does not
    both rise and fall between STB_LOST_FROM_S after the code is set and the next code's setting (the
    record's end for the last)."""
    t = data["time"]
    half = vdd / 2
    rises = waves.crossings(t, data["v(clk_e)"], half, "rise")
    falls = waves.crossings(t, data["v(clk_e)"], half, "fall")
    sets = [0.0] + [STB_FIRST_CODE_S + STB_CODE_PERIOD_S * j for j in range(count - 1)]
    ends = sets[1:] + [min(STB_RECORD_END_S, float(t[-1]))]
    out = []
    for start, end in zip(sets, ends):
        lo = start + STB_LOST_FROM_S
        out.append(not (np.any((rises > lo) & (rises < end)) and np.any((falls > lo) & (falls < end))))
    return np.array(out, dtype=bool)


def strobe_codes(data, vdd, count=STB_CODES_PER_DECK):
    """(clk_e delays, clk_o delays, lost) of a stb_codes record: the delays (s, NaN where not measured)
    and the codes that lose the clock. The codes before the first lost one are measured as
    strobe_delays measures them; a lost code and the codes after it in the record are not (the count of
    clock rises from the record's start no longer holds after it). A code loses the clock where clk_e
    stops toggling (lost_codes), or where the clocks' rises up to its measured one are not one a strobe
    period (strobe_delays refuses them: a trim output that toggles on some cycles only, as the long
    chain's larger range does at its top codes at the slow corner). A record whose strobe never launches
    is refused."""
    lost = lost_codes(data, vdd, count)
    e = np.full(count, np.nan)
    o = np.full(count, np.nan)
    half = vdd / 2
    if waves.crossings(data["time"], data["v(ph180)"], half, "rise").size == 0:
        raise BlockRunError("ph180 never rises")
    stops = count if not lost.any() else int(np.argmax(lost))
    good = stops
    while good:
        try:
            e[:good], o[:good] = strobe_delays(data, vdd, count=good)
            break
        except BlockRunError:
            good -= 1
    if good < stops:
        lost[good] = True        # the first code whose rises are not one a period; the later ones unmeasured
    return e, o, lost


def fit_trim(codes, delays, bits=tuple(range(STB_CODE_BITS))):
    """The trim's fit d(code) = d0 + sum_b w_b t_b (t_b bit b of the code) by least squares on the
    measured codes: (coefficients [d0, w0 .. w4] (s), rms residual (s)). The weights of `bits` are fitted
    (every bit unless told), those of the other bits are 0. Needs 1 + len(bits) codes at least that give
    every fitted coefficient (the code 0 and each one-bit code, or as many independent ones)."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    bits = sorted(set(int(b) for b in bits))
    if not bits or bits[0] < 0 or bits[-1] >= STB_CODE_BITS:
        raise BlockRunError(f"trim fit: bits {bits} are not the trim's code bits")
    if codes.shape != delays.shape or codes.size < 1 + len(bits) or not np.all(np.isfinite(delays)):
        raise BlockRunError(f"trim fit: {codes.size} measured codes with finite delays, at least "
                            f"{1 + len(bits)} needed")
    a = np.column_stack([np.ones(codes.size)] + [(codes >> b) & 1 for b in bits])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise BlockRunError(f"trim fit: codes {codes.tolist()} do not give every bit's weight")
    fitted, *_ = np.linalg.lstsq(a, delays, rcond=None)
    rms = float(np.sqrt(np.mean((a @ fitted - delays) ** 2)))
    coef = np.zeros(1 + STB_CODE_BITS)
    coef[0] = fitted[0]
    for k, b in enumerate(bits):
        coef[1 + b] = fitted[1 + k]
    return coef, rms


def trim_delays(coef):
    """d(code) of a fit's coefficients at the 32 codes (s)."""
    codes = np.arange(2 ** STB_CODE_BITS)
    a = np.column_stack([np.ones(codes.size)] + [(codes >> b) & 1 for b in range(STB_CODE_BITS)])
    return a @ np.asarray(coef, dtype=float)


def trim_table(codes, e, o, lost):
    """One setting's tables from its measured codes: {"clk_e", "clk_o" (32 delays, s, from the fits),
    "lost" (bool [32]), "fit_e", "fit_o" (coefficients), "rms_e", "rms_o" (s)}. A code loses the clock
    where it was measured so, or where its fitted clk_e delay is at least that of the least delayed code
    measured so (the trim's output settles the slower, the longer its delay); a measured code that kept
    the clock keeps it. Where the codes that kept the clock never set a bit (a setting that loses the
    clock early: its later codes were not measured), the fit leaves that bit's weight out and every code
    that sets it is carried as lost: no run places it."""
    codes, e, o, lost = (np.asarray(x) for x in (codes, e, o, lost))
    kept = ~lost & np.isfinite(e) & np.isfinite(o)
    bits = [b for b in range(STB_CODE_BITS) if np.any((codes[kept] >> b) & 1)]
    fit_e, rms_e = fit_trim(codes[kept], e[kept], bits)
    fit_o, rms_o = fit_trim(codes[kept], o[kept], bits)
    clk_e, clk_o = trim_delays(fit_e), trim_delays(fit_o)
    every = np.arange(clk_e.size)
    unplaced = np.zeros(clk_e.size, dtype=bool)
    for b in set(range(STB_CODE_BITS)) - set(bits):
        unplaced |= ((every >> b) & 1).astype(bool)
    lost32 = unplaced.copy()
    placed_lost = codes[lost & ~unplaced[codes]]
    if placed_lost.size:
        lost32 |= clk_e >= clk_e[placed_lost].min()
    lost32[codes[kept]] = False
    lost32[codes[lost]] = True
    return {"clk_e": clk_e, "clk_o": clk_o, "lost": lost32, "fit_e": fit_e, "fit_o": fit_o,
            "rms_e": rms_e, "rms_o": rms_o}


def read_dat(folder, name):
    return waves.read_wrdata(Path(folder) / name / f"{RUNS[name].stem}.dat")


# ---- the parameters ------------------------------------------------------------------------------

def measure(folder, logs, corner, vdd, vtt, header):
    """The parameter entries {name: entry} from the runs in folder (their logs in logs)."""
    folder = Path(folder)
    at = f" at {corner}"

    def run(name, what):
        return f"{deck_label(name)}{at}: {what}"

    out = {}
    lag, low, high, rise, fall = line_steps(read_dat(folder, "link_steps"), vdd)
    out["step_dt_s"] = params.entry(STEP_DT_S, "s", run("link_steps", "grid of the step responses"))
    out["phase_edge_lag_s"] = params.entry(lag, "s", run("link_steps", "ph0's 50 % crossing after its bench edge"))
    out["pad_low_v"] = params.entry(low, "V", run("link_steps", "receiver pad, settled 0"))
    out["pad_high_v"] = params.entry(high, "V", run("link_steps", "receiver pad, settled 1"))
    out["line_rise_step_v"] = params.entry(rise, "V", run("link_steps", "pad after the ph0 edge that launches a 1"))
    out["line_fall_step_v"] = params.entry(fall, "V", run("link_steps", "pad after the ph180 edge that launches a 0"))
    for key, values in crosstalk(read_dat(folder, "link_xtalk")).items():
        side, edge = key.split("_")
        out[f"xtalk_{key}_v"] = params.entry(values, "V", run(
            "link_xtalk", f"victim pad after neighbour {side}'s {edge} ramp starts"))

    ac = logs["pa_ac"]
    gain_ac = 10 ** (echoed(ac, "pa_gain_db") / 20)
    pa_offset = -echoed(ac, "pa_out_diff_v") / gain_ac
    gain, limit, f3db, delay, rms = fit_preamp(read_dat(folder, "pa_fit"), pa_offset, gain_ac)
    fit = "fit of the preamp's output to the pad waveform"
    out["pa_gain"] = params.entry(gain, "1", run("pa_fit", fit))
    out["pa_limit_v"] = params.entry(limit, "V", run("pa_fit", fit))
    out["pa_f3db_hz"] = params.entry(f3db, "Hz", run("pa_fit", fit))
    out["pa_delay_s"] = params.entry(delay, "s", run("pa_fit", fit))
    out["pa_fit_rms_v"] = params.entry(rms, "V", run("pa_fit", "rms residual of that fit"))
    out["pa_offset_v"] = params.entry(pa_offset, "V", run("pa_ac", "op: -(pa_p - pa_n) / gain at pad = vref"))
    noise = echoed(ac, "pa_onoise_total_v") / gain_ac
    out["noise_in_rms_v"] = params.entry(noise, "V", run("pa_ac", ".noise, 1 MHz .. 100 GHz: output noise / gain"))
    out["pa_ac_gain_db"] = params.entry(echoed(ac, "pa_gain_db"), "dB", run("pa_ac", "differential gain at 1 MHz"))
    out["pa_ac_f3db_hz"] = params.entry(echoed(ac, "pa_f3db_hz"), "Hz", run("pa_ac", "-3 dB frequency"))
    out["pa_tail_a"] = params.entry(echoed(ac, "pa_tail_a"), "A", run("pa_ac", "op: tail current"))
    out["pa_out_cm_v"] = params.entry(echoed(ac, "pa_out_cm_v"), "V", run("pa_ac", "op: output common mode"))
    out["pa_nbias_v"] = params.entry(echoed(ac, "pa_nbias_v"), "V", run("pa_ac", "op: nbias, nine tails"))
    out["pa_tail_node_v"] = params.entry(echoed(ac, "pa_tail_node_v"), "V", run("pa_ac", "op: the tail's drain"))

    for slicer in "eo":
        total = echoed(logs["sa_offset"], f"sa_offset_{slicer}_v")
        out[f"sa_offset_{slicer}_v"] = params.entry(total - pa_offset, "V", run(
            "sa_offset", f"slicer {slicer.upper()}: front end's offset by bisection, less the preamp's"))
    lags = slicer_lags(folder, logs, vdd)
    for slicer in "eo":
        out[f"sa_aperture_{slicer}_s"] = params.entry(lags[slicer][0], "s", run(
            "sa_aperture_0", f"slicer {slicer.upper()}: centroid of its impulse sensitivity after its clock's 50 % "
                           "point, clocks through stb_trim and clk_buf (runs sa_aperture_0 and _1, celsi.aperture)"))

    values, dac_vtt = dac.parse_log(logs["dac_codes"])
    out["dac_vref_v"] = params.entry(values, "V", run("dac_codes", "vref at codes 0 .. 63 (op)"))

    clk_e, clk_o, lost, fit_e, fit_o, rms = [], [], [], [], [], []
    for setting in range(STB_SETTINGS):
        codes, e, o, gone = [], [], [], []
        for name in STB_RUNS:
            if stb_run(name)[0] != setting:
                continue
            try:
                de, do, dl = strobe_codes(read_dat(folder, name), vdd)
            except BlockRunError as error:
                raise BlockRunError(f"{name}: {error}") from None
            codes += list(stb_run(name)[1])
            e += list(de)
            o += list(do)
            gone += list(dl)
        try:
            table = trim_table(codes, e, o, gone)
        except BlockRunError as error:
            raise BlockRunError(f"setting {setting}: {error}") from None
        clk_e += list(table["clk_e"])
        clk_o += list(table["clk_o"])
        lost += [float(v) for v in table["lost"]]
        fit_e += list(table["fit_e"])
        fit_o += list(table["fit_o"])
        rms.append(max(table["rms_e"], table["rms_o"]))
    what = (f"codes {', '.join(map(str, STB_RUN_CODES[0] + STB_RUN_CODES[1]))} a setting (runs stb_codes_0 .. 7, "
            "two a setting), fitted to d0 + sum_b w_b t_b; setting s, code c at 32 s + c")
    out["stb_clk_e_s"] = params.entry(clk_e, "s", run("stb_codes_0", "clk_e's rise after the strobe's launch, " + what))
    out["stb_clk_o_s"] = params.entry(clk_o, "s", run("stb_codes_0", "clk_o's rise after the same launch, " + what))
    out["stb_lost"] = params.entry(lost, "1", run("stb_codes_0", "1 where the trim loses the clock (clk_e stops "
                                                  "toggling at a code measured, or a code fitted at least as late)"))
    out["stb_fit_e_s"] = params.entry(fit_e, "s", run("stb_codes_0", "clk_e's fit, d0 w0 .. w4 of each setting"))
    out["stb_fit_o_s"] = params.entry(fit_o, "s", run("stb_codes_0", "clk_o's fit, d0 w0 .. w4 of each setting"))
    out["stb_fit_rms_s"] = params.entry(rms, "s", run("stb_codes_0", "rms residual of each setting's fits, the "
                                                      "larger of clk_e's and clk_o's, over its eight codes"))
    e_s, _ = strobe_delays(read_dat(folder, "stb_supply"), vdd, every=SUPPLY_RISES_APART, count=2)
    sens = (e_s[1] - e_s[0]) / (2 * SUPPLY_STEP_V)
    out["stb_supply_sens_s_per_v"] = params.entry(sens, "s/V", run(
        "stb_supply", f"clk_e delay at code {SUPPLY_CODE}, vdd_rx + and - {SUPPLY_STEP_V * 1e3:g} mV"))
    out["supply_noise_rms_v"] = params.entry(SUPPLY_NOISE_RMS_V, "V", run(
        "stb_supply", "stated assumption: supply noise on the strobe's receive path, rms, edge to edge"))
    out["jitter_rms_s"] = params.entry(abs(sens) * SUPPLY_NOISE_RMS_V, "s", run(
        "stb_supply", "|sensitivity| x the stated supply noise"))

    drv = logs["drv_static"]
    out["drv_source_up_ohm"] = params.entry(result(drv, "z_high_ohm"), "ohm", run("drv_static", "sstl_drv, in high: DC load line"))
    out["drv_source_down_ohm"] = params.entry(result(drv, "z_low_ohm"), "ohm", run("drv_static", "sstl_drv, in low: DC load line"))
    out["term_at_high_ohm"] = params.entry(result(drv, "r_term_at_high_ohm"), "ohm", run("drv_static", "rx_term at vtt + 0.23 V"))
    out["term_at_low_ohm"] = params.entry(result(drv, "r_term_at_low_ohm"), "ohm", run("drv_static", "rx_term at vtt - 0.23 V"))
    out["pad_c_f"] = params.entry(result(drv, "c_pad_f"), "F", run("drv_static", "ubump_pad at vtt, AC 1 GHz"))
    out["drv_in_c_f"] = params.entry(result(drv, "c_in_effective_f"), "F", run("drv_static", "sstl_drv input, Q / VDD"))

    f, s21 = channel.read_s21(folder / "chan_ac" / channel.AC_FILE)
    out["channel_loss_db"] = params.entry(channel.channel_loss_db(f, s21), "dB", run(
        "chan_ac", "-20 log10 |S21| at 1 GHz, 50 ohm ports, neighbours terminated"))
    return out


def corner_fields(corner, vdd, vtt):
    """The parameter file's corner from the locked limits file (name, process, temperature)."""
    if corner not in ngspice.CORNERS:
        raise BlockRunError(f"unknown corner {corner!r}")
    c = ngspice.CORNERS[corner]
    return {"name": corner, "process": c.process, "vdd_v": float(vdd), "temp_c": float(c.temp), "vtt_v": float(vtt)}
