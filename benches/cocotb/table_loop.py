"""A loopback around the logic whose errors come from a window table, for cocotb.

One concept: what the logic's pins see when each (data bit, delay code, Vref code) either passes or fails
as a case's table says, in place of the link model (lane_emul.py). The logic's ser_d is looped back to
its des_d bit by bit, with the timing of lane_emul (a bit of the 8-bit word that the 16:8 stage holds
after a clk250 edge at T is launched at T + 6 ns + k UI and decided 1.5 ns later; des_div's wclk rises
0.46 ns after a word's last decision and dout follows 0.15 ns later), and with:
- the Vref DAC's settling: after a code change of n codes at the pins the bit sees the code
      v(t) = v_new + (v_old - v_new) * (2 n) ** (-t / t_s(n)),
      t_s(n) = 20.5 ns + (127.1 - 20.5) ns * ln(n) / ln(63)
  (half an LSB at t_s(n): the slow corner's figures of benches/blocks/dac_step.spice, one code
  20.5 ns and full scale 127.1 ns, cells/vref_dac6.spice), and a decision is judged by the table at
  the code nearest to v(t); a delay code takes effect at once (the strobe trim settles within its
  half period);
- a one-bit slip of the received stream each time the delay code crosses from 15 to 16 (a bit repeated)
  or back (a bit lost), as a strobe moving across a bit boundary would make;
- errors: a decision at a failing (bit, delay, Vref) is flipped with probability FLIP_P (a fixed seed);
  a bit marked stuck puts out its stuck value whatever it is sent; a bit marked noise puts out random
  bits (a dead receiver).
The table: "windows"[bit][delay] is a list of [lo, hi] runs of passing Vref codes (inclusive).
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
FLIP_P = 0.25
SLIP_AT = 16                   # the delay code at which the stream slips by one bit


class TableError(RuntimeError):
    """A window table that is missing or garbled."""


def pass_map(table):
    """bool [8, 32, 64]: (bit, delay, Vref) passes, from a case's table."""
    windows = table.get("windows") if isinstance(table, dict) else None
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
    for key in ("stuck", "noise"):
        values = table.get(key, [None] * BITS if key == "stuck" else [False] * BITS)
        if not isinstance(values, list) or len(values) != BITS:
            raise TableError(f"'{key}' needs {BITS} entries")
    for value in table.get("stuck", [None] * BITS):
        if value not in (None, 0, 1):
            raise TableError(f"'stuck' entries are null, 0 or 1, got {value!r}")
    for bit in range(BITS):
        if table.get("stuck", [None] * BITS)[bit] is not None or table.get("noise", [False] * BITS)[bit]:
            out[bit] = False
    return out


def settle_s(n):
    """DAC settling to half an LSB after a change of n codes (the module docstring; n need not be whole:
    a change that starts before the previous one has settled)."""
    if n <= 0:
        return 0.0
    return DAC_ONE_CODE_S + (DAC_FULL_S - DAC_ONE_CODE_S) * math.log(n) / math.log(VREF_CODES - 1)


class Dac:
    """One bit's Vref DAC as the loopback sees it (the module docstring's settling)."""

    def __init__(self, code=32):
        self.old = float(code)
        self.new = int(code)
        self.t_change = -1.0

    def set(self, code, t_s):
        code = int(code)
        if code != self.new:
            self.old = self.value(t_s)
            self.new = code
            self.t_change = t_s

    def value(self, t_s):
        n = abs(self.new - self.old)
        if n < 0.5 or t_s <= self.t_change:
            return self.old if t_s <= self.t_change else float(self.new)
        ts = settle_s(max(1.0, n))
        return self.new + (self.old - self.new) * (2.0 * n) ** (-(t_s - self.t_change) / ts)

    def code(self, t_s):
        return int(min(VREF_CODES - 1, max(0, round(self.value(t_s)))))


class TableLoopback(lane_emul.Loopback):
    """ser_d looped back to des_d with the table's errors (the module docstring)."""

    def __init__(self, dut, table, seed=1):
        self.dut = dut
        self.passes = pass_map(table)
        self.stuck = list(table.get("stuck", [None] * BITS))
        self.noise = [bool(v) for v in table.get("noise", [False] * BITS)]
        self.rng = random.Random(int(seed))
        self.dacs = [Dac() for _ in range(BITS)]
        self.stream = [[] for _ in range(BITS)]       # decided bits
        self.decided_at = []                            # decision instant of each stream position
        self.prev_delay = None
        self.read = None
        self.words_out = 0

    async def _tx_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk250)
            await ReadOnly()
            t = self.now_s()
            ser = int(dut.ser_d.value)
            codes = lane_emul.unpack_codes(dut.vref_code.value, 6)
            delay = int(dut.delay_code.value)
            for bit in range(BITS):
                self.dacs[bit].set(codes[bit], t)
            slip = 0
            if self.prev_delay is not None and (self.prev_delay < SLIP_AT) != (delay < SLIP_AT):
                slip = 1 if delay >= SLIP_AT else -1
            self.prev_delay = delay
            times = [t + LAUNCH_S + k * UI_S + DECIDE_S for k in range(lane_emul.WORD_BITS)]
            for bit in range(BITS):
                sent = lane_emul.word_bits(ser, bit)
                got = []
                for k in range(lane_emul.WORD_BITS):
                    if self.stuck[bit] is not None:
                        value = int(self.stuck[bit])
                    elif self.noise[bit]:
                        value = self.rng.getrandbits(1)
                    else:
                        value = int(sent[k])
                        if not self.passes[bit, delay, self.dacs[bit].code(times[k])] and \
                                self.rng.random() < FLIP_P:
                            value ^= 1
                    got.append(value)
                if slip > 0:
                    got = got[:1] + got                     # a bit decided twice
                elif slip < 0:
                    got = got[1:]                           # a bit lost
                self.stream[bit].extend(got)
            stamps = list(times)
            if slip > 0:
                stamps = stamps[:1] + stamps
            elif slip < 0:
                stamps = stamps[1:]
            self.decided_at.extend(stamps)

    async def _wclk_loop(self):
        dut = self.dut
        while True:
            if int(dut.des_rst.value) != 0:
                dut.wclk.value = 0
                self.read = None
                await FallingEdge(dut.des_rst)
            await RisingEdge(dut.clk250)
            t_edge = self.now_s() + 1.7e-9            # wclk's phase: 1.7 ns after a clk250 edge
            while True:
                await self._wait_until(t_edge)
                if int(dut.des_rst.value) != 0:
                    break
                ready = t_edge - WCLK_AFTER_S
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
                words = [self.stream[bit][self.read:self.read + 8] for bit in range(BITS)]
                self.read += 8
                dut.wclk.value = 1
                await self._wait_until(t_edge + DOUT_AFTER_WCLK_S)
                dut.des_d.value = lane_emul.pack_words(words)
                self.words_out += 1
                await self._wait_until(t_edge + 2e-9)
                dut.wclk.value = 0
                t_edge += 4e-9
