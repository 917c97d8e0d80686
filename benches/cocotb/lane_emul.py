"""Bit-level emulation of the byte lane's mixed-signal side around the logic, for cocotb.

One concept: what the logic's pins see of the transistor lane, built on the link model
(celsi.model.LinkModel, the contract's section 2):
- ser8 (ser_retime + ser_mux4) of each data bit: the 8-bit word that the logic's 16:8 stage holds
  after a clk250 rising edge at time T is captured by ser_retime on the next clk250 edge (T + 4 ns);
  its d0 is launched on the ph0 rising edge 2 ns later (cells/ser_retime.spice, timing), so
      launch of d_k = T + SER8_LAUNCH_S + k * UI,       SER8_LAUNCH_S = 6 ns,  k = 0..7
  and the serial stream of a bit is the concatenation of its words, d0 first;
- the receiver: each bit's stream goes through m.stream(bit).push(bits, vref_code, delay_code),
  with the codes that the logic's pins hold at that clk250 edge; decision n of bit b decides sent
  bit n - lag and is made at (contract section 2)
      t_b(n) = T0 + (n - lag_b(code)) * UI + sampling_instant_s(b, slicer(n), code)
  (T0 the launch of the first sent bit; slicer(n) = 'e' for even n, 'o' for odd n);
- des_div: clk_e / 4. Its rst is the logic's des_rst; after rst falls it counts clk_e rising
  edges and the fourth one (and every fourth after) ends a word. clk_e's edges are taken at the
  byte's clk_e decision instants (DecisionTimes), so wclk's phase follows the strobe path's delay
  code and the moment at which the logic released rst;
- des8: the word loaded after clk_e edge C holds, for every bit, the eight decisions made in
  eight slicing edges C - 4 ns + m UI (m = 0..7), dout0 the oldest (cells/des8.spice, bit map);
  wclk rises after the fourth clk_e edge after rst falls and every fourth after
  (cells/des_div.spice), WCLK_AFTER_CLKE_S after C, and dout changes DOUT_AFTER_WCLK_S after wclk.
  Those two delays are assumed: they are the typical-corner schematic figures of des8 when it held
  its own divider. des_div's and des8's own at tt are 0.77 ns and 0.24 .. 0.29 ns (cells/des_div.spice,
  cells/des8.spice: des_words), 0.31 ns and about 0.1 ns later; a design run of the logic bench
  (`LOGIC_JOBS=2 LOGIC_IDLE_JOBS=2 signoff sim signoff/celsi.toml logic`) with these two set to 0.77
  and 0.26 ns gave the same verdicts (100 failed checks, all in the 12 listed misses, none new;
  flagged_timeouts 8, repair_failures 0, repair_two_dead_flagged 2) and training_word_clocks_16 3804
  against 3800. The crossing's margins (docs/logic.md) are whole clock periods, far beyond what these
  fractions of a nanosecond move.
- wclk's phase (a run's configuration, wclk_phase_ns, 0 <= phase < 4 ns, or MODEL_PHASE for wclk where
  the rules above put it, unshifted, as the lane's own benches train; check_phase_ns): the lane
  does not fix wclk's phase against clk250 (it follows the strobe's flight and des_div's release), so the
  emulation sets it. At the first release of des_div's rst the instant of the first word's wclk edge
  that the rules above give is moved later by s (0 <= s < 4 ns) to the next instant that lies
  wclk_phase_ns after a clk250 rising edge: by s mod 1 ns in the launch instant (T0, every bit sent
  and every clk_e edge later by it: a longer flight) and by floor(s / 1 ns) clk_e edges in des_div's
  start (its release seen that many edges later). At a later release the launch offset is kept and
  des_div's start is again moved to the phase. The phase so set holds at the delay code of the release
  (16 after reset); a later delay code moves clk_e, and with it wclk, by the trim's own delay.
- the lost clock (Loopback): at a delay code of the setting at the pins at which the trim loses the
  clock (the model's lost[code] of that setting) clk_e stops, and so does des_div: a word whose clk_e
  edges (those after the last word's end, up to its own) meet the lost code at the pins (from the
  clk250 edge at which it is pushed) ends in no wclk rising edge, and des_d holds. When the code at the
  pins is good again (at a clk250 edge), des_div's count comes back as a divider that lost its input
  edges would: the first clk_e edge after that edge ends a word (where that edge lies within half a
  clk_e period of the old word grid, the one after it: never the phase of before), and every fourth
  after, so the crossing's write side has fallen behind its read side (where the clock came back
  before the word's end showed it lost, the first such edge whose wclk edge is still to come). Only
  des_rst puts wclk back to the release above (a release while the code at the pins is lost counts
  from the clock's return).
So the word latency (in 125 MHz cycles) comes out of these delays, the model's and the logic's.
The byte's lanes: as many as the model has (model_lanes: 8, or 9 with the spare of the 16-bit lane, lane
8), each lane a bit of ser_d, des_d and vref_code as above (lane j at [8j +: 8], [6j +: 6]). The ports:
the DUT's own names (celsi_logic), or with a byte's suffix (celsi16_logic's _0, _1: BytePins), so that
one LaneEmulator drives each byte of the 16-bit lane; clk125, clk250 and rst are shared.
"""

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.simtime import get_sim_time

UI_S = 500e-12                # one serial bit
CLK250_PERIOD_S = 4e-9
CLKE_PERIOD_S = 1e-9          # the strobe: one rising edge every two bits
SER8_LAUNCH_S = 6e-9          # 16:8 register update -> d0's launch edge (4 ns + 2 ns)
WCLK_AFTER_CLKE_S = 0.46e-9   # wclk after the clk_e edge that ends a word (assumed, see above)
DOUT_AFTER_WCLK_S = 0.15e-9   # dout after wclk rises (assumed, see above)
WORD_BITS = 8                 # des8 / ser8 word
BITS = 8                      # data bits of the byte (lanes of a byte without its spare)
LANES_ALLOWED = (8, 9)        # a byte's lanes: its eight data lanes, or those and the spare (lane 8)
DELAY_CODES = 32              # strobe trim codes
SETTINGS = 4                  # the strobe trim's settings (s1 s0), trim_setting at the pins


PHASE_PERIOD_NS = 4.0         # wclk_phase_ns lies in [0, 4): one clk250 period
MODEL_PHASE = "model"         # wclk_phase_ns of lane_emul alone: wclk where the model's delays and
                              # des_div's release put it, unshifted (the lane's own benches)


class EmulationError(RuntimeError):
    """The emulation met an inconsistency (a decision asked for before it exists, a word that is
    not eight decisions), or its configuration is missing or garbled."""


CLK125_PERIOD_NS = round(2 * CLK250_PERIOD_S * 1e9, 9)   # the word clock; it and clk250 rise together at 0
                                                       # (test_celsi_lane.start_clocks)


def tx_take_off_edge(t_ns, before, after, clk125_period_ns=CLK125_PERIOD_NS):
    """The 16:8 stage's whole-cycle paths (flow/celsi_logic.sdc, tx_take: a multicycle of 2 from clk125 into
    its low and high registers) hold only if those registers take nothing from clk125's registers on a
    clk250 edge between two clk125 edges: there low takes high and high holds (rtl/tx_16to8.sv). True where
    the clk250 edge at t_ns (ns) lies between clk125's rising edges and the registers' values (low, high)
    went from `before` to anything but (before's high, before's high)."""
    cycles = t_ns / clk125_period_ns
    if abs(cycles - round(cycles)) < 1e-6:
        return False
    return tuple(after) != (before[1], before[1])


def check_phase_ns(value, model_ok=False):
    """wclk's phase after a clk250 rising edge, ns: a finite number 0 <= phase < 4, or, where model_ok
    (lane_emul), MODEL_PHASE; a missing (None) or garbled one is refused (EmulationError)."""
    if value is None:
        raise EmulationError("no wclk_phase_ns: wclk's phase after a clk250 edge must be given")
    if model_ok and isinstance(value, str) and value == MODEL_PHASE:
        return MODEL_PHASE
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value) or \
            not 0 <= value < PHASE_PERIOD_NS:
        raise EmulationError(f"wclk_phase_ns must be a number 0 <= phase < {PHASE_PERIOD_NS:g} ns, "
                             f"got {value!r}")
    return float(value)


def phase_shift_s(natural_s, clk250_s, phase_s, period_s=CLK250_PERIOD_S):
    """The delay s, 0 <= s < one clk250 period, that moves an edge at natural_s to the next instant
    phase_s after a clk250 rising edge (clk250_s is one)."""
    target = clk250_s + phase_s + period_s * np.ceil((natural_s - clk250_s - phase_s) / period_s - 1e-9)
    shift = float(target - natural_s)
    return 0.0 if abs(shift) < 1e-15 else shift


def resume_clke_s(t_s, clke_s, grid_s, period_s=CLKE_PERIOD_S, word_s=CLK250_PERIOD_S):
    """The clk_e edge at which des_div's count comes back after its input edges stopped: the first clk_e
    edge after t_s (clk_e's edges at clke_s + j period_s), or the next one where that edge lies within half a
    clk_e period of the old word grid (grid_s + m word_s): a divider that lost its input edges does not
    come back on the phase of before."""
    j = int(np.floor((t_s - clke_s) / period_s + 1e-9)) + 1
    edge = clke_s + j * period_s
    off = (edge - grid_s) % word_s
    if min(off, word_s - off) < period_s / 2:
        edge += period_s
    return float(edge)


def word_bits(value, bit, width=WORD_BITS):
    """The width bits of data bit `bit` in a packed bus value (bit 0 of the word first)."""
    word = (int(value) >> (width * bit)) & ((1 << width) - 1)
    return np.array([(word >> k) & 1 for k in range(width)], dtype=np.uint8)


def pack_words(words, width=WORD_BITS):
    """Pack per-bit words (lists of 0/1, element 0 first) into one bus value (bit 0's word lowest)."""
    value = 0
    for bit, word in enumerate(words):
        if len(word) != width:
            raise EmulationError(f"bit {bit}: {len(word)} bits, expected {width}")
        for k, b in enumerate(word):
            value |= (int(b) & 1) << (width * bit + k)
    return value


def word_bits_all(value, width=WORD_BITS, count=BITS):
    """word_bits of every data bit at once: uint8 [count, width], row b data bit b's word, bit 0 first."""
    raw = np.frombuffer(int(value).to_bytes(width * count // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little").reshape(count, width)


def pack_word_array(words):
    """pack_words of an array [bits, width] of 0 and 1 (row b data bit b's word, element 0 first)."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] % 8 or ((words != 0) & (words != 1)).any():
        raise EmulationError(f"words must be rows of 0 and 1, a multiple of 8 each, got shape {words.shape}")
    return int.from_bytes(np.packbits(words.astype(np.uint8).ravel(), bitorder="little").tobytes(), "little")


def _pack_bits(words):
    """pack_word_array of rows already known to be 0 and 1 (uint8)."""
    return int.from_bytes(np.packbits(words, bitorder="little").tobytes(), "little")


def unpack_codes(value, width, count=BITS):
    """count codes of `width` bits from a packed bus value (code 0 lowest)."""
    value, mask = int(value), (1 << width) - 1
    return [(value >> (width * i)) & mask for i in range(count)]


_SPAN = np.arange(-3, 4)      # DecisionTimes.slots_near's slots about the estimate (span 3)
_EDGE_STEPS = np.arange(WORD_BITS) * UI_S                      # m UI, the word's slicing edges
_EDGES2 = np.arange(WORD_BITS)[None, :]


def model_lanes(model):
    """The lanes of a link model: the length of its per-lane offsets (8, or 9 with the spare); any other
    count is refused (EmulationError)."""
    try:
        lanes = len(np.asarray(model.offsets_v, dtype=float).ravel())
    except (AttributeError, TypeError, ValueError):
        raise EmulationError("the model gives no per-lane offsets (offsets_v)") from None
    if lanes not in LANES_ALLOWED:
        raise EmulationError(f"the model has {lanes} lanes; a byte has {' or '.join(map(str, LANES_ALLOWED))}")
    return lanes


SHARED_PORTS = ("clk125", "clk250", "rst")   # the ports that the bytes of celsi16_logic share


class BytePins:
    """One byte's ports of a DUT: name + suffix (celsi16_logic's ser_d_0, wclk_1, ...), the shared clocks and
    reset (SHARED_PORTS) as they are; with suffix "" the DUT's own ports (celsi_logic)."""

    def __init__(self, dut, suffix):
        if suffix not in ("", "_0", "_1"):
            raise EmulationError(f"a byte's port suffix is '', '_0' or '_1', got {suffix!r}")
        self._dut = dut
        self._suffix = suffix

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        if name in SHARED_PORTS:
            return getattr(self._dut, name)
        return getattr(self._dut, name + self._suffix)


class DecisionTimes:
    """Decision instants of the model, cached for the 32 delay codes of each of the trim's four settings:
    code k = 32 s + c is delay code c at setting s (the model's select_setting; it is left at setting 0).

    Slot n of bit b decides sent bit n - lag and is made at
        t_b(n) = T0 + (n - lag_b(code)) UI + sampling_instant_s(b, slicer(n), code)
    (contract section 2). The byte's clk_e decisions (the strobe's rising edges plus the slicer's
    aperture) are at T0 + e_phase(code) + 2 i UI, with e_phase = the model's instants(code)[0] +
    its pa_delay (celsi.model: the first E decision's effective instant, before the preamp's
    delay); slot n is an E decision when t_b(n) lies on that grid, an O decision otherwise.
    """

    def __init__(self, model, codes=range(SETTINGS * DELAY_CODES), lanes=BITS):
        self.lag = {}
        self.inst = {}
        self.e_phase = {}
        for code in codes:
            model.select_setting(code // DELAY_CODES)
            c = code % DELAY_CODES
            self.e_phase[code] = float(model.instants(c)[0] + model.pa_delay)
            for bit in range(lanes):
                self.lag[bit, code] = int(model.lag(bit, c))
                for slicer in ("e", "o"):
                    self.inst[bit, slicer, code] = float(model.sampling_instant_s(bit, slicer, c))
        model.select_setting(0)

    def is_e(self, bit, n, code):
        """Slot n of bit b is a clk_e decision: its E-formula instant lies on the clk_e grid."""
        t_e = (n - self.lag[bit, code]) * UI_S + self.inst[bit, "e", code]
        k = (t_e - self.e_phase[code]) / UI_S
        return int(round(k)) % 2 == 0

    def time_s(self, bit, n, code, t0_s):
        """t_b(n) = T0 + (n - lag) UI + sampling instant of slicer(n)."""
        slicer = "e" if self.is_e(bit, n, code) else "o"
        return t0_s + (n - self.lag[bit, code]) * UI_S + self.inst[bit, slicer, code]

    def clke_phase_s(self, code, t0_s):
        """One clk_e decision instant (all others are 1 ns apart)."""
        return t0_s + self.e_phase[code]

    def slots_near(self, bit, code, t0_s, t_s, span=3):
        """Slots n whose instant under `code` lies within `span` UI of t_s."""
        est = (t_s - t0_s - self.inst[bit, "e", code]) / UI_S + self.lag[bit, code]
        centre = int(round(est))
        return range(centre - span, centre + span + 1)


class Loopback:
    """What every emulation around the DUT shares: simulation time in seconds, its two loops started
    (_tx_loop on clk250, _wclk_loop for des_div and des8, each written by the emulation), and a wait
    until an absolute instant."""

    @staticmethod
    def now_s():
        return get_sim_time(unit="ps") * 1e-12

    def start(self):
        self.dut.wclk.value = 0
        self.dut.des_d.value = 0
        cocotb.start_soon(self._tx_loop())
        cocotb.start_soon(self._wclk_loop())

    def _clock_init(self):
        """The clock at the pins: lost or not (the code pushed last), the clk250 edges at which that changed
        (the latest few), and the words that ended in no wclk edge."""
        self.clock_lost = False
        self.lost_changes = []                                  # (t_s, lost), alternating
        self.stops = 0

    def note_clock(self, t_s, lost):
        """The clock's state from the clk250 edge at t_s on: lost (a lost code at the pins) or not."""
        lost = bool(lost)
        if lost != self.clock_lost:
            self.clock_lost = lost
            self.lost_changes.append((t_s, lost))
            del self.lost_changes[:-16]

    def clock_lost_between(self, t_a, t_b):
        """Whether the clock was lost at some instant of [t_a, t_b]."""
        changes = self.lost_changes
        state = bool(changes) and not changes[0][1]            # before the first change kept
        for t, lost in changes:
            if t <= t_a:
                state = lost
            elif t <= t_b and lost:
                return True
        return state

    async def _clock_back(self):
        """Wait, clk250 edge by clk250 edge, while the clock is lost: the instant of the clk250 edge at which
        it came back, or None where des_rst is raised first."""
        dut = self.dut
        while self.clock_lost:
            await First(RisingEdge(dut.clk250), RisingEdge(dut.des_rst))
            await Timer(1, unit="ps")                           # after the edge's word has been pushed
            if int(dut.des_rst.value) != 0:
                return None
        return self.lost_changes[-1][0] if self.lost_changes else self.now_s()

    async def _wait_until(self, t_s):
        dt_ps = int(round((t_s - self.now_s()) * 1e12))
        if dt_ps > 0:
            await Timer(dt_ps, unit="ps")


def lost_table(model):
    """bool [4 settings x 32 codes]: code 32 s + c loses the clock at setting s (the model's lost of each
    setting; the model is left at the setting it had)."""
    before = model.setting
    out = []
    for setting in range(SETTINGS):
        model.select_setting(setting)
        out += [bool(v) for v in np.asarray(model.lost, dtype=bool)]
    model.select_setting(before)
    if len(out) != SETTINGS * DELAY_CODES:
        raise EmulationError(f"the model's lost codes: {len(out)} values, expected {SETTINGS * DELAY_CODES}")
    return out


class LaneEmulator(Loopback):
    """ser8, the model and des_div + des8 around the DUT (celsi_logic), on every lane of the model
    (model_lanes); suffix: the byte's ports of celsi16_logic ("_0", "_1"), "" the DUT's own (BytePins)."""

    def __init__(self, dut, model, max_bits=1 << 18, wclk_phase_ns=None, suffix=""):
        self.dut = dut if not suffix or dut is None else BytePins(dut, suffix)
        if suffix and dut is None:
            BytePins(None, suffix)                              # the suffix checked all the same
        self.model = model
        self.lanes = lanes = model_lanes(model)
        phase = check_phase_ns(wclk_phase_ns, model_ok=True)
        self.phase_s = None if phase == MODEL_PHASE else phase * 1e-9
        self.launch_offset_s = None                             # set at the first release
        self.first_wclk_s = None                                # the first wclk rising edge after it
        self.clk250_s = None                                    # a clk250 rising edge
        self.times = DecisionTimes(model, lanes=lanes)
        self.streams = [model.stream(b) for b in range(lanes)]
        from celsi.model import StreamBatch
        self.batch = StreamBatch(self.streams)                  # the eight pushed together
        self.decisions = np.zeros((lanes, max_bits), dtype=np.uint8)
        self.sent = np.zeros((lanes, max_bits), dtype=np.uint8)
        self.slot_code = np.zeros(max_bits, dtype=np.int16)    # code 32 s + c each slot was made at
        self.slot_t = np.zeros((lanes, max_bits))              # slot_time of each slot pushed (s)
        self.n_timed = 0                                        # slots with slot_t set, at t0_timed
        self.t0_timed = None
        self.last_slot = [-1] * lanes                           # the last slot packed into a word
        self.last_bit = [0] * lanes                             # and its decision
        self._rows3 = np.arange(lanes)[:, None, None]
        self._rows2 = np.arange(lanes)[:, None]
        self.n_pushed = 0
        self.t0_s = None
        self.delay_code = 16                                    # 32 setting + delay code at the pins
        self.words_out = 0
        # DecisionTimes' figures as arrays [bit, code] (and [code]), for the slots' instants at once
        codes = range(SETTINGS * DELAY_CODES)
        self.lag_a = np.array([[self.times.lag[b, c] for c in codes] for b in range(lanes)], dtype=np.int64)
        self.inst_a = {sl: np.array([[self.times.inst[b, sl, c] for c in codes] for b in range(lanes)])
                       for sl in ("e", "o")}
        self.e_phase_a = np.array([self.times.e_phase[c] for c in codes])
        self._inst_e_col = [self.inst_a["e"][:, c][:, None] for c in codes]    # [code] -> (bit, 1)
        self._lag_col = [self.lag_a[:, c][:, None] for c in codes]
        self.lost_a = lost_table(model)                         # [code 32 s + c]: the clock is lost there
        self._clock_init()

    async def _tx_loop(self):
        """On every clk250 edge: the 16:8 stage's words into ser8 and through the model."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk250)
            await ReadOnly()
            self.push_word(self.now_s(), int(dut.ser_d.value), unpack_codes(dut.vref_code.value, 6, self.lanes),
                           int(dut.delay_code.value), int(dut.trim_setting.value))

    def push_word(self, t_edge, ser, vref, delay, setting=0):
        """The 16:8 stage's word ser (every lane's eight, packed as ser_d) at a clk250 edge at t_edge, with
        the Vref codes vref[lanes], the delay code and the trim's setting at the pins then: into ser8 and
        through the model (at that setting)."""
        if not (0 <= delay < DELAY_CODES and 0 <= setting < SETTINGS):
            raise EmulationError(f"delay code {delay} or setting {setting} out of range")
        if setting != self.model.setting:
            self.model.select_setting(setting)
        self.delay_code = DELAY_CODES * setting + delay
        self.note_clock(t_edge, self.lost_a[self.delay_code])
        if self.t0_s is None:
            self.t0_s = t_edge + SER8_LAUNCH_S
            self.clk250_s = t_edge
        n = self.n_pushed
        if n + WORD_BITS > self.sent.shape[1]:
            raise EmulationError("emulation buffer full: raise max_bits")

        bits = word_bits_all(ser, count=self.lanes)
        self.sent[:, n:n + WORD_BITS] = bits
        self.decisions[:, n:n + WORD_BITS] = self.batch.push(bits, vref, delay)
        self.slot_code[n:n + WORD_BITS] = self.delay_code
        self.n_pushed = n + WORD_BITS

    def slot_time(self, bit, n):
        """Instant of slot n of `bit` under the delay code that the model made it with."""
        return self.times.time_s(bit, n, int(self.slot_code[n]), self.t0_s)

    def _time_slots(self):
        """slot_t of every slot pushed, each as slot_time gives it (the same operations, on arrays), at
        the present T0 (all again where T0 has moved since)."""
        if self.t0_timed != self.t0_s:
            self.t0_timed, self.n_timed = self.t0_s, 0
        a, b = self.n_timed, self.n_pushed
        if b <= a:
            return
        n = np.arange(a, b, dtype=np.int64)
        code = self.slot_code[a:b].astype(np.int64)
        steps = (n[None, :] - self.lag_a[:, code]) * UI_S                    # (n - lag) UI
        inst_e = self.inst_a["e"][:, code]
        k = (steps + inst_e - self.e_phase_a[code][None, :]) / UI_S
        is_e = np.rint(k).astype(np.int64) % 2 == 0                         # DecisionTimes.is_e
        self.slot_t[:, a:b] = self.t0_s + steps + np.where(is_e, inst_e, self.inst_a["o"][:, code])
        self.n_timed = b

    def des8_word(self, clke_s, code):
        """The packed 64-bit des8 word loaded after the clk_e edge at clke_s.

        For each of the word's eight slicing edges, E_m = clke_s - 4 ns + m UI (m = 0..7, E_0 a clk_e
        edge), the decision taken is the slot nearest in time (each slot placed by the delay code it
        was made with), of a later slot than the last one packed. Where the delay code moves a
        slicing instant across a slot boundary, the model's stream holds one physical decision twice
        (the lag grows) or skips one (it shrinks); taking one decision an edge keeps one bit a slicing
        edge, as des8's shift registers do, and a skipped one is stood in for by its neighbour (a
        one-bit disturbance at that code change, which the training's settling time covers).
        The candidates of an edge are the slots within 3 of its estimate under `code`
        (DecisionTimes.slots_near), the first nearest taken. All edges of all bits are looked at once
        with no regard to the last slot packed; where that choice is a later slot than the last one
        packed on every edge, in order, each within half a UI, it is the word; elsewhere the edges of that
        bit are taken one by one as above.
        """
        self._time_slots()
        t0, n_pushed = self.t0_s, self.n_pushed
        base = clke_s - 4e-9
        edges = base + _EDGE_STEPS                                          # E_m, m = 0..7
        est = ((edges - t0)[None, :] - self._inst_e_col[code]) / UI_S + self._lag_col[code]
        cand = np.rint(est).astype(np.int64)[:, :, None] + _SPAN            # (bit, m, 7) slots
        slot = np.clip(cand, 0, n_pushed - 1)
        valid = slot == cand                                                # 0 <= slot < n_pushed
        rows3, rows2 = self._rows3, self._rows2
        dt = np.where(valid, np.abs(self.slot_t[rows3, slot] - edges[None, :, None]), np.inf)
        pick = np.argmin(dt, axis=2)                                        # the first nearest
        best = cand[rows2, _EDGES2, pick]                                   # (bit, m)
        best_dt = dt[rows2, _EDGES2, pick]
        bits = self.decisions[rows2, slot[rows2, _EDGES2, pick]]
        plain = ((best_dt <= UI_S / 2).all(axis=1) & (best[:, 1:] > best[:, :-1]).all(axis=1) &
                 (best[:, 0] > self.last_slot)).tolist()
        if all(plain):                                                      # every bit's word as chosen
            self.last_slot = best[:, -1].tolist()
            self.last_bit = bits[:, -1].tolist()
            return _pack_bits(bits)
        words = bits.copy()
        for bit in range(self.lanes):
            if plain[bit]:
                self.last_slot[bit] = int(best[bit, -1])
                self.last_bit[bit] = int(bits[bit, -1])
                continue
            for m in range(WORD_BITS):
                edge = base + m * UI_S
                if np.isfinite(best_dt[bit, m]) and best[bit, m] > self.last_slot[bit]:
                    b_n, b_dt = int(best[bit, m]), float(best_dt[bit, m])
                else:
                    b_n, b_dt = None, None
                    for k in range(len(_SPAN)):
                        n = int(cand[bit, m, k])
                        if n <= self.last_slot[bit] or not valid[bit, m, k]:
                            continue
                        if b_n is None or dt[bit, m, k] < b_dt:
                            b_n, b_dt = n, float(dt[bit, m, k])
                if b_n is None:
                    if edge > t0 + n_pushed * UI_S - 2e-9:
                        raise EmulationError(f"bit {bit}: no decision at {edge:.4e} s ({n_pushed} "
                                             "slots pushed)")
                    words[bit, m] = self.last_bit[bit]   # before the first bit reached the receiver
                    continue
                if b_dt > UI_S / 2:
                    words[bit, m] = self.last_bit[bit]   # a skipped slot: its neighbour stands in
                    continue
                self.last_slot[bit] = b_n
                self.last_bit[bit] = int(self.decisions[bit, b_n])
                words[bit, m] = self.last_bit[bit]
        return _pack_bits(words)

    async def _wclk_loop(self):
        """des_div and des8: wclk and dout0..dout7 of every lane."""
        dut = self.dut
        while True:
            if int(dut.des_rst.value) != 0:
                dut.wclk.value = 0
                await FallingEdge(dut.des_rst)
            while self.t0_s is None:
                await RisingEdge(dut.clk250)
            if self.clock_lost and await self._clock_back() is None:
                continue                                        # des_div counts from the clock's return
            t_release = self.now_s()
            code = self.delay_code
            # first clk_e rising edge after the release, then the fourth: the first word's end
            phase = self.times.clke_phase_s(code, self.t0_s)
            k = int(np.floor((t_release - phase) / CLKE_PERIOD_S)) + 1
            k += 3
            # wclk's phase (the module docstring): the launch offset once, des_div's start each release
            natural = self.times.clke_phase_s(code, self.t0_s) + k * CLKE_PERIOD_S + WCLK_AFTER_CLKE_S
            shift = 0.0 if self.phase_s is None else phase_shift_s(natural, self.clk250_s, self.phase_s)
            if self.launch_offset_s is None:
                self.launch_offset_s = shift % CLKE_PERIOD_S
                if self.launch_offset_s > CLKE_PERIOD_S - 1e-15:
                    self.launch_offset_s = 0.0
                self.t0_s += self.launch_offset_s
                shift -= self.launch_offset_s
            k += int(round(shift / CLKE_PERIOD_S))
            first = True
            counted_from = t_release                            # the word's clk_e edges lie after it
            while True:
                code = self.delay_code
                clke = self.times.clke_phase_s(code, self.t0_s) + k * CLKE_PERIOD_S
                await self._wait_until(clke + WCLK_AFTER_CLKE_S)
                if int(dut.des_rst.value) != 0:
                    break
                if self.clock_lost_between(counted_from, clke):
                    # des_div lost clk_e edges in this word: no word end, des_d held, until the clock is back
                    self.stops += 1
                    back = await self._clock_back()
                    if back is None:
                        break
                    phase = self.times.clke_phase_s(self.delay_code, self.t0_s)
                    after = max(back, self.now_s() - WCLK_AFTER_CLKE_S)   # a wclk edge still to come
                    k = int(round((resume_clke_s(after, phase, clke) - phase) / CLKE_PERIOD_S))
                    counted_from = back
                    continue
                dut.wclk.value = 1
                if first and self.first_wclk_s is None:
                    # the phase that the run set is that of the first release (a later one, after the
                    # logic restarts the receiver, starts where clk_e is then)
                    self.first_wclk_s = clke + WCLK_AFTER_CLKE_S
                first = False
                word = self.des8_word(clke, code)
                await self._wait_until(clke + WCLK_AFTER_CLKE_S + DOUT_AFTER_WCLK_S)
                dut.des_d.value = word
                self.words_out += 1
                await self._wait_until(clke + WCLK_AFTER_CLKE_S + 2e-9)
                dut.wclk.value = 0
                counted_from = clke
                k += 4
