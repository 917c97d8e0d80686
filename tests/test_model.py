"""Known-answer tests of celsi.model on the synthetic parameters of tests/test_params.py.

The synthetic line is a pure delay: the pad steps by 160 mV LINE_DELAY_S after each launch edge; the
preamp is nearly linear (limit 2 V) and fast (20 GHz), with no noise or jitter; clk_e comes at
0.6 ns + 15 ps x code after the strobe's rising launch, clk_o 500 ps later.
"""

import json
import math
import sys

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


def _calls_of_one_round(nbits):
    """Function calls (Python and C) made by one push of an nbits chunk on each of the eight bits."""
    m = make()
    streams = [m.stream(bit) for bit in range(8)]
    sent = prbs.prbs7(nbits, 0x7F)
    for s in streams:
        s.push(sent, 32, 10)
    count = [0]

    def profile(frame, event, arg):
        if event in ("call", "c_call"):
            count[0] += 1

    sys.setprofile(profile)
    try:
        for s in streams:
            s.push(sent, 32, 10)
    finally:
        sys.setprofile(None)
    return count[0]


def test_a_chunk_is_pushed_in_array_operations_whatever_its_length():
    """The model carries training and long runs because a chunk is pushed with array operations, not a
    loop over its bits: the calls that one round of eight pushes makes do not grow with the chunk's length
    (counted, not timed: 249 calls for 16, 64 and 128 bits when this test was written)."""
    calls = [_calls_of_one_round(n) for n in (16, 64, 128)]
    assert calls[0] == calls[1] == calls[2]
    assert calls[0] < 400


def test_the_models_lane_timing_is_the_lane_benchs():
    """celsi.model keeps the lane bench's launch timing as its own constants (celsi.lane imports the model,
    so the model cannot import them back): they must stay equal to celsi.lane's."""
    from celsi import lane, model
    assert model.LANE_T0_S == lane.T0_S
    assert model.NEIGHBOUR_SKEW_S == lane.NEIGHBOUR_SKEW_S
    assert model.UI_S == lane.UI_S


# ---- the model's timing and noise terms, each against a closed form ----

def with_values(**values):
    """synthetic_document() with the named parameters' values replaced."""
    doc = synthetic_document()
    for name, value in values.items():
        doc["parameters"][name]["value"] = value if np.isscalar(value) else [float(x) for x in value]
    return doc


def test_a_neighbours_crosstalk_lands_t_nb_after_each_phase_crossing():
    """Neighbour a's rise puts 30 mV on the victim pad from 90 to 170 ps after its source's ramp starts;
    the lane starts that ramp 200 ps after the bench's phase edge, whose 50 % crossing (the model's time
    origin) is phase_edge_lag_s = 60 ps after it: t_nb = 140 ps, so the crosstalk lands 230 .. 310 ps into
    the UI (grid points 12 .. 15 of 20 ps; 18 .. 21 with the lag's sign swapped), on the UIs where
    neighbour a's own PRBS7 rises."""
    t = np.arange(900) * 5e-12
    bump = np.where((t >= 90e-12) & (t < 170e-12), 0.03, 0.0)
    m = model.LinkModel(params.Params(with_values(phase_edge_lag_s=60e-12, xtalk_a_rise_v=bump)))
    assert m.t_nb == pytest.approx(140e-12)
    rows = m.stream(2).neighbour_rows                                  # (127, 25), V
    assert sorted(set(np.flatnonzero(np.any(rows != 0.0, axis=0)))) == [12, 13, 14, 15]
    a = prbs.prbs7(prbs.PERIOD, model.NEIGHBOUR_STATES[2 * 2]).astype(int)
    rose = a > np.roll(a, 1)
    assert np.array_equal(rows[:, 13] > 0, rose)
    assert rows[rose, 13] == pytest.approx(0.03)


def test_the_decision_instants_take_off_the_preamp_delay_and_add_each_slicers_aperture():
    """clk_e = 0.6 ns + 15 ps code, clk_o 500 ps later; apertures 10 ps (E) and 30 ps (O), preamp delay
    40 ps: at code 5 the effective instants are 675 + 10 - 40 = 645 ps and 1175 + 30 - 40 = 1165 ps. The
    real instant after the decided bit's launch keeps the delay: 685 ps (E decides bit 0, whose eye opens
    near 290 ps) and 1205 - 500 = 705 ps (O decides bit 1)."""
    m = model.LinkModel(params.Params(with_values(pa_delay_s=40e-12, sa_aperture_e_s=10e-12,
                                                  sa_aperture_o_s=30e-12)))
    e, o = m.instants(5)
    assert e == pytest.approx(645e-12, abs=1e-15) and o == pytest.approx(1165e-12, abs=1e-15)
    assert m.sampling_instant_s(0, "e", 5) == pytest.approx(685e-12, abs=1e-15)
    assert m.sampling_instant_s(0, "o", 5) == pytest.approx(705e-12, abs=1e-15)


def test_the_slicer_input_follows_the_pad_after_the_preamp_delay_through_its_pole():
    """A lone rise at the pad at t0 + 20 UI + 300 ps = 11.3 ns; preamp delay 100 ps, pole at 2 GHz: the
    output holds its settled low value until 11.4 ns, then approaches u1 = limit tanh(gain (high - vref) /
    limit) as exp(-2 pi f t): 100 ps apart, its distance to u1 shrinks by exp(-2 pi 2 GHz 100 ps) = 0.285."""
    m = model.LinkModel(params.Params(with_values(pa_delay_s=100e-12, pa_f3db_hz=2e9)))
    sent = np.array([0] * 20 + [1] * 20, dtype=np.uint8)
    quiet = np.zeros(60, np.uint8)
    t0 = 1e-9
    vref = m.vref_v(32)
    u0 = 2.0 * math.tanh(5.0 * (PAD_LOW - vref) / 2.0)
    u1 = 2.0 * math.tanh(5.0 * (PAD_HIGH - vref) / 2.0)
    # model-grid points (20 ps from t0 - 2 ns) plus the delay, so that no interpolation enters the ratio
    t = np.array([11.38e-9, 11.44e-9, 11.54e-9])
    z = m.slicer_input_waveform(0, sent, quiet, quiet, t0, t, vref_code=32)
    assert z[0] == pytest.approx(u0, rel=1e-6)                          # a grid step before the delayed edge
    assert (u1 - z[2]) / (u1 - z[1]) == pytest.approx(math.exp(-2 * math.pi * 2e9 * 100e-12), rel=1e-6)
    assert u0 < z[1] < z[2] < u1


def test_a_skew_delays_the_bits_pad_waveform():
    skews = np.zeros(8)
    skews[0] = 100e-12
    m = model.LinkModel(params.Params(synthetic_document()), skews_s=skews)
    quiet = np.zeros(20, np.uint8)
    t0 = 1e-9
    v = m.pad_waveform(0, np.array([1, 1, 1], np.uint8), quiet, quiet, t0, t0 + np.array([350e-12, 420e-12]))
    assert v == pytest.approx([PAD_LOW, PAD_HIGH], abs=1e-9)           # the step 400 ps after t0, not 200


def test_the_eye_edge_is_the_mean_of_the_rising_and_falling_crossings():
    """A rise that ramps 200 ps from 300 ps crosses mid-swing at 400 ps (408 ps through the 20 GHz pole,
    whose time constant is 8 ps), a sharp fall crosses near 291 ps on the 20 ps grid: the edge is their
    mean, about 350 ps (the rise alone would give about 408 ps)."""
    t = np.arange(900) * 5e-12
    rise = (PAD_HIGH - PAD_LOW) * np.clip((t - 300e-12) / 200e-12, 0.0, 1.0)
    m = model.LinkModel(params.Params(with_values(line_rise_step_v=rise)))
    assert m.crossing_s == pytest.approx(350e-12, abs=10e-12)


def jitter_expected(m, sent, code, sigma, settle):
    """Errors that a Gaussian jitter sigma gives on a sharp eye: each decision of bit n errs with Q(phi /
    sigma) where bit n - 1 differs and Q((UI - phi) / sigma) where bit n + 1 differs, phi the decision's
    instant after the eye's edge (the slicer's own: E and O alternate)."""
    q = lambda x: 0.5 * math.erfc(x / math.sqrt(2))
    total = 0.0
    for n in range(settle, sent.size - 1):
        slicer = "e" if (n - settle) % 2 == 0 else "o"
        phi = m.sampling_instant_s(0, slicer, code) - m.crossing_s
        total += (sent[n] != sent[n - 1]) * q(phi / sigma) + (sent[n] != sent[n + 1]) * q((UI - phi) / sigma)
    return total


def test_jitter_closes_the_eye_by_its_gaussian_tail():
    """Jitter 50 ps rms, sampled about 50 ps after the eye's edge (code 16): near 0.5 Q(1) of the bits err
    (a factor of 2 in the jitter, or none, is far outside 20 %); the sweep gives the same."""
    sigma = 50e-12
    m = model.LinkModel(params.Params(with_values(jitter_rms_s=sigma)))
    sent = prbs.prbs7(127 * 16, 0x2A)
    code = 16
    phi = m.sampling_instant_s(0, "e", code) - m.crossing_s
    assert 40e-12 < phi < 60e-12
    lag = m.lag(0, code)
    got = run(m, 0, sent, delay_code=code, chunk=127)
    errors = int(np.count_nonzero(got[lag + 32:] != sent[32:sent.size - lag]))
    expected = jitter_expected(m, sent, code, sigma, 32)
    assert expected == pytest.approx(0.5 * 0.1587 * sent.size, rel=0.1)
    assert errors == pytest.approx(expected, rel=0.2)
    swept = m.sweep(0, sent, 32)[32, code]
    assert swept == pytest.approx(expected, rel=0.2)


def test_input_noise_flips_ones_near_vref_by_its_gaussian_tail():
    """Noise 20 mV rms (input-referred) at Vref code 47, 21 mV under the high level, mid-eye (code 25):
    a 1 errs with Q(z1 / (gain sigma)), z1 = limit tanh(gain (high - vref) / limit) the settled preamp
    output; a 0, 139 mV away, never does. The sweep gives the same."""
    sigma = 0.02
    m = model.LinkModel(params.Params(with_values(noise_in_rms_v=sigma)))
    sent = prbs.prbs7(127 * 16, 0x2A)
    code, vref_code = 25, 47
    vref = m.vref_v(vref_code)
    z1 = 2.0 * math.tanh(5.0 * (PAD_HIGH - vref) / 2.0)
    p_one = 0.5 * math.erfc(z1 / (5.0 * sigma) / math.sqrt(2))
    assert p_one == pytest.approx(0.148, abs=0.005)
    lag = m.lag(0, code)
    got = run(m, 0, sent, vref_code=vref_code, delay_code=code, chunk=127)
    decided, wanted = got[lag + 32:], sent[32:sent.size - lag]
    expected = p_one * np.count_nonzero(wanted)
    assert np.count_nonzero(decided[wanted == 0]) == 0
    assert np.count_nonzero(decided != wanted) == pytest.approx(expected, rel=0.2)
    assert m.sweep(0, sent, 32)[vref_code, code] == pytest.approx(expected, rel=0.2)


def _real_model(seed=3):
    """The model on the bench's parameter file, with unequal offsets and skews, noise and jitter."""
    from pathlib import Path
    path = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
    return model.LinkModel(params.load(path), offsets_v=[0.004, -0.006, 0.0, 0.01, -0.002, 0.003, -0.008, 0.005],
                           skews_s=[10e-12, -20e-12, 0.0, 35e-12, -5e-12, 50e-12, -40e-12, 15e-12], seed=seed)


def test_a_stream_batch_decides_to_the_bit_what_each_stream_would():
    """Eight streams pushed as a batch against the same eight pushed one by one, on the bench's model with
    its noise and jitter: every decision, and the state that the next push starts from (the preamp's
    output at the end of the last UI and over it, the bits' pattern, the count), equal to the bit, over
    words of eight (the bench's) and of other lengths, with the Vref and delay codes changing."""
    import random
    m_ref, m_batch = _real_model(), _real_model()
    ref = [m_ref.stream(b) for b in range(8)]
    batch = model.StreamBatch([m_batch.stream(b) for b in range(8)])
    rng = random.Random(7)
    vref, delay = [32] * 8, 16
    for k in range(240):
        n = 8 if k % 40 else (1, 5, 13, 8, 3, 8)[k // 40]
        if rng.random() < 0.05:
            delay = rng.randrange(32)
        if rng.random() < 0.05:
            vref = [rng.randrange(20, 44) for _ in range(8)]
        sent = np.array([[rng.getrandbits(1) for _ in range(n)] for _ in range(8)], dtype=np.uint8)
        want = np.stack([ref[b].push(sent[b], vref[b], delay) for b in range(8)])
        assert np.array_equal(batch.push(sent, vref, delay), want), k
        assert batch.z_last == [float(s.z_last) for s in ref], k
        assert np.array_equal(batch.tail, np.stack([s.tail for s in ref])), k
        assert batch.pattern.tolist() == [s.pattern for s in ref] and batch.count == ref[0].count, k


def test_a_stream_batch_refuses_what_its_streams_would():
    m = _real_model()
    batch = model.StreamBatch([m.stream(b) for b in range(8)])
    for sent, vref, delay in ((np.full((8, 8), 2), [32] * 8, 16), (np.zeros((7, 8), int), [32] * 8, 16),
                              (np.zeros((8, 8), int), [32] * 7, 16), (np.zeros((8, 8), int), [32] * 7 + [64], 16),
                              (np.zeros((8, 8), int), [32] * 8, 32), (np.zeros(8, int), [32] * 8, 16)):
        with pytest.raises(model.ModelError):
            batch.push(sent, vref, delay)
    pushed = m.stream(0)
    pushed.push(np.zeros(4, dtype=np.uint8), 32, 16)
    with pytest.raises(model.ModelError):
        model.StreamBatch([m.stream(1), pushed])                  # counts differ
    with pytest.raises(model.ModelError):
        model.StreamBatch([m.stream(0), _real_model().stream(1)])  # two models
    with pytest.raises(model.ModelError):
        model.StreamBatch([])
