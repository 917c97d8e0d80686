"""A loopback around the logic whose errors come from a window table, for cocotb.

One concept: what the logic's pins see when each (data bit, delay code, Vref code) either passes or fails
as a case's table says, in place of the link model (lane_emul.py). The logic's ser_d is looped back to
its des_d bit by bit, with the timing of lane_emul (a bit of the 8-bit word that the 16:8 stage holds
after a clk250 edge at T is launched at T + 6 ns + k UI and decided 1.5 ns later; des8's word of eight
decisions is loaded as wclk rises, at least 0.46 ns after its last decision, and dout follows 0.15 ns
later), and with:
- wclk's phase: wclk rises wclk_phase_ns after every clk250 rising edge (a run's configuration,
  lane_emul.wclk_phase_ns; 0 <= phase < 4 ns): the crossing's write side and the grouping of the decided
  stream into des8 words move with it against clk125, as the strobe's flight and des_div's release move
  them in the lane. The first word taken is the one whose last decision lies 1 to 1.5 ns before
  wclk's edge less 0.46 ns (two decisions of slack), every later word the next eight decisions;
- the Vref DAC's settling: after a code change of n codes at the pins the bit sees the code
      v(t) = v_new + (v_old - v_new) * (2 n) ** (-t / t_s(n)),
      t_s(n) = 20.5 ns + (127.1 - 20.5) ns * ln(n) / ln(63)
  (half an LSB at t_s(n): the slow corner's figures of benches/blocks/dac_step.spice, one code
  20.5 ns and full scale 127.1 ns, cells/vref_dac6.spice), and a decision is judged by the table at
  the code nearest to v(t) (from t_s(n) on that is v_new); a delay code takes effect at once (the
  strobe trim settles within its half period);
- a one-bit slip of the received stream each time the delay code crosses from 15 to 16 (a bit repeated)
  or back (a bit lost), as a strobe moving across a bit boundary would make;
- errors (error_map): a decision at a failing (bit, delay, Vref) is flipped with probability FLIP_P, or
  with the table's edge_error_rate where the point lies in its edge band (below); a bit marked stuck
  puts out its stuck value whatever it is sent; a bit marked noise puts out random bits (a dead
  receiver); a bit marked invert flips every decision (a receiver whose output is inverted). One
  random.Random(seed) draws every random decision, in bit order and then decision order, a draw only
  where a decision can err.
The table: "windows"[bit][delay] is a list of [lo, hi] runs of passing Vref codes (inclusive), the same
at each of the strobe trim's four settings, or in its place "setting_windows"[setting][bit][delay], one
such list a setting (0 .. 3: the setting at the pins, trim_setting, chooses); optional
"stuck" [8] (null, 0 or 1), "noise" [8] and "invert" [8] (booleans); and optionally, both or neither:
  "edge_error_rate"  the error probability of a decision at an edge point, 0 < rate <= 1 (1/128 is
                     sparse errors at an eye's edge: a 64-bit count then passes with probability 0.61)
  "edge_band"        codes: an integer n >= 1 (n Vref codes and n delay codes), or {"vref": n, "delay": m}
                     (whole numbers >= 0, not both 0). A failing point is an edge point when a passing
                     code of the same bit lies within n Vref codes of it at the same delay code, or a
                     passing point within m delay codes at the same Vref code.
and optionally:
  "sparse_bands"     a list of bands, each {"bit": b, "vref": [lo, hi], "delay": [d0, d1], "error_rate": r}
                     (inclusive codes, 0 < r <= 1): the points of bit b at Vref codes lo..hi and delay codes
                     d0..d1 (at every setting) fail, and a decision there errs with probability r (a band of
                     sparse errors inside a window), whatever the windows and the edge band say there;
  "lost_codes"       per setting ([4] lists, setting 0 first), the delay codes at which the strobe trim
                     loses the clock: every point there fails, and while such a code of the setting at the
                     pins is at the pins the clock stops: no decision is made (each bit's stream takes 0s
                     there, as the link model's do, and draws nothing) and wclk stops (below).
The sweep that a table is held to (celsi.training.table_sweeps) counts every failing point as failing:
an edge point and a sparse band's point fail too, only sparsely, and every point of a lost code fails.
wclk stops as des_div's does when its input edges stop (lane_emul.Loopback: a word whose clk_e edges
are not all there ends in no rising edge, des_d holds), and comes back at the first clk_e edge after the
code at the pins is good again (the next one where that edge would keep the word grid of before), the
clk_e edges taken 1 ns apart on wclk's own grid less WCLK_AFTER_S; the next word is then the first that
a release would take (the read position is found again), and every word after it 4 ns later. Only
des_rst puts wclk back on its phase after a clk250 edge.
"""

import math
import random

import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import lane_emul

BITS = 8
DELAY_CODES = 32
VREF_CODES = 64
UI_S = 500e-12
LAUNCH_S = 6e-9                # 16:8 register update -> d0's launch (lane_emul.SER8_LAUNCH_S)
DECIDE_S = 1.5e-9              # launch -> decision
WCLK_AFTER_S = 0.46e-9         # last decision of a word -> wclk (lane_emul.WCLK_AFTER_CLKE_S)
DOUT_AFTER_WCLK_S = 0.15e-9
DAC_ONE_CODE_S = 20.5e-9       # settling to half an LSB, one code, ss_125C_1v71 (dac_step)
DAC_FULL_S = 127.1e-9          # the same, full scale
FLIP_P = 0.25                  # error probability of a decision at a failing point outside the edge band
SLIP_AT = 16                   # the delay code at which the stream slips by one bit
WORD_BITS = lane_emul.WORD_BITS
WORD_MASK = (1 << WORD_BITS) - 1


class TableError(RuntimeError):
    """A window table that is missing or garbled."""


def _flags(table, key, allowed, default):
    values = table.get(key, [default] * BITS)
    if not isinstance(values, list) or len(values) != BITS:
        raise TableError(f"'{key}' needs {BITS} entries")
    for value in values:
        if not any(value is a or (type(value) is type(a) and value == a) for a in allowed):
            raise TableError(f"'{key}' entries are {', '.join(map(repr, allowed))}, got {value!r}")
    return list(values)


def dead_modes(table):
    """Each bit's dead receiver, or None for a live bit: 'stuck0', 'stuck1', 'noise' or 'invert'.
    A bit marked twice is refused."""
    if not isinstance(table, dict):
        raise TableError("the table must be a JSON object")
    stuck = _flags(table, "stuck", (None, 0, 1), None)
    noise = _flags(table, "noise", (False, True), False)
    invert = _flags(table, "invert", (False, True), False)
    modes = []
    for bit in range(BITS):
        marks = ([f"stuck{stuck[bit]}"] if stuck[bit] is not None else []) + \
                (["noise"] if noise[bit] else []) + (["invert"] if invert[bit] else [])
        if len(marks) > 1:
            raise TableError(f"bit {bit} is marked {' and '.join(marks)}")
        modes.append(marks[0] if marks else None)
    return modes


SETTINGS = 4                  # the strobe trim's settings


def pass_map(table, setting=0):
    """bool [8, 32, 64]: (bit, delay, Vref) passes at the trim's setting, from a case's table (a dead bit
    passes nowhere)."""
    if not isinstance(table, dict):
        raise TableError("the table is not an object")
    if not isinstance(setting, int) or isinstance(setting, bool) or not 0 <= setting < SETTINGS:
        raise TableError(f"setting must be 0 .. {SETTINGS - 1}, got {setting!r}")
    if "setting_windows" in table:
        if "windows" in table:
            raise TableError("a table gives 'windows' or 'setting_windows', not both")
        per_setting = table["setting_windows"]
        if not isinstance(per_setting, list) or len(per_setting) != SETTINGS:
            raise TableError(f"'setting_windows' needs {SETTINGS} window lists, one a setting")
        windows = per_setting[setting]
    else:
        windows = table.get("windows")
    if not isinstance(windows, list) or len(windows) != BITS:
        raise TableError(f"the table needs 'windows' for {BITS} bits")
    out = np.zeros((BITS, DELAY_CODES, VREF_CODES), dtype=bool)
    for bit, per_delay in enumerate(windows):
        if not isinstance(per_delay, list) or len(per_delay) != DELAY_CODES:
            raise TableError(f"bit {bit}: windows need {DELAY_CODES} delay codes")
        for d, runs in enumerate(per_delay):
            if not isinstance(runs, list):
                raise TableError(f"bit {bit}, delay {d}: runs must be a list")
            for run in runs:
                if (not isinstance(run, list) or len(run) != 2 or
                        not all(isinstance(v, int) and not isinstance(v, bool) for v in run) or
                        not 0 <= run[0] <= run[1] < VREF_CODES):
                    raise TableError(f"bit {bit}, delay {d}: bad run {run!r}")
                out[bit, d, run[0]:run[1] + 1] = True
    for bit, mode in enumerate(dead_modes(table)):
        if mode is not None:
            out[bit] = False
    for bit, vref, delay, _ in sparse_bands(table):
        out[bit, delay[0]:delay[1] + 1, vref[0]:vref[1] + 1] = False
    out[:, lost_codes(table)[setting], :] = False
    return out


def lost_codes(table):
    """bool [4, 32]: the delay codes at which the trim loses the clock at each setting, from the table's
    "lost_codes" (none where it has no such key); a garbled list is refused."""
    out = np.zeros((SETTINGS, DELAY_CODES), dtype=bool)
    if "lost_codes" not in table:
        return out
    per_setting = table["lost_codes"]
    if not isinstance(per_setting, list) or len(per_setting) != SETTINGS:
        raise TableError(f"'lost_codes' needs {SETTINGS} lists of delay codes, one a setting")
    for setting, codes in enumerate(per_setting):
        if not isinstance(codes, list) or len(set(map(repr, codes))) != len(codes) or \
                not all(isinstance(c, int) and not isinstance(c, bool) and 0 <= c < DELAY_CODES for c in codes):
            raise TableError(f"'lost_codes' of setting {setting}: delay codes 0 .. {DELAY_CODES - 1}, each once, "
                             f"got {codes!r}")
        out[setting, codes] = True
    return out


def _code_range(value, count, name):
    if not isinstance(value, list) or len(value) != 2 or \
            not all(isinstance(v, int) and not isinstance(v, bool) for v in value) or \
            not 0 <= value[0] <= value[1] < count:
        raise TableError(f"{name} must be [first, last] codes, 0 <= first <= last < {count}, got {value!r}")
    return value


def sparse_bands(table):
    """[(bit, [lo, hi], [d0, d1], rate)] of the table's "sparse_bands" (none where it has no such key);
    a garbled band is refused."""
    if "sparse_bands" not in table:
        return []
    bands = table["sparse_bands"]
    if not isinstance(bands, list) or not bands:
        raise TableError("'sparse_bands' must be a list of one band or more")
    out = []
    for k, band in enumerate(bands):
        if not isinstance(band, dict) or set(band) != {"bit", "vref", "delay", "error_rate"}:
            raise TableError(f"sparse band {k}: an object with the keys bit, vref, delay and error_rate, "
                             f"got {band!r}")
        bit = band["bit"]
        if not isinstance(bit, int) or isinstance(bit, bool) or not 0 <= bit < BITS:
            raise TableError(f"sparse band {k}: bit must be 0 .. {BITS - 1}, got {bit!r}")
        vref = _code_range(band["vref"], VREF_CODES, f"sparse band {k}'s vref")
        delay = _code_range(band["delay"], DELAY_CODES, f"sparse band {k}'s delay")
        rate = band["error_rate"]
        if not isinstance(rate, (int, float)) or isinstance(rate, bool) or not math.isfinite(rate) or \
                not 0 < rate <= 1:
            raise TableError(f"sparse band {k}: error_rate must be a number 0 < rate <= 1, got {rate!r}")
        out.append((bit, vref, delay, float(rate)))
    return out


def _whole(value, name, low):
    if not isinstance(value, int) or isinstance(value, bool) or value < low:
        raise TableError(f"{name} must be a whole number >= {low}, got {value!r}")
    return value


def edge_band(table):
    """(rate, vref_band, delay_band) of a table's edge band, or None where it has none; a garbled,
    half-given or empty band is refused."""
    has_rate, has_band = "edge_error_rate" in table, "edge_band" in table
    if not has_rate and not has_band:
        return None
    if has_rate != has_band:
        raise TableError("'edge_error_rate' and 'edge_band' are given together or not at all")
    rate = table["edge_error_rate"]
    if not isinstance(rate, (int, float)) or isinstance(rate, bool) or not math.isfinite(rate) or \
            not 0 < rate <= 1:
        raise TableError(f"edge_error_rate must be a number 0 < rate <= 1, got {rate!r}")
    band = table["edge_band"]
    if isinstance(band, dict):
        if set(band) != {"vref", "delay"}:
            raise TableError(f"edge_band as an object has the keys 'vref' and 'delay', got {sorted(band)}")
        vref_band = _whole(band["vref"], "edge_band's vref", 0)
        delay_band = _whole(band["delay"], "edge_band's delay", 0)
        if vref_band == 0 and delay_band == 0:
            raise TableError("edge_band is 0 codes on both axes")
    else:
        vref_band = delay_band = _whole(band, "edge_band", 1)
    return float(rate), vref_band, delay_band


def _near(passes, band, axis):
    """bool like passes: within band codes of a passing point along axis (the point itself included)."""
    out = passes.copy()
    n = passes.shape[axis]
    for shift in range(1, min(band, n - 1) + 1):
        ahead = [slice(None)] * passes.ndim
        behind = [slice(None)] * passes.ndim
        ahead[axis], behind[axis] = slice(shift, None), slice(None, -shift)
        out[tuple(ahead)] |= passes[tuple(behind)]
        out[tuple(behind)] |= passes[tuple(ahead)]
    return out


def error_map(table, setting=0):
    """float [8, 32, 64]: the probability that a decision at (bit, delay, Vref) errs at the trim's
    setting, for the live bits (0 where the table passes, the edge rate in the edge band, a sparse band's
    rate in it, FLIP_P elsewhere and at the setting's lost codes, where no decision is made: TableLoopback
    takes 0s there); a dead bit's row is all FLIP_P outside its sparse bands (its own mode decides its
    output, dead_modes)."""
    passes = pass_map(table, setting)
    p = np.where(passes, 0.0, FLIP_P)
    band = edge_band(table)
    if band is not None:
        rate, vref_band, delay_band = band
        near = np.zeros_like(passes)
        if vref_band:
            near |= _near(passes, vref_band, 2)
        if delay_band:
            near |= _near(passes, delay_band, 1)
        p[near & ~passes] = rate
    for bit, vref, delay, rate in sparse_bands(table):
        p[bit, delay[0]:delay[1] + 1, vref[0]:vref[1] + 1] = rate
    p[:, lost_codes(table)[setting], :] = FLIP_P
    return p


def decide_word(sent, probs, rng, mode=None):
    """One bit's word of WORD_BITS decisions (an int, decision k at bit k) from the word sent.

    probs: the error probability of each decision (a sequence of WORD_BITS, or one number for all);
    mode: dead_modes' entry. A decision of probability 0 draws nothing; every other draws one
    rng.random() (an error where it is below the probability), in decision order."""
    if mode == "stuck0":
        return 0
    if mode == "stuck1":
        return WORD_MASK
    if mode == "invert":
        return sent ^ WORD_MASK
    if mode == "noise":
        got = 0
        for k in range(WORD_BITS):
            got |= rng.getrandbits(1) << k
        return got
    if not isinstance(probs, (list, tuple)):
        if probs == 0.0:
            return sent
        probs = (probs,) * WORD_BITS
    flips = 0
    for k, p in enumerate(probs):
        if p != 0.0 and rng.random() < p:
            flips |= 1 << k
    return sent ^ flips


def settle_s(n):
    """DAC settling to half an LSB after a change of n codes (the module docstring; n need not be whole:
    a change that starts before the previous one has settled)."""
    if n <= 0:
        return 0.0
    return DAC_ONE_CODE_S + (DAC_FULL_S - DAC_ONE_CODE_S) * math.log(n) / math.log(VREF_CODES - 1)


class Dac:
    """One bit's Vref DAC as the loopback sees it (the module docstring's settling). settled_at is the
    instant from which code() is the new code (t_s after the change: |v - v_new| < half an LSB then).
    The change's size and settling time are kept from set() on (value() takes them as it would work
    them out)."""

    def __init__(self, code=32):
        self.old = float(code)
        self.new = int(code)
        self.t_change = -1.0
        self.settled_at = -1.0
        self._n, self._ts = 0.0, None                 # |new - old|, and settle_s of it (n >= 0.5)

    def set(self, code, t_s):
        code = int(code)
        if code != self.new:
            self.old = self.value(t_s)
            self.new = code
            self.t_change = t_s
            n = abs(self.new - self.old)
            self._n, self._ts = n, (None if n < 0.5 else settle_s(max(1.0, n)))
            self.settled_at = t_s if n < 0.5 else t_s + self._ts

    def value(self, t_s):
        n = self._n
        if n < 0.5 or t_s <= self.t_change:
            return self.old if t_s <= self.t_change else float(self.new)
        return self.new + (self.old - self.new) * (2.0 * n) ** (-(t_s - self.t_change) / self._ts)

    def code(self, t_s):
        if t_s > self.settled_at and t_s > self.t_change:
            return self.new
        return int(min(VREF_CODES - 1, max(0, round(self.value(t_s)))))


KEEP_BITS = 64                 # decided bits kept behind the read position (a later release reads on)


class TableLoopback(lane_emul.Loopback):
    """ser_d looped back to des_d with the table's errors (the module docstring). Each bit's decided
    stream is held as the bits of an integer, from stream position `base` on (bit j: position base + j),
    all bits' streams as long as decided_at."""

    def __init__(self, dut, table, seed=1, wclk_phase_ns=None):
        self.dut = dut
        # [setting][bit][delay][vref], plain floats
        self.probs = [error_map(table, s).tolist() for s in range(SETTINGS)]
        self.modes = dead_modes(table)
        self.lost = lost_codes(table).tolist()          # [setting][delay]: the clock is lost there
        self._clock_init()
        self.phase_s = lane_emul.check_phase_ns(wclk_phase_ns) * 1e-9
        self.rng = random.Random(int(seed))
        self.dacs = [Dac() for _ in range(BITS)]
        self.stream = [0] * BITS                        # decided bits from position base on
        self.base = 0
        self.decided_at = []                            # decision instant of each stream position
        self.prev_delay = None
        self.read = None
        self.words_out = 0
        self.first_wclk_s = None                       # the first wclk rising edge after a release
        self.clk250_s = None                           # a clk250 rising edge
        self.offsets = [LAUNCH_S + k * UI_S + DECIDE_S for k in range(WORD_BITS)]

    async def _tx_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk250)
            await ReadOnly()
            self.push_word(self.now_s(), int(dut.ser_d.value), lane_emul.unpack_codes(dut.vref_code.value, 6),
                           int(dut.delay_code.value), int(dut.trim_setting.value))

    def push_word(self, t, ser, codes, delay, setting=0):
        """The 16:8 stage's word ser (packed as ser_d) at a clk250 edge at t, with the Vref codes codes[8],
        the delay code and the trim's setting at the pins then: every bit's eight decisions onto its
        stream."""
        if self.clk250_s is None:
            self.clk250_s = t
        lost = self.lost[setting][delay]
        self.note_clock(t, lost)
        slip = 0
        if self.prev_delay is not None and (self.prev_delay < SLIP_AT) != (delay < SLIP_AT):
            slip = 1 if delay >= SLIP_AT else -1
        self.prev_delay = delay
        times = [t + o for o in self.offsets]
        at = len(self.decided_at) - self.base          # where this word's first bit goes
        for bit in range(BITS):
            dac = self.dacs[bit]
            dac.set(codes[bit], t)
            sent = (ser >> (WORD_BITS * bit)) & WORD_MASK
            mode = self.modes[bit]
            if lost:
                got = 0                                        # no clock: no decision, no draw
            elif mode is not None:
                got = decide_word(sent, None, self.rng, mode)
            else:
                row = self.probs[setting][bit][delay]
                if times[0] > dac.settled_at and times[0] > dac.t_change:
                    probs = row[dac.new]                      # settled over the whole word
                else:
                    probs = [row[dac.code(tk)] for tk in times]
                got = decide_word(sent, probs, self.rng)
            if slip > 0:
                got = (got << 1) | (got & 1)                   # a bit decided twice
            elif slip < 0:
                got >>= 1                                      # a bit lost
            self.stream[bit] |= got << at
        if slip > 0:
            times = times[:1] + times
        elif slip < 0:
            times = times[1:]
        self.decided_at.extend(times)

    def take_word(self):
        """The packed des8 word of the eight stream positions from read on (read moves on by eight)."""
        shift = self.read - self.base
        if shift < 0:
            raise lane_emul.EmulationError(f"loopback: word at {self.read} no longer held (from {self.base})")
        value = 0
        for bit in range(BITS):
            value |= ((self.stream[bit] >> shift) & WORD_MASK) << (WORD_BITS * bit)
        self.read += WORD_BITS
        drop = self.read - KEEP_BITS - self.base
        if drop > 0:
            self.stream = [s >> drop for s in self.stream]
            self.base += drop
        return value

    async def _wclk_loop(self):
        dut = self.dut
        while True:
            if int(dut.des_rst.value) != 0:
                dut.wclk.value = 0
                self.read = None
                await FallingEdge(dut.des_rst)
            if self.clock_lost and await self._clock_back() is None:
                continue                                # des_div counts from the clock's return
            counted_from = self.now_s()                 # the word's clk_e edges lie after it
            await RisingEdge(dut.clk250)
            t_edge = self.now_s() + self.phase_s      # wclk's phase after a clk250 edge
            while True:
                await self._wait_until(t_edge)
                if int(dut.des_rst.value) != 0:
                    break
                ready = t_edge - WCLK_AFTER_S
                if self.clock_lost_between(counted_from, ready):
                    # the clock lost in this word: no wclk edge, des_d held, until it is back; then the
                    # first clk_e edge after its return (on wclk's grid less WCLK_AFTER_S) ends a word
                    self.stops += 1
                    self.read = None
                    back = await self._clock_back()
                    if back is None:
                        break
                    after = max(back, self.now_s() - WCLK_AFTER_S)         # a wclk edge still to come
                    t_edge = lane_emul.resume_clke_s(after, ready, ready) + WCLK_AFTER_S
                    counted_from = back
                    continue
                n = len(self.decided_at)
                if self.read is None:
                    last = max((j for j in range(n) if self.decided_at[j] <= ready), default=None)
                    if last is None or last < 9:
                        t_edge += 4e-9
                        continue
                    self.read = last - 9                # one word and two bits of slack
                if self.read + 8 > n or self.decided_at[self.read + 7] > ready + 1e-12:
                    raise lane_emul.EmulationError(f"loopback: word at {self.read} not decided by "
                                                   f"{ready:.4e} s")
                word = self.take_word()
                dut.wclk.value = 1
                if self.first_wclk_s is None:
                    self.first_wclk_s = t_edge
                await self._wait_until(t_edge + DOUT_AFTER_WCLK_S)
                dut.des_d.value = word
                self.words_out += 1
                await self._wait_until(t_edge + 2e-9)
                dut.wclk.value = 0
                counted_from = ready
                t_edge += 4e-9
