"""The bit-by-bit link model of one CELSI byte lane, from the block runs' parameters (celsi.params).

One concept: what each data bit's receiver decides, bit by bit, for the bits sent, the Vref code and
the strobe delay code. Its equations (docs/model.md gives them with their assumptions), on the pad
time axis tau (s) from the launch of the victim's bit 0 (the 50 % crossing of the ser_mux4 phase edge
that launches it), bits n launched at T_n = n UI:

  pad(tau)  = pad_low + dV b[-1]
              + sum_n [b_n > b_(n-1)] R(tau - T_n) - [b_n < b_(n-1)] F(tau - T_n)            (V)
              + sum_m X_a(tau - T_m - t_nb) + X_b(tau - T_m - t_nb)                          (V)
    dV = pad_high - pad_low; R, F the line's measured rising and falling step responses (from the
    phase edge, through ser_mux4, sstl_drv, pads, chan_3mm, rx_term and the loaded receiver); X_a, X_b
    each neighbour's measured rising or falling crosstalk step at the victim pad, launched t_nb after
    each phase crossing (the lane bench's 200 ps after the edge, less the phase's own lag).
  vin(tau)  = pad(tau - skew) - vref(code) - pa_offset - offset_bit                           (V)
  u(tau)    = pa_limit tanh(pa_gain vin(tau) / pa_limit)                                      (V)
  z(tau)    = one pole of pa_f3db_hz on u: dz/dtau = 2 pi pa_f3db_hz (u - z)                  (V)
    the preamp's differential output is z(t - pa_delay) at real time t.
  s_e(i)    = 2 i UI + stb_clk_e(setting, delay code) + sa_aperture_e + jitter                 (s)
  s_o(i)    = 2 i UI + stb_clk_o(setting, delay code) + sa_aperture_o + jitter                 (s)
    the slicers' decision instants: clk_e and clk_o after the strobe's rising launch edges, which
    are the launch edges of the even bits (the strobe rises at every ph0 and ph180 edge), at the
    trim's setting (LinkModel's setting, select_setting) and delay code. A code at which the trim
    loses the clock (stb_lost) decides nothing: its decisions are 0 (des8 takes no new word), and the
    sweep counts every one of its points as failing.
  q         = [ z(s - pa_delay) + pa_gain n > pa_gain sa_offset ]                              (0/1)
    n ~ N(0, noise_in_rms) input-referred noise (from the preamp's .noise run), jitter ~ N(0,
    jitter_rms) (the strobe path's supply sensitivity times a stated supply noise), both seeded.

Decisions come in slots: slot j holds the decision whose effective instant s - pa_delay - skew lies
in [j UI, (j + 1) UI) for slicer E; slicer O's decision after it fills slot j + 1. Slot j decides bit
j - lag. Any error rate from this model is an estimate under these assumptions.

Lanes: bits = 8 (the byte's data lanes 0..7, the default) or 9 (and the spare, lane 8); "bit" in every
method is a lane 0 .. bits - 1. Dead lanes (dead = {lane: mode}), in every path that decides or draws a
waveform (Stream, StreamBatch, slicer_record, sweep, pad_waveform, slicer_input_waveform):
  open:   pad(tau) = vtt (the corner's vtt_v: the receiver's pad through its termination, no line and no
          crosstalk), so vin = vtt - vref(code) - pa_offset - offset_bit and the slicers decide on their
          offsets and the noise: constant decisions, or noise where vref sits at vtt.
  short:  lane k's microbump shorted to lane k + 1's: both receivers see one node,
          node(tau) = (pad_k(tau - skew_k) + pad_(k+1)(tau - skew_(k+1))) / 2 (two equal drivers and lines
          into two terminations, superposed), each pad with its own bits and neighbours' crosstalk; each
          receiver applies its own Vref, offset and instants to it. The partner's bits are an argument.
A lane's crosstalk comes from its own two neighbour streams (the lane bench's a and b sources), not from
the other lanes' data: a dead lane leaves every live lane's decisions as they are without it.
"""

import copy
import math

import numpy as np

from celsi import params as params_module
from celsi import prbs

UI_S = 500e-12                        # s, unit interval at 2 Gb/s
BITS = 8                              # data bits of the byte lane (LinkModel's default lane count)
LANE_COUNTS = (8, 9)                  # a model's lanes: the byte's eight data lanes, or those and the spare (lane 8)
GRID_PER_UI = 25                      # model grid points a UI (20 ps)
VREF_CODES = 64
DELAY_CODES = 32
LANE_T0_S = 1e-9                      # the lane bench's first ph0 edge (celsi.lane.T0_S)
NEIGHBOUR_SKEW_S = 200e-12            # the lane bench launches the neighbours this long after each phase
                                      # edge (celsi.lane.NEIGHBOUR_SKEW_S)
# celsi.lane.NEIGHBOUR_STATES: the PRBS7 start states of each line's two neighbours, a and b: data lane n's at
# 2n, 2n + 1 (n = 0..7), the strobe's at 16, 17, the spare's (lane 8) at 18, 19. Entry n is 0x01 + 7 n taken
# into the 7-bit states 1..127, 1 + (7 n mod 127): 0x01 + 7 n for n = 0..18, and 7 for n = 19 (0x01 + 7 x 19 =
# 134 is no 7-bit state).
NEIGHBOUR_STATES = [1 + (7 * n) % 127 for n in range(20)]
STROBE_NEIGHBOURS = 16                # the strobe's neighbours' first entry
SPARE_LANE = 8
SPARE_NEIGHBOURS = 18                 # the spare's neighbours' first entry
DEAD_MODES = ("open", "short")        # a dead lane: its microbump open, or shorted to the next lane's
LOOKAHEAD_UI = 0.5                    # the pad's response to a bit launched later starts after 0.15 ns at least


class ModelError(ValueError):
    """The model's parameters are missing or not physical, or a call's arguments are wrong."""


def neighbour_states(lane):
    """(a, b): the PRBS7 start states of lane's two neighbours (lane 0..8, 8 the spare)."""
    lane = _code(lane, SPARE_LANE + 1, "lane")
    first = SPARE_NEIGHBOURS if lane == SPARE_LANE else 2 * lane
    return NEIGHBOUR_STATES[first], NEIGHBOUR_STATES[first + 1]


def _code(value, count, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ModelError(f"{what} must be an integer 0 .. {count - 1}, got {value!r}")
    return int(value)


def _bits(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.dtype.kind not in "biu":
        raise ModelError(f"{what} must be a 1-D array of 0 and 1")
    if array.size and (array.max() > 1 or (array.dtype.kind == "i" and array.min() < 0)):
        raise ModelError(f"{what} must be a 1-D array of 0 and 1")
    return array


def _resample(values, dt_from, dt_to, length, shift=0.0, settled=None):
    """values (sampled every dt_from from 0) at k dt_to - shift, k = 0 .. length - 1; 0 before 0 and the
    last value (or `settled`) after the record."""
    t_from = np.arange(values.size) * dt_from
    t_to = np.arange(length) * dt_to - shift
    end = values[-1] if settled is None else settled
    return np.interp(t_to, t_from, values, left=0.0, right=end)


class LinkModel:
    """The byte lane's model at one corner: LinkModel(params, offsets_v=None, skews_s=None, seed=1,
    setting=0, bits=8, dead=None); select_setting(s) moves it to the trim's setting s (0 .. 3).

    bits: the lanes, 8 (the byte's data lanes 0..7, the default) or 9 (and the spare, lane 8); every
    method that takes a bit takes a lane 0 .. bits - 1, and offsets_v, skews_s hold one value a lane."""

    UI_S = UI_S
    BITS = BITS                   # the class's default; an instance's BITS is its own lane count

    def __init__(self, p, offsets_v=None, skews_s=None, seed=1, setting=0, bits=BITS, dead=None):
        if isinstance(p, dict):
            try:
                p = params_module.Params(p)
            except params_module.ParamsError as error:
                raise ModelError(f"parameters: {error}") from None
        if not isinstance(p, params_module.Params):
            raise ModelError(f"expected celsi.params.Params, got {type(p).__name__}")
        try:
            params_module.check(p.document)
        except params_module.ParamsError as error:
            raise ModelError(f"parameters: {error}") from None
        self.p = p
        if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits not in LANE_COUNTS:
            raise ModelError(f"bits must be one of {LANE_COUNTS} (lanes), got {bits!r}")
        self.bits = self.BITS = int(bits)
        self.offsets_v = self._per_bit(offsets_v, "offsets_v", 0.5)
        self.skews_s = self._per_bit(skews_s, "skews_s", 2 * UI_S)
        self.dead, self.partner = self._dead_lanes(dead)            # {lane: mode}, {lane: the lane shorted to it}
        self.vtt = float(p.corner["vtt_v"])                         # V, an open lane's pad (its termination's rail)
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
            raise ModelError(f"seed must be an integer, got {seed!r}")
        self.seed = int(seed)

        dt_step = p["step_dt_s"]                                    # s, the block runs' grid
        self.dt = UI_S / GRID_PER_UI                                # s, the model's grid
        self.pad_low = p["pad_low_v"]                               # V
        self.swing = p["pad_high_v"] - p["pad_low_v"]               # V, dV
        rise, fall = p["line_rise_step_v"], p["line_fall_step_v"]
        self.t_nb = NEIGHBOUR_SKEW_S - p["phase_edge_lag_s"]        # s, neighbours' launch after a phase crossing
        span_s = max(rise.size, p["xtalk_a_rise_v"].size) * dt_step + self.t_nb
        self.H = int(math.ceil(span_s / UI_S))                      # bits of history a kernel spans
        n = self.H * GRID_PER_UI
        # Kernels on the model grid, one row a bit of age (m = 0 .. H-1), one column a grid phase.
        kernels = [_resample(rise, dt_step, self.dt, n, settled=self.swing),
                   -_resample(fall, dt_step, self.dt, n, settled=self.swing)]
        for name in ("xtalk_a_rise_v", "xtalk_a_fall_v", "xtalk_b_rise_v", "xtalk_b_fall_v"):
            kernels.append(_resample(p[name], dt_step, self.dt, n, shift=self.t_nb, settled=0.0))
        self._step_kernels = kernels                                # on the model grid
        self.kernel = [k.reshape(self.H, GRID_PER_UI) for k in kernels]   # (H, K) each: age m, phase k
        self.table = self._pattern_table()                          # (2^(H+1), K): the pad's row a pattern

        self.gain = p["pa_gain"]                                    # 1
        self.limit = p["pa_limit_v"]                                # V
        self.pole = math.exp(-2 * math.pi * p["pa_f3db_hz"] * self.dt)   # 1, per grid step
        k = np.arange(GRID_PER_UI)
        # One UI of the pole at once: z[r, k] = pole^(k+1) s_r + sum_(k' <= k) (1 - pole) pole^(k-k') u[r, k'],
        # s_r the output at the end of the row before.
        self.pole_rows = np.where(k[None, :] >= k[:, None],
                                  (1 - self.pole) * self.pole ** (k[None, :] - k[:, None]), 0.0)   # (K, K)
        self.pole_start = self.pole ** (k + 1)                      # (K,)
        self.pa_delay = p["pa_delay_s"]                             # s
        self.pa_offset = p["pa_offset_v"]                           # V
        self.sa_offset = {"e": p["sa_offset_e_v"], "o": p["sa_offset_o_v"]}       # V, pad-referred
        self.aperture = {"e": p["sa_aperture_e_s"], "o": p["sa_aperture_o_s"]}    # s
        self.select_setting(setting)                                # self.clk, self.lost of the setting
        self.vref = p["dac_vref_v"]                                 # V, a code each
        self.noise_v = p["noise_in_rms_v"]                          # V rms, input-referred
        self.jitter_s = p["jitter_rms_s"]                           # s rms
        self.crossing_s = self._crossing()                          # s, eye edge on the tau axis

    def select_setting(self, setting):
        """Take the trim's setting (0 .. 3): its clk_e and clk_o delays (s, a code each) and the codes
        that lose the clock."""
        try:
            clk_e, clk_o, lost = params_module.strobe_table(self.p, setting)
        except params_module.ParamsError as error:
            raise ModelError(str(error)) from None
        self.setting = int(setting)
        self.clk = {"e": clk_e, "o": clk_o}
        self.lost = lost
        self._firsts = {}

    def _dead_lanes(self, dead):
        """({lane: "open" | "short"}, {lane: its partner}) from dead (None, or a dict of lanes 0 .. bits - 1).

        "open": the lane's microbump is open; "short": lane k's microbump is shorted to lane k + 1's (both
        are dead; k + 1 must be a lane of the model). A lane takes part in one fault at most (a chain of
        shorts, or a lane both open and shorted, is refused), and a shorted pair's skews differ by less
        than a UI (the node's rows look one UI ahead at most)."""
        if dead is None:
            return {}, {}
        if not isinstance(dead, dict):
            raise ModelError(f"dead must be a dict {{lane: 'open' | 'short'}}, got {type(dead).__name__}")
        faults, partner, taken = {}, {}, {}
        for lane in sorted(dead, key=lambda k: (not isinstance(k, (int, np.integer)), str(k))):
            mode = dead[lane]
            if isinstance(lane, bool) or not isinstance(lane, (int, np.integer)) or not 0 <= lane < self.bits:
                raise ModelError(f"dead: lane {lane!r} is not a lane 0 .. {self.bits - 1}")
            lane = int(lane)
            if not isinstance(mode, str) or mode not in DEAD_MODES:
                raise ModelError(f"dead: lane {lane}: mode {mode!r} is not one of {', '.join(DEAD_MODES)}")
            lanes = (lane,) if mode == "open" else (lane, lane + 1)
            if mode == "short" and lane + 1 >= self.bits:
                raise ModelError(f"dead: lane {lane} is the last lane of {self.bits}: no lane {lane + 1} to short to")
            for k in lanes:
                if k in taken:
                    raise ModelError(f"dead: lane {k} is in two faults ({taken[k]} and lane {lane} {mode})")
                taken[k] = f"lane {lane} {mode}"
            faults[lane] = mode
            if mode == "short":
                partner[lane], partner[lane + 1] = lane + 1, lane
                if abs(self.skews_s[lane + 1] - self.skews_s[lane]) >= UI_S:
                    raise ModelError(f"dead: lanes {lane} and {lane + 1} shorted: their skews must differ by "
                                     "less than one UI")
        return faults, partner

    def fault(self, bit):
        """The lane's fault: None (live), "open", or "short" (either lane of a shorted pair)."""
        bit = _code(bit, self.bits, "bit")
        if bit in self.partner:
            return "short"
        return self.dead.get(bit)

    def _partner_bits(self, bit, sent, partner_sent):
        """partner_sent checked: the bits lane bit's shorted partner sends over sent's slots (required for a
        shorted lane, refused for any other)."""
        if bit not in self.partner:
            if partner_sent is not None:
                raise ModelError(f"lane {bit} is not shorted: it takes no partner's bits")
            return None
        if partner_sent is None:
            raise ModelError(f"lane {bit} is shorted to lane {self.partner[bit]}: give the bits that lane sends "
                             "(partner_sent)")
        partner_sent = _bits(partner_sent, "partner_sent")
        if partner_sent.shape != sent.shape:
            raise ModelError(f"partner_sent must hold as many bits as sent ({sent.size}), got {partner_sent.size}")
        return partner_sent

    def _per_bit(self, values, what, bound):
        if values is None:
            return np.zeros(self.bits)
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{what} must be {self.bits} finite numbers of magnitude <= {bound:g}") from None
        if array.shape != (self.bits,) or not np.all(np.isfinite(array)) or np.any(np.abs(array) > bound):
            raise ModelError(f"{what} must be {self.bits} finite numbers of magnitude <= {bound:g}")
        return array

    # ---- the receiver's front end on the model grid ----

    def _pattern_table(self):
        """The pad's row (V, K points of one UI) for each pattern of the bits b[j-H] .. b[j]:
            pattern index = sum_m b[j-m] 2^m, m = 0 .. H
            row = pad_low + dV b[j-H] + sum_(m < H) [b[j-m] > b[j-m-1]] R_m - [b[j-m] < b[j-m-1]] F_m
        (R_m, F_m: the kernels' rows at age m; transitions older than H UI have settled)."""
        H = self.H
        index = np.arange(2 ** (H + 1))
        bits = (index[:, None] >> np.arange(H + 1)[None, :]) & 1        # (P, H+1): b[j-m]
        rises = ((bits[:, :H] == 1) & (bits[:, 1:] == 0)).astype(float)
        falls = ((bits[:, :H] == 0) & (bits[:, 1:] == 1)).astype(float)
        rise, fall = self.kernel[0], self.kernel[1]                      # fall holds -F already
        return self.pad_low + self.swing * bits[:, H:H + 1] + rises @ rise + falls @ fall

    def _pole(self, u, start):
        """The one pole over rows of one UI: u (..., R, K) (V), start (...) the output before row 0.
            s_(r+1) = pole^K s_r + part[r, K-1]  (the output at each row's end)"""
        part = u @ self.pole_rows                                         # (..., R, K)
        ends = part[..., -1]
        decay = self.pole_start[-1]
        s = np.empty(ends.shape)
        if ends.ndim == 1:
            value = float(start)
            for r, end in enumerate(ends.tolist()):
                s[r] = value
                value = decay * value + end
        else:
            value = np.asarray(start, dtype=float)
            for r in range(ends.shape[-1]):
                s[..., r] = value
                value = decay * value + ends[..., r]
        return part + self.pole_start * s[..., None]

    def _preamp(self, vin):
        """z on the model grid (last axis) from vin (V), from rest at vin's first point: the limiter
        u = pa_limit tanh(pa_gain vin / pa_limit), then the one pole, z[i] = p z[i-1] + (1 - p) u[i]
        with p = exp(-2 pi pa_f3db_hz dt) (the pole's step response at the grid points)."""
        from scipy.signal import lfilter    # here, not at the import: a model made once and loaded where
                                            # it is used (celsi.training's runs) takes no scipy there
        u = self.limit * np.tanh(self.gain * vin / self.limit)            # V
        z, _ = lfilter([1.0 - self.pole], [1.0, -self.pole], u, axis=-1, zi=self.pole * u[..., :1])
        return z

    def _crossing(self):
        """tau (s) at which z crosses 0 after a lone 0 -> 1 and 1 -> 0 at tau = 0, vref at mid-swing,
        averaged: the eye's edge on the tau axis, from which the lag is counted."""
        mid = self.pad_low + self.swing / 2
        times = []
        for kernel, start in ((self._step_kernels[0], self.pad_low), (self._step_kernels[1], self.pad_low + self.swing)):
            z = self._preamp(start + kernel - mid)
            above = z > 0 if start < mid else z < 0
            if not above.any():
                raise ModelError("the model's preamp output never crosses 0 after a step: no eye")
            k = int(np.argmax(above))
            if k == 0:
                raise ModelError("the model's preamp output starts on the far side of 0 before a step")
            times.append((k - 1 + z[k - 1] / (z[k - 1] - z[k])) * self.dt)   # linear between the points
        return float(np.mean(times))

    def instants(self, delay_code):
        """(phase_e, phase_o) (s): effective decision instants s - pa_delay (before skew and jitter) of the
        first E and O decisions, E after the rising launch at tau = 0."""
        code = _code(delay_code, DELAY_CODES, "delay_code")
        return (self.clk["e"][code] + self.aperture["e"] - self.pa_delay,
                self.clk["o"][code] + self.aperture["o"] - self.pa_delay)

    def _slot_times(self, bit, delay_code, slots):
        """Effective instants tau_j (s) of slots j (an int array), without jitter, and which are E's.

        E's decisions fill the slots of parity `first`, at 2 i UI + phase; O's decision after each
        E's fills the next slot, o_after later."""
        phase, first, o_after = self._first(bit, delay_code)
        is_e = (slots - first) % 2 == 0
        base = np.where(is_e, slots - first, slots - first - 1) * UI_S    # s, 2 i UI of the pair
        return base + phase + np.where(is_e, 0.0, o_after), is_e

    def _first(self, bit, delay_code):
        key = (bit, delay_code)                     # of the present setting (select_setting clears them)
        if key not in self._firsts:
            self._firsts[key] = self._first_of(bit, delay_code)
        return self._firsts[key]

    def _first_of(self, bit, delay_code):
        """(phase, first, o_after): E's effective instant within its 2 UI period (s), E's slot parity,
        and O's instant after E's (s)."""
        a_e, a_o = self.instants(delay_code)
        phase = (a_e - self.skews_s[bit]) % (2 * UI_S)
        return phase, int(math.floor(phase / UI_S)), a_o - a_e

    def lag(self, bit, delay_code):
        """Slots between a bit's launch and its decision: slot j decides bit j - lag (>= 0).

        E's decision in slot `first` (effective instant `phase`) decides the bit whose eye holds it:
        n = floor((phase - crossing) / UI), the crossing being the eye's edge on the tau axis."""
        bit = _code(bit, self.bits, "bit")
        phase, first, _ = self._first(bit, delay_code)
        return first - int(math.floor((phase - self.crossing_s) / UI_S))

    def sampling_instant_s(self, bit, slicer, delay_code):
        """The slicer's decision instant (s) after the launch edge of the bit it decides."""
        bit = _code(bit, self.bits, "bit")
        if slicer not in ("e", "o"):
            raise ModelError(f"slicer must be 'e' or 'o', got {slicer!r}")
        phase, first, o_after = self._first(bit, delay_code)
        decided = first - self.lag(bit, delay_code)                       # the bit E decides
        real = phase + self.pa_delay + self.skews_s[bit]                  # s, E's clock edge plus aperture
        if slicer == "e":
            return float(real - decided * UI_S)
        return float(real + o_after - (decided + 1) * UI_S)

    def lane_launch_s(self, k):
        """The k-th phase edge's 50 % crossing in the lane bench (s): ph0 starts at 1 ns, a phase a UI."""
        return LANE_T0_S + k * UI_S + self.p["phase_edge_lag_s"]

    def vref_v(self, code):
        return float(self.vref[_code(code, VREF_CODES, "vref code")])

    def stream(self, bit):
        return Stream(self, _code(bit, self.bits, "bit"))

    # ---- waveforms in absolute time, as the lane bench's stimulus launches them ----

    def pad_waveform(self, bit, sent, neighbour_a, neighbour_b, t0_s, t_s,
                     neighbour_t0_s=LANE_T0_S + NEIGHBOUR_SKEW_S - UI_S, partner=None):
        """V at the victim's receiver pad at times t_s (s).

        sent[n] is launched at t0_s + n UI (t0_s: the 50 % crossing of the phase edge that launches
        sent[0], as celsi.lane.launch_edges finds it; for the lane's first word, lane_launch_s(4));
        the line is low before. The neighbours hold neighbour_x[m] from neighbour_t0_s + m UI on
        (celsi.lane's stepped sources: value 0 from t = 0, each change a ramp that starts there).
        A dead lane: open, vtt at every time (no line, no crosstalk); shorted, the mean of its own pad and
        its partner's, partner = (sent, neighbour_a, neighbour_b) of the partner lane (required there,
        refused elsewhere), each pad with its own skew.
        """
        bit = _code(bit, self.bits, "bit")
        if (partner is not None) != (bit in self.partner):
            raise ModelError(f"lane {bit} is shorted to lane {self.partner[bit]}: give partner = (sent, neighbour_a, "
                             "neighbour_b) of that lane" if bit in self.partner else
                             f"lane {bit} is not shorted: it takes no partner")
        if partner is not None:
            if not isinstance(partner, (tuple, list)) or len(partner) != 3:
                raise ModelError("partner must be (sent, neighbour_a, neighbour_b) of the partner lane")
            own = self._pad_alone(bit, sent, neighbour_a, neighbour_b, t0_s, t_s, neighbour_t0_s)
            other = self._pad_alone(self.partner[bit], *partner, t0_s, t_s, neighbour_t0_s)
            return 0.5 * (own + other)
        v = self._pad_alone(bit, sent, neighbour_a, neighbour_b, t0_s, t_s, neighbour_t0_s)
        if self.dead.get(bit) == "open":
            return np.full(v.shape, self.vtt)
        return v

    def _pad_alone(self, bit, sent, neighbour_a, neighbour_b, t0_s, t_s, neighbour_t0_s):
        """pad_waveform of a live lane."""
        sent = _bits(sent, "sent")
        t = np.asarray(t_s, dtype=float)
        p = self.p
        grid = np.arange(p["line_rise_step_v"].size) * p["step_dt_s"]     # s, the block runs' own grid
        steps = {1: p["line_rise_step_v"], 0: -p["line_fall_step_v"]}     # R, and -F
        previous = np.concatenate([[0], sent[:-1]])
        v = np.full(t.shape, self.pad_low)
        launch = t0_s + self.skews_s[bit] + np.arange(sent.size) * UI_S
        for n in np.flatnonzero(sent != previous):
            step = steps[int(sent[n])]
            v += np.interp(t - launch[n], grid, step, left=0.0, right=step[-1])
        for values, side in ((neighbour_a, "a"), (neighbour_b, "b")):
            values = _bits(values, "neighbour stream")
            x = {1: p[f"xtalk_{side}_rise_v"], 0: p[f"xtalk_{side}_fall_v"]}
            x_grid = np.arange(x[1].size) * p["step_dt_s"]
            starts = neighbour_t0_s + np.arange(values.size) * UI_S        # s, each value's ramp start
            for m in np.flatnonzero(values[1:] != values[:-1]) + 1:
                step = x[int(values[m])]
                v += np.interp(t - starts[m], x_grid, step, left=0.0, right=0.0)
        return v

    def slicer_input_waveform(self, bit, sent, neighbour_a, neighbour_b, t0_s, t_s, vref_code=32,
                              neighbour_t0_s=LANE_T0_S + NEIGHBOUR_SKEW_S - UI_S, partner=None):
        """The preamp's differential output (V) at times t_s (s), for the same stimulus as pad_waveform
        (a shorted lane's partner as there)."""
        bit = _code(bit, self.bits, "bit")
        t = np.asarray(t_s, dtype=float)
        start = min(float(np.min(t)), t0_s) - 2e-9
        grid = start + np.arange(int(math.ceil((float(np.max(t)) - start) / self.dt)) + 2) * self.dt
        pad = self.pad_waveform(bit, sent, neighbour_a, neighbour_b, t0_s, grid, neighbour_t0_s, partner=partner)
        vin = pad - self.vref_v(vref_code) - self.pa_offset - self.offsets_v[bit]
        z = self._preamp(vin)
        return np.interp(t - self.pa_delay, grid, z)

    # ---- the noise-free record behind the decisions ----

    def slicer_record(self, bit, sent, vref_codes=None, partner_sent=None):
        """z (V) without noise, on the model grid tau = k dt (k = 0 .. (sent.size + 1) K - 1) from the launch
        of sent[0], for a fresh receiver of `bit` (the line low before, its neighbours' own streams): one row
        a Vref code of vref_codes (all 64 by default). The sweep and the bathtub (celsi.margins) read it.
        A shorted lane takes its partner's bits over the same slots (partner_sent, required there)."""
        bit = _code(bit, self.bits, "bit")
        sent = _bits(sent, "sent")
        partner_sent = self._partner_bits(bit, sent, partner_sent)
        codes = np.arange(VREF_CODES) if vref_codes is None else \
            np.array([_code(code, VREF_CODES, "vref code") for code in vref_codes], dtype=int)
        receiver = Stream(self, bit)
        rows = receiver._rows(sent, partner_sent)                          # (n + 1, K) of the pad, V
        vin = rows[None] - (self.vref[codes] + self.pa_offset + self.offsets_v[bit])[:, None, None]
        u = self.limit * np.tanh(self.gain * vin / self.limit)
        return self._pole(u, u[:, 0, 0]).reshape(codes.size, -1)

    def decision_instants(self, bit, delay_code, decided):
        """(tau (s), is_e): the effective instant s - pa_delay - skew, without jitter, of the decision of each
        bit n of `decided` (ints >= 0) on slicer_record's tau axis, and whether slicer E makes it (slot n + lag)."""
        bit = _code(bit, self.bits, "bit")
        decided = np.asarray(decided)
        if decided.ndim != 1 or decided.dtype.kind not in "iu" or (decided.size and decided.min() < 0):
            raise ModelError("decided must be a 1-D array of bit indices >= 0")
        return self._slot_times(bit, delay_code, decided + self.lag(bit, delay_code))

    # ---- the exhaustive sweep ----

    def sweep(self, bit, sent, settle_bits, partner_sent=None):
        """Errors over sent after settle_bits at every (vref code, delay code): int array [64, 32].

        A fresh receiver of `bit` (with its neighbours' own streams) takes sent once per point; the
        decisions of slots j >= settle_bits are compared with sent[j - lag(bit, code)]. A shorted lane
        takes its partner's bits over the same slots (partner_sent, required there; sweep_lanes gives them).
        """
        bit = _code(bit, self.bits, "bit")
        sent = _bits(sent, "sent")
        if isinstance(settle_bits, bool) or not isinstance(settle_bits, (int, np.integer)) \
                or not 0 <= settle_bits < sent.size:
            raise ModelError(f"settle_bits must be an integer 0 .. {sent.size - 1}")
        z = self.slicer_record(bit, sent, partner_sent=partner_sent)      # (64, points)
        rng = np.random.default_rng([self.seed, bit, 1])
        slots = np.arange(sent.size)
        errors = np.zeros((VREF_CODES, DELAY_CODES), dtype=int)
        noise = rng.normal(0.0, self.noise_v, (VREF_CODES, sent.size))
        jitter = rng.normal(0.0, self.jitter_s, sent.size)
        for code in range(DELAY_CODES):
            times, is_e = self._slot_times(bit, code, slots)
            index = np.clip((times + jitter) / self.dt, 0, z.shape[1] - 1.001)
            i0 = index.astype(int)
            frac = index - i0
            sample = z[:, i0] * (1 - frac) + z[:, i0 + 1] * frac          # (64, slots)
            offset = np.where(is_e, self.sa_offset["e"], self.sa_offset["o"])
            decided = (sample + self.gain * noise > self.gain * offset).astype(np.uint8)
            lag = self.lag(bit, code)
            keep = slots[(slots >= settle_bits) & (slots - lag >= 0)]
            errors[:, code] = np.count_nonzero(decided[:, keep] != sent[keep - lag][None, :], axis=1)
            if self.lost[code]:
                errors[:, code] = keep.size                               # no clock: every point fails
        return errors

    def sweep_lanes(self, sents, settle_bits):
        """sweep of every lane 0 .. bits - 1, sents[lane] the bits that lane sends (a shorted lane's partner's
        from the same list): a list of int arrays [64, 32]."""
        if isinstance(sents, np.ndarray):
            sents = list(sents)
        if not isinstance(sents, (list, tuple)) or len(sents) != self.bits:
            raise ModelError(f"sents must hold {self.bits} bit arrays, one a lane")
        return [self.sweep(bit, sents[bit], settle_bits,
                           partner_sent=sents[self.partner[bit]] if bit in self.partner else None)
                for bit in range(self.bits)]


def _neighbour_rows(m, lane):
    """Both neighbours' crosstalk at lane's pad, row j mod 127 (V):
        sum_(m < H) [c[j-m] > c[j-m-1]] X_rise_m + [c[j-m] < c[j-m-1]] X_fall_m, for each neighbour c."""
    H, period = m.H, prbs.PERIOD
    rows = np.zeros((period, GRID_PER_UI))
    for side, (rise, fall) in enumerate(((m.kernel[2], m.kernel[3]), (m.kernel[4], m.kernel[5]))):
        c = prbs.prbs7(period, neighbour_states(lane)[side]).astype(int)
        before = np.roll(c, 1)
        flags_r, flags_f = (c > before).astype(float), (c < before).astype(float)
        for age in range(H):
            rows += np.roll(flags_r, age)[:, None] * rise[age] + np.roll(flags_f, age)[:, None] * fall[age]
    return rows


class _ShortNode:
    """The node of a shorted pair as one of its two receivers sees it, on that receiver's own pad axis u
    (its bits' launches, its skew taken out):
        node(u) = (pad_own(u) + pad_partner(u - d)) / 2,   d = skew_partner - skew_own (|d| < UI)    V
    each pad as a live lane's (its own bits' patterns, the line low before the first, its own two
    neighbours' crosstalk); the partner's taken linearly between grid points, with two rows after its last
    bit that hold that bit (no new launch: the pad's response to a later launch starts after its line's
    delay), and before its first bit its first value. State: the partner's pattern and its last row."""

    def __init__(self, m, bit):
        self.partner = m.partner[bit]
        self.shift = (m.skews_s[self.partner] - m.skews_s[bit]) / m.dt         # grid steps the partner lags
        self.own_neighbours = _neighbour_rows(m, bit)                          # (127, K) V
        self.partner_neighbours = _neighbour_rows(m, self.partner)
        self.pattern = 0
        self.mask = 2 ** (m.H + 1) - 1
        self.tail = None

    def rows(self, m, own_patterns, partner_sent, count):
        """The node's rows (V), (n + 1, K), for the slots count .. count + n - 1 and one more, from the
        receiver's own pattern indices (n + 1) and the partner's n bits; updates the partner's state."""
        n, K = partner_sent.size, GRID_PER_UI
        pattern, mask = self.pattern, self.mask
        patterns = np.empty(n + 2, dtype=np.intp)
        for j, b in enumerate(partner_sent.tolist()):
            pattern = ((pattern << 1) | b) & mask
            patterns[j] = pattern
        self.pattern = pattern
        patterns[n] = ((pattern << 1) | (pattern & 1)) & mask
        patterns[n + 1] = ((patterns[n] << 1) | (patterns[n] & 1)) & mask
        slots = (count + np.arange(n + 2)) % prbs.PERIOD
        partner = m.table[patterns] + self.partner_neighbours[slots]               # (n + 2, K) V
        tail = np.full(K, partner[0, 0]) if self.tail is None else self.tail
        if n:
            self.tail = partner[n - 1]
        record = np.concatenate([tail, partner.ravel()])                          # from (count - 1) UI on
        shifted = np.interp(np.arange((n + 1) * K) + K - self.shift, np.arange(record.size), record)
        own = m.table[own_patterns] + self.own_neighbours[slots[:n + 1]]
        return 0.5 * (own + shifted.reshape(n + 1, K))


class Stream:
    """One bit's receiver with its own history: push(sent, vref_code, delay_code) -> decisions.

    Its state: the last H bits sent (the line is low before the first), the count of bits pushed
    (the slots' origin), the preamp's output at the end of the last UI and over that UI, and its two
    neighbours' own PRBS7 streams (celsi.lane's seeds for this bit), which run one bit a UI from the
    start as if they had run forever (their crosstalk is periodic in 127 UI).

    A dead lane (the model's dead): open, its pad at vtt (no line, no crosstalk), its slicers deciding on
    their offsets and noise; shorted, its pad the pair's node (_ShortNode), push taking the partner lane's
    bits over the same slots (partner_sent, required there and refused elsewhere)."""

    def __init__(self, model, bit):
        m = self.m = model
        self.bit = bit
        H = m.H
        self.count = 0
        self.pattern = 0                                                   # sum_m b[j-1-m] 2^m: the line low before
        self.mask = 2 ** (H + 1) - 1
        self.z_last = None
        self.tail = None
        self.neighbour_rows = self._neighbour_rows()                       # (127, K) V
        self.neighbour_tiled = np.tile(self.neighbour_rows, (3, 1))        # for slices of up to 254 rows
        self.slot_cache = {}
        # push works on x = pa_gain vin / pa_limit: u = pa_limit tanh(x), and z = pa_limit pole(tanh x).
        self.scale = m.gain / m.limit                                      # 1/V
        self.table_x = m.table * self.scale
        self.neighbour_x = self.neighbour_tiled * self.scale
        self.offset_v = m.pa_offset + m.offsets_v[bit]
        self.rng = np.random.default_rng([model.seed, bit, 0])
        self.fault = m.fault(bit)                                          # None, "open" or "short"
        self.node = _ShortNode(m, bit) if self.fault == "short" else None
        self.open_x = m.vtt * self.scale                                   # an open lane's pad, x scale

    def _neighbour_rows(self):
        """Both neighbours' crosstalk at the victim pad, row j mod 127 (V) (_neighbour_rows)."""
        return _neighbour_rows(self.m, self.bit)

    def _patterns(self, sent):
        """Pattern indices of the slots of sent and of the slot after them (no new launch in it):
            pattern_j = ((pattern_(j-1) << 1) | b_j) & mask"""
        pattern, mask = self.pattern, self.mask
        out = np.empty(sent.size + 1, dtype=np.intp)
        for j, b in enumerate(sent.tolist()):
            pattern = ((pattern << 1) | b) & mask
            out[j] = pattern
        self.pattern = pattern
        out[-1] = ((pattern << 1) | (pattern & 1)) & mask
        return out

    def _neighbours(self, table, n):
        first = self.count % prbs.PERIOD
        if n <= 2 * prbs.PERIOD:
            return table[first:first + n]
        return table[(self.count + np.arange(n)) % prbs.PERIOD]

    def _rows(self, sent, partner_sent=None):
        """The pad's rows (V) for the slots of sent and one more (no new launch in it); updates the bits.
        A dead lane's: vtt (open), or the node of its pair (short: partner_sent the partner's bits)."""
        if self.fault is None:
            return self.m.table[self._patterns(sent)] + self._neighbours(self.neighbour_tiled, sent.size + 1)
        patterns = self._patterns(sent)
        if self.fault == "open":
            return np.full((sent.size + 1, GRID_PER_UI), self.m.vtt)
        return self.node.rows(self.m, patterns, partner_sent, self.count)

    def _dead_x(self, sent, partner_sent):
        """A dead lane's pad rows on push's scale (pa_gain pad / pa_limit); updates the bits."""
        patterns = self._patterns(sent)
        if self.fault == "open":
            return np.full((sent.size + 1, GRID_PER_UI), self.open_x)
        return self.node.rows(self.m, patterns, partner_sent, self.count) * self.scale

    def _slots(self, delay_code, n):
        """(grid index of each slot's instant from the record's start, the slicers' offsets (V) x gain)
        for n slots from this stream's count: the instants repeat every 2 UI, so they are kept by
        (delay code, parity of count, n)."""
        key = (self.m.setting, delay_code, self.count & 1, n)
        if key not in self.slot_cache:
            m = self.m
            slots = (self.count & 1) + np.arange(n)
            times, is_e = m._slot_times(self.bit, delay_code, slots)
            base = (times - (slots[0] - 1) * UI_S) / m.dt                   # record starts one UI before
            offset = m.gain * np.where(is_e, m.sa_offset["e"], m.sa_offset["o"])
            self.slot_cache[key] = (base, offset)
        return self.slot_cache[key]

    def push(self, sent, vref_code, delay_code, partner_sent=None):
        """The next decisions (uint8) of this bit's two slicers for the next bits sent (a shorted lane:
        partner_sent, the partner lane's bits over the same slots)."""
        m = self.m
        sent = _bits(sent, "sent")
        vref = m.vref_v(vref_code)
        _code(delay_code, DELAY_CODES, "delay_code")
        partner_sent = m._partner_bits(self.bit, sent, partner_sent)
        n = sent.size
        if n == 0:
            return np.zeros(0, dtype=np.uint8)
        if self.fault is None:
            x = self.table_x[self._patterns(sent)]                         # pa_gain pad / pa_limit
            x += self._neighbours(self.neighbour_x, n + 1)
        else:
            x = self._dead_x(sent, partner_sent)
        x -= (vref + self.offset_v) * self.scale                           # x = pa_gain vin / pa_limit
        w = m._pole(np.tanh(x), np.tanh(x[0, 0]) if self.z_last is None else self.z_last)   # z / pa_limit
        tail = np.full(GRID_PER_UI, w[0, 0]) if self.tail is None else self.tail
        record = np.concatenate([tail, w.ravel()])                         # from (count - 1) UI on
        self.z_last, self.tail = w[n - 1, -1], w[n - 1]
        base, offset = self._slots(delay_code, n)
        draws = self.rng.standard_normal((2, n))
        index = base + draws[0] * (m.jitter_s / m.dt)
        np.clip(index, 0, record.size - 1.001, out=index)
        i0 = index.astype(np.intp)
        sample = record[i0] + (record[i0 + 1] - record[i0]) * (index - i0)
        self.count += n
        if m.lost[delay_code]:
            return np.zeros(n, dtype=np.uint8)                             # no clock: no decision
        # z + gain n > gain offset, with z = pa_limit w
        return (sample > (offset - (m.gain * m.noise_v) * draws[1]) / m.limit).astype(np.uint8)



class StreamBatch:
    """Streams of one model pushed together: push(sent[B, n], vref_codes[B], delay_code) -> decisions
    [B, n] (uint8), row b what streams[b].push(sent[b], vref_codes[b], delay_code) would return, to the
    bit: the same operations on the same numbers, a row of an array each stream (the pattern indices
    from a table of every word where n is 8, the pole's row-end recursion on Python floats as Stream
    does, the noise and jitter drawn ahead from each stream's own generator, in its order). The batch
    takes the streams' state over from their count on: from here on they are pushed only through it
    (their own state is left where the batch found it). A dead lane's row is its stream's (Stream._dead_x on
    a copy of its state); a shorted lane's partner must be in the batch, whose row gives its bits."""

    DRAW_AHEAD = 1024           # normal draws that each generator makes at once

    def __init__(self, streams):
        streams = list(streams)
        if not streams:
            raise ModelError("a stream batch needs at least one stream")
        self.m = m = streams[0].m
        if any(s.m is not m for s in streams):
            raise ModelError("a stream batch's streams must be of one model")
        if len({s.count for s in streams}) != 1:
            raise ModelError("a stream batch's streams must have pushed as many bits each")
        self.streams = streams
        self.B = len(streams)
        self.count = streams[0].count
        self.mask = streams[0].mask
        self.table_x = streams[0].table_x
        self.scale = streams[0].scale
        self.neighbour_x = np.stack([s.neighbour_x for s in streams])      # (B, 3 x 127, K)
        self.offset_v = [s.offset_v for s in streams]
        self.pattern = np.array([s.pattern for s in streams], dtype=np.intp)
        self.z_last = [s.z_last for s in streams]                          # None before the first push
        self.tail = None if streams[0].tail is None else np.stack([s.tail for s in streams])
        self.rngs = [s.rng for s in streams]
        self.faults = [s.fault for s in streams]
        self.nodes = [copy.deepcopy(s.node) for s in streams]              # a shorted stream's node, its own copy
        self.open_x = [s.open_x for s in streams]
        self.partner_row = {}
        for b, s in enumerate(streams):
            if s.fault == "short":
                rows = [i for i, t in enumerate(streams) if t.bit == m.partner[s.bit]]
                if len(rows) != 1:
                    raise ModelError(f"lane {s.bit} is shorted to lane {m.partner[s.bit]}: a batch with lane "
                                     f"{s.bit} needs that lane once, has it {len(rows)} times")
                self.partner_row[b] = rows[0]
        self.dead_rows = [b for b, fault in enumerate(self.faults) if fault]
        self.draws, self.used = None, 0                                   # drawn ahead, (B, L)
        self.slot_cache = {}
        self.level_cache = {}
        # pattern_j of a word (sent[k] at bit k) from the pattern p before it: ((p << j + 1) | WORD[w, j]) & mask,
        # and the slot after it (no new launch) as j = 8
        word = np.arange(256)[:, None] >> np.arange(8)[None, :] & 1                 # (256, 8) sent[k]
        prefix = np.zeros((256, 9), dtype=np.intp)
        for j in range(8):
            prefix[:, j] = (prefix[:, j - 1] << 1 | word[:, j]) if j else word[:, 0]
        prefix[:, 8] = prefix[:, 7] << 1 | word[:, 7]
        self.word_prefix = prefix
        self.word_shift = np.array([1, 2, 3, 4, 5, 6, 7, 8, 9], dtype=np.intp)

    def _slots(self, delay_code, n):
        key = (self.m.setting, delay_code, self.count & 1, n)
        if key not in self.slot_cache:
            pairs = []
            for s in self.streams:                                         # each stream's own _slots
                count, s.count = s.count, self.count
                pairs.append(s._slots(delay_code, n))
                s.count = count
            self.slot_cache[key] = (np.stack([p[0] for p in pairs]), np.stack([p[1] for p in pairs]))
        return self.slot_cache[key]

    def _level(self, vref_codes):
        """(vref + offset) x scale of each stream, as Stream.push subtracts it, [B, 1, 1]."""
        key = tuple(vref_codes)
        if key not in self.level_cache:
            m = self.m
            self.level_cache[key] = np.array([(m.vref_v(code) + off) * self.scale
                                              for code, off in zip(vref_codes, self.offset_v)])[:, None, None]
        return self.level_cache[key]

    def _draws(self, n):
        """Each stream's next draws (B, 2, n), as its standard_normal((2, n)) would give them (a generator
        gives its normal draws one after the other whatever the shape asked for)."""
        if self.draws is None or self.used + 2 * n > self.draws.shape[1]:
            more = max(2 * n, self.DRAW_AHEAD)
            fresh = np.stack([rng.standard_normal(more) for rng in self.rngs])
            self.draws = fresh if self.draws is None else np.concatenate([self.draws[:, self.used:], fresh], axis=1)
            self.used = 0
        k = self.used
        self.used += 2 * n
        return self.draws[:, k:k + 2 * n].reshape(self.B, 2, n)

    def _patterns(self, sent):
        """Pattern indices (B, n + 1), as each Stream._patterns gives them, and the patterns kept."""
        B, n = sent.shape
        if n == 8:
            words = np.packbits(sent, axis=1, bitorder="little")[:, 0]
            out = ((self.pattern[:, None] << self.word_shift) | self.word_prefix[words]) & self.mask
            self.pattern = out[:, 7]
            return out
        out = np.empty((B, n + 1), dtype=np.intp)
        for b in range(B):
            pattern = int(self.pattern[b])
            for j, bit in enumerate(sent[b].tolist()):
                pattern = ((pattern << 1) | bit) & self.mask
                out[b, j] = pattern
            out[b, n] = ((pattern << 1) | (pattern & 1)) & self.mask
            self.pattern[b] = pattern
        return out

    def push(self, sent, vref_codes, delay_code):
        m, B = self.m, self.B
        sent = np.asarray(sent)
        if sent.ndim != 2 or sent.shape[0] != B or sent.dtype.kind not in "biu" or \
                (sent.size and (sent.max() > 1 or (sent.dtype.kind == "i" and sent.min() < 0))):
            raise ModelError(f"sent must be {B} rows of 0 and 1, one a stream")
        if len(vref_codes) != B:
            raise ModelError(f"need {B} Vref codes, one a stream")
        level = self._level(vref_codes)
        _code(delay_code, DELAY_CODES, "delay_code")
        n = sent.shape[1]
        if n == 0:
            return np.zeros((B, 0), dtype=np.uint8)
        K = GRID_PER_UI
        patterns = self._patterns(sent.astype(np.uint8))                  # (B, n + 1)
        x = self.table_x[patterns]                                         # (B, n + 1, K)
        first = self.count % prbs.PERIOD
        if n + 1 <= 2 * prbs.PERIOD:
            x += self.neighbour_x[:, first:first + n + 1]
        else:
            x += self.neighbour_x[:, (self.count + np.arange(n + 1)) % prbs.PERIOD]
        for b in self.dead_rows:                                           # Stream._dead_x's rows
            if self.faults[b] == "open":
                x[b] = np.full((n + 1, K), self.open_x[b])
            else:
                x[b] = self.nodes[b].rows(m, patterns[b], sent[self.partner_row[b]].astype(np.uint8),
                                          self.count) * self.scale
        x -= level
        start = [float(np.tanh(x[b, 0, 0])) if z is None else float(z) for b, z in enumerate(self.z_last)]
        np.tanh(x, out=x)
        part = x @ m.pole_rows                                             # (B, n + 1, K), a product a stream
        decay = float(m.pole_start[-1])
        s_rows = []
        for value, ends in zip(start, part[:, :, -1].tolist()):           # Stream._pole's recursion
            row = []
            for end in ends:
                row.append(value)
                value = decay * value + end
            s_rows.append(row)
        w = part + m.pole_start * np.array(s_rows)[..., None]              # z / pa_limit
        tail = np.repeat(w[:, 0, :1], K, axis=1) if self.tail is None else self.tail
        record = np.concatenate([tail, w.reshape(B, -1)], axis=1)          # from (count - 1) UI on
        self.z_last, self.tail = w[:, n - 1, -1].tolist(), w[:, n - 1]
        base, offset = self._slots(delay_code, n)
        draws = self._draws(n)
        index = base + draws[:, 0] * (m.jitter_s / m.dt)
        size = record.shape[1]
        np.clip(index, 0, size - 1.001, out=index)
        i0 = index.astype(np.intp)
        flat = i0 + (np.arange(B) * size)[:, None]
        r0 = record.ravel()[flat]
        sample = r0 + (record.ravel()[flat + 1] - r0) * (index - i0)
        self.count += n
        if m.lost[delay_code]:
            return np.zeros((B, n), dtype=np.uint8)                        # no clock: no decision
        return (sample > (offset - (m.gain * m.noise_v) * draws[:, 1]) / m.limit).astype(np.uint8)
