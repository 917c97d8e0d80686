"""Known-answer tests of celsi.model on the synthetic parameters of tests/test_params.py.

The synthetic line is a pure delay: the pad steps by 160 mV LINE_DELAY_S after each launch edge; the
preamp is nearly linear (limit 2 V) and fast (20 GHz), with no noise or jitter; clk_e comes at
0.6 ns + 15 ps x code after the strobe's rising launch, clk_o 500 ps later.
"""

import json
import math
import time

import numpy as np
import pytest
from test_params import LINE_DELAY_S, PAD_HIGH, PAD_LOW, VTT, synthetic_document

from celsi import model, params, prbs

UI = model.UI_S


def make(**changes):
    return model.LinkModel(params.Params(synthetic_document(**changes)))


def expected_lag(clk_e_s, delay_s=LINE_DELAY_S, crossing_bias_s=0.0):
    """Slot floor(t / UI) of a decision at t = clk_e_s after an even launch decides bit floor((t - D) / UI)."""
    return math.floor(clk_e_s / UI) - math.floor((clk_e_s - delay_s - crossing_bias_s) / UI)


def run(m, bit, sent, vref_code=32, delay_code=10, chunk=16):
    s = m.stream(bit)
    return np.concatenate([s.push(sent[i:i + chunk], vref_code, delay_code) for i in range(0, sent.size, chunk)])


def test_a_pure_delay_reproduces_the_bits_at_the_lag():
    m = make()
    sent = prbs.prbs7(254, 0x7F)
    for code in (0, 10, 25, 31):
        lag = m.lag(0, code)
        assert lag == expected_lag(0.6e-9 + 15e-12 * code, crossing_bias_s=-10e-12)
        got = run(m, 0, sent, delay_code=code)
        assert np.array_equal(got[lag:], sent[:sent.size - lag])


def test_the_lag_follows_the_delay_code():
    """clk_e = 0.6 ns + 15 ps code; the line's edge at 0.3 ns: phase 0.1 + 0.015 code ns in its UI passes
    the edge's phase (0.3 ns, less the grid's half step) near code 13: lag 1 below, 0 above."""
    m = make()
    lags = [m.lag(0, code) for code in range(32)]
    assert lags[:12] == [1] * 12 and lags[15:20] == [0] * 5
    assert np.count_nonzero(np.diff(lags)) == 2      # 1 -> 0, then 0 -> 1 again where clk_e passes 1 ns


def test_chunks_and_one_push_give_the_same_decisions():
    m = make()
    sent = prbs.prbs7(300, 0x15)
    assert np.array_equal(run(m, 3, sent, chunk=16), run(m, 3, sent, chunk=300))
    assert np.array_equal(run(m, 3, sent, chunk=7), run(m, 3, sent, chunk=300))


def test_a_swapped_sign_or_a_factor_of_two_in_gain_is_caught():
    """The slicer input at a settled 1 is gain (pad_high - vref); at a settled 0 gain (pad_low - vref)."""
    m = make()
    sent = np.array([0] * 20 + [1] * 20, dtype=np.uint8)
    t0 = 1e-9
    t = np.array([t0 + 19 * UI, t0 + 39 * UI])
    z = m.slicer_input_waveform(0, sent, np.zeros(60, np.uint8), np.zeros(60, np.uint8), t0, t, vref_code=32)
    vref = m.vref_v(32)
    assert z[0] == pytest.approx(2.0 * math.tanh(5.0 * (PAD_LOW - vref) / 2.0), rel=1e-3)
    assert z[1] == pytest.approx(2.0 * math.tanh(5.0 * (PAD_HIGH - vref) / 2.0), rel=1e-3)
    assert z[1] > 0 > z[0]
    double = make(gain=10.0).slicer_input_waveform(0, sent, np.zeros(60, np.uint8), np.zeros(60, np.uint8), t0, t)
    assert double[1] / z[1] == pytest.approx(math.tanh(5.0 * (PAD_HIGH - vref)) / math.tanh(2.5 * (PAD_HIGH - vref)),
                                             rel=1e-3)


def test_vref_above_the_high_level_decides_all_zeros_and_below_the_low_all_ones():
    m = make()
    sent = prbs.prbs7(127, 0x33)
    high_code = int(np.argmax(m.vref > PAD_HIGH + 0.005))
    low_code = int(np.flatnonzero(m.vref < PAD_LOW - 0.005)[-1])
    assert not run(m, 2, sent, vref_code=high_code).any()
    assert run(m, 2, sent, vref_code=low_code)[20:].all()


def test_pad_waveform_of_an_isolated_pulse_is_the_sum_of_two_steps():
    """sent = 0 0 1 0 0: pad_low, then +dV from T2 + D, then back from T3 + D (pure-delay steps)."""
    m = make()
    t0 = 1e-9
    sent = np.array([0, 0, 1, 0, 0, 0], dtype=np.uint8)
    quiet = np.zeros(20, np.uint8)
    t = t0 + np.array([2.0, 2.5, 2.7, 3.5, 3.7, 4.5]) * UI
    v = m.pad_waveform(0, sent, quiet, quiet, t0, t)
    # 2 UI + D = 2.6 UI, 3 UI + D = 3.6 UI
    assert v == pytest.approx([PAD_LOW, PAD_LOW, PAD_HIGH, PAD_HIGH, PAD_LOW, PAD_LOW], abs=1e-9)


def test_pad_waveform_adds_the_neighbours_crosstalk_where_the_lane_launches_it():
    doc = synthetic_document()
    t = np.arange(900) * 5e-12
    bump = np.where((t >= 100e-12) & (t < 150e-12), 0.01, 0.0)         # 10 mV for 50 ps, 100 ps after the ramp
    for name in ("xtalk_a_rise_v", "xtalk_b_fall_v"):
        doc["parameters"][name]["value"] = list(bump)
    m = model.LinkModel(params.Params(doc))
    sent = np.zeros(10, np.uint8)
    a = np.array([0, 0, 1, 1, 1], np.uint8)                            # rises at value 2
    b = np.array([1, 1, 1, 0, 0], np.uint8)                            # falls at value 3
    nb_t0 = 2e-9
    t_a = nb_t0 + 2 * UI + 120e-12
    t_b = nb_t0 + 3 * UI + 120e-12
    v = m.pad_waveform(0, sent, a, b, 1e-9, np.array([t_a, t_b, t_a + 100e-12]), neighbour_t0_s=nb_t0)
    assert v == pytest.approx([PAD_LOW + 0.01, PAD_LOW + 0.01, PAD_LOW], abs=1e-9)
    # neighbour a's rise seen through b's kernel would give nothing there: the sides are not swapped
    v_swapped = m.pad_waveform(0, sent, b, a, 1e-9, np.array([t_a]), neighbour_t0_s=nb_t0)
    assert v_swapped[0] == pytest.approx(PAD_LOW, abs=1e-9)


def test_sweep_finds_errors_outside_the_eye_and_none_inside():
    """A line that ramps over 200 ps from 0.3 ns: at vref = low + 0.8 swing a 1 is above vref from
    0.46 ns to UI + 0.34 ns after its launch, so clk_e at 0.6 ns + 15 ps code misses it for codes
    17 .. 23 (0.855 .. 0.945 ns) and meets it for codes up to 15; at mid-swing every code passes but
    code 20, whose instant (0.9 ns, 0.4 ns into its UI) falls on the crossing itself."""
    m = make(edge_s=200e-12)
    sent = prbs.prbs7(127 + 32, 0x4C)
    errors = m.sweep(1, sent, 32)
    assert errors.shape == (64, 32)
    mid = int(np.argmin(np.abs(m.vref - VTT)))
    upper = int(np.argmin(np.abs(m.vref - (PAD_LOW + 0.8 * (PAD_HIGH - PAD_LOW)))))
    assert np.flatnonzero(errors[mid]).tolist() in ([], [20])
    assert not errors[upper, :16].any() and errors[upper, 17:24].all()
    assert errors[0, 5] > 0 and errors[63, 5] > 0                     # vref beyond the levels
    # the same as the stream, point by point
    for vref_code, code in ((mid, 5), (upper, 20)):
        got = run(m, 1, sent, vref_code=vref_code, delay_code=code)
        lag = m.lag(1, code)
        assert np.count_nonzero(got[32:] != sent[32 - lag:sent.size - lag]) == errors[vref_code, code]


def test_offsets_and_skews_move_the_eye():
    sent = prbs.prbs7(127 + 32, 0x4C)
    base = make().sweep(0, sent, 32)
    offsets = np.zeros(8)
    offsets[0] = 0.04                                                  # 40 mV pad-referred: vref reads 40 mV higher
    shifted = model.LinkModel(params.Params(synthetic_document()), offsets_v=offsets).sweep(0, sent, 32)
    lsb = 0.24 / 63
    centre = lambda e: np.mean(np.flatnonzero(e[:, 5] == 0))
    assert centre(base) - centre(shifted) == pytest.approx(0.04 / lsb, abs=1.5)
    skews = np.zeros(8)
    skews[0] = 100e-12
    late = model.LinkModel(params.Params(synthetic_document()), skews_s=skews)
    # the clock's instant after the bit's launch stays; the eye comes 100 ps later, so the code at which
    # the lag steps (the clock passing the eye's edge) moves up by 100 ps / 15 ps = 6.7 codes
    assert late.sampling_instant_s(0, "e", 5) == make().sampling_instant_s(0, "e", 5)
    edge = lambda m: [m.lag(0, c) for c in range(32)].index(0)
    assert edge(late) - edge(make()) in (6, 7)


def test_sampling_instants_follow_the_trim_and_the_duty():
    m = make()
    e = [m.sampling_instant_s(0, "e", c) for c in range(32)]
    o = [m.sampling_instant_s(0, "o", c) for c in range(32)]
    assert e[1] - e[0] == pytest.approx(15e-12, abs=1e-15)
    assert all(0 <= x - m.crossing_s < UI for x in e + o)               # inside the decided bit's eye
    assert o[3] == pytest.approx(e[3], abs=1e-15)                     # clk_o exactly 1 UI after clk_e


def test_noise_and_jitter_are_seeded():
    doc = synthetic_document()
    doc["parameters"]["noise_in_rms_v"]["value"] = 0.02
    sent = prbs.prbs7(254, 0x7F)
    first = run(model.LinkModel(params.Params(doc), seed=3), 0, sent, vref_code=20)
    again = run(model.LinkModel(params.Params(doc), seed=3), 0, sent, vref_code=20)
    other = run(model.LinkModel(params.Params(doc), seed=4), 0, sent, vref_code=20)
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_bad_parameters_and_arguments_raise(tmp_path):
    doc = synthetic_document()
    doc["parameters"]["pa_gain"]["value"] = 500.0
    with pytest.raises(model.ModelError):
        model.LinkModel(doc)
    with pytest.raises(model.ModelError):
        model.LinkModel({"format": "nothing"})
    with pytest.raises(params.ParamsError):
        path = tmp_path / "bad.json"
        path.write_text(json.dumps(doc))
        params.load(path)
    m = make()
    with pytest.raises(model.ModelError):
        m.stream(8)
    s = m.stream(0)
    with pytest.raises(model.ModelError):
        s.push(np.array([0, 2, 1]), 32, 10)
    with pytest.raises(model.ModelError):
        s.push(np.array([0, 1]), 64, 10)
    with pytest.raises(model.ModelError):
        s.push(np.array([0, 1]), 32, 32)
    with pytest.raises(model.ModelError):
        model.LinkModel(params.Params(synthetic_document()), offsets_v=[0.0] * 7)


def test_a_chunk_of_16_bits_on_eight_bits_is_fast():
    m = make()
    streams = [m.stream(bit) for bit in range(8)]
    sent = prbs.prbs7(16, 0x7F)
    for s in streams:
        s.push(sent, 32, 10)
    start = time.perf_counter()
    for _ in range(50):
        for s in streams:
            s.push(sent, 32, 10)
    per_call = (time.perf_counter() - start) / 50
    # eight bits' chunks of 16: 0.7 ms measured on a loaded 8-core host (load 4 to 6), 0.2 ms idle
    assert per_call < 2e-3


def test_the_models_lane_timing_is_the_lane_benchs():
    """celsi.model keeps the lane bench's launch timing as its own constants (celsi.lane imports the model,
    so the model cannot import them back): they must stay equal to celsi.lane's."""
    from celsi import lane, model
    assert model.LANE_T0_S == lane.T0_S
    assert model.NEIGHBOUR_SKEW_S == lane.NEIGHBOUR_SKEW_S
    assert model.UI_S == lane.UI_S
