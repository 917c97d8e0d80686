"""Known-answer tests of the nine-lane link model, its dead lanes (celsi.model) and the 16-bit lane's two
bytes (celsi.lane16), on the synthetic parameters of tests/test_params.py (a pure-delay line from 0.82 to
0.98 V about VTT = 0.9 V, no crosstalk, no noise, a linear DAC from 0.78 to 1.02 V) and on the bench's
parameter file tests/cases/model_params_tt.json (crosstalk, noise and jitter).
"""

import math
import pickle
import random
from pathlib import Path

import numpy as np
import pytest
from test_params import PAD_HIGH, PAD_LOW, VTT, synthetic_document

from celsi import lane16, model, params, prbs, train_sweep

UI = model.UI_S
CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
SEEDS = [0x7F, 0x15, 0x2A, 0x33, 0x4C, 0x5A, 0x65, 0x0F, 0x2B]     # the logic's PRBS7 seeds, lane 8 the spare's
OFFSETS = [0.004, -0.006, 0.0, 0.01, -0.002, 0.003, -0.008, 0.005]
SKEWS = [10e-12, -20e-12, 0.0, 35e-12, -5e-12, 50e-12, -40e-12, 15e-12]


def synthetic(**kwargs):
    doc_args = {k: kwargs.pop(k) for k in ("edge_s",) if k in kwargs}
    return model.LinkModel(params.Params(synthetic_document(**doc_args)), **kwargs)


def real(bits=9, dead=None, seed=3):
    extra = [0.002] if bits == 9 else []
    return model.LinkModel(params.load(CASE), offsets_v=OFFSETS + extra, skews_s=SKEWS + [5e-12] * (bits - 8),
                           seed=seed, bits=bits, dead=dead)


def sents(settle=32):
    return [prbs.prbs7(settle + prbs.PERIOD, s) for s in SEEDS]


def run(m, bit, sent, vref_code=32, delay_code=10, chunk=16, partner=None):
    s = m.stream(bit)
    out = []
    for i in range(0, sent.size, chunk):
        p = None if partner is None else partner[i:i + chunk]
        out.append(s.push(sent[i:i + chunk], vref_code, delay_code, partner_sent=p))
    return np.concatenate(out)


def expected_constant_errors(m, bit, sent, settle, decision):
    """Errors at each delay code of a receiver that decides `decision` (0 or 1) in every slot."""
    slots = np.arange(sent.size)
    out = []
    for code in range(model.DELAY_CODES):
        lag = m.lag(bit, code)
        keep = slots[(slots >= settle) & (slots - lag >= 0)]
        out.append(int(np.count_nonzero(sent[keep - lag] != decision)))
    return np.array(out)


# ---- nine lanes, and eight as today ---------------------------------------------------------

def test_eight_lanes_are_todays_model_to_the_figure():
    """bits = 8 (the default, and named) gives the figures that the model gave before it had lanes and dead
    lanes, on the bench's parameter file with unequal offsets and skews, seed 3: each bit's sweep over one
    PRBS7 period after 32 bits (errors summed over its 64 x 32 points), and a stream's decisions."""
    before = [9127, 7544, 8994, 9184, 8736, 9209, 4481, 9002]
    for m in (real(bits=8), model.LinkModel(params.load(CASE), offsets_v=OFFSETS, skews_s=SKEWS, seed=3)):
        assert m.bits == 8 and m.dead == {}
        assert [int(m.sweep(b, sents()[b], 32).sum()) for b in range(8)] == before
    # the nine-lane model's lanes 0..7 are the same receivers (the same neighbours' seeds)
    nine = real(bits=9)
    assert [int(nine.sweep(b, sents()[b], 32).sum()) for b in range(8)] == before
    assert model.LinkModel.BITS == model.BITS == 8 and nine.BITS == 9


def test_the_spare_lane_has_its_own_neighbours():
    """NEIGHBOUR_STATES: 20 entries, 0x01 + 7 n on the 7-bit states (the first 18 as before, 127 the 19th,
    7 the 20th); lane n's neighbours at 2n, 2n + 1, the spare's at 18, 19."""
    assert model.NEIGHBOUR_STATES[:18] == [0x01 + 7 * n for n in range(18)]
    assert model.NEIGHBOUR_STATES[18:] == [0x7F, 0x07] and len(set(model.NEIGHBOUR_STATES)) == 20
    assert model.neighbour_states(3) == (model.NEIGHBOUR_STATES[6], model.NEIGHBOUR_STATES[7])
    assert model.neighbour_states(8) == (0x7F, 0x07)
    with pytest.raises(model.ModelError):
        model.neighbour_states(9)
    # neighbour a's rise puts 30 mV on the pad 230 .. 310 ps into the UI (tests/test_model.py's known answer):
    # on the spare, where the PRBS7 from 0x7F rises
    doc = synthetic_document()
    t = np.arange(900) * 5e-12
    doc["parameters"]["phase_edge_lag_s"]["value"] = 60e-12
    doc["parameters"]["xtalk_a_rise_v"]["value"] = list(np.where((t >= 90e-12) & (t < 170e-12), 0.03, 0.0))
    m = model.LinkModel(params.Params(doc), bits=9)
    a = prbs.prbs7(prbs.PERIOD, 0x7F).astype(int)
    rows = m.stream(8).neighbour_rows
    assert np.array_equal(rows[:, 13] > 0, a > np.roll(a, 1)) and rows[a > np.roll(a, 1), 13] == pytest.approx(0.03)
    seven = prbs.prbs7(prbs.PERIOD, model.NEIGHBOUR_STATES[14]).astype(int)
    assert np.array_equal(m.stream(7).neighbour_rows[:, 13] > 0, seven > np.roll(seven, 1))


def test_nine_lanes_take_lane_8_everywhere_and_refuse_lane_9():
    m = real(bits=9)
    assert m.stream(8).push(np.zeros(8, np.uint8), 32, 16).shape == (8,)
    assert m.sweep(8, sents()[8], 32).shape == (64, 32)
    assert m.lag(8, 16) >= 0 and m.sampling_instant_s(8, "e", 16) > 0
    for call in (lambda: m.stream(9), lambda: m.lag(9, 0), lambda: m.sweep(9, sents()[0], 32),
                 lambda: real(bits=8).stream(8)):
        with pytest.raises(model.ModelError):
            call()
    for bits in (7, 10, True, 8.0, "9"):
        with pytest.raises(model.ModelError):
            model.LinkModel(params.load(CASE), bits=bits)
    with pytest.raises(model.ModelError):
        model.LinkModel(params.load(CASE), bits=9, offsets_v=OFFSETS)             # 8 offsets for 9 lanes
    with pytest.raises(model.ModelError):
        model.LinkModel(params.load(CASE), bits=8, skews_s=SKEWS + [0.0])


def test_a_nine_lane_model_with_dead_lanes_pickles():
    m = real(bits=9, dead={2: "open", 6: "short"})
    again = pickle.loads(pickle.dumps(m))
    assert again.dead == {2: "open", 6: "short"} and again.partner == {6: 7, 7: 6}
    for bit in (2, 5, 6):
        partner = sents()[7] if bit == 6 else None
        assert np.array_equal(again.sweep(bit, sents()[bit], 32, partner_sent=partner),
                              m.sweep(bit, sents()[bit], 32, partner_sent=partner))


# ---- an open lane ---------------------------------------------------------------------------

def test_an_open_lanes_pad_is_vtt_and_its_preamp_sees_vtt_less_vref_and_offset():
    """The pad is VTT whatever is sent (no line, no crosstalk); the preamp's output is the settled
    limit tanh(gain (VTT - vref - offset) / limit), so a 35 mV offset moves it as 35 mV of Vref would."""
    offsets = [0.0] * 9
    offsets[4] = 0.035
    m = synthetic(bits=9, offsets_v=offsets, dead={4: "open"})
    sent = prbs.prbs7(40, 0x4C)
    t0 = 1e-9
    t = t0 + np.arange(0, 38 * UI, 7e-12)
    noisy = prbs.prbs7(60, 0x11)
    assert np.all(m.pad_waveform(4, sent, noisy, noisy, t0, t) == VTT)
    live = m.pad_waveform(3, sent, noisy, noisy, t0, t)
    assert live.min() == pytest.approx(PAD_LOW) and live.max() == pytest.approx(PAD_HIGH)
    z = m.slicer_input_waveform(4, sent, noisy, noisy, t0, t[::50], vref_code=10)
    want = 2.0 * math.tanh(5.0 * (VTT - m.vref_v(10) - 0.035) / 2.0)
    assert want > 0.2 and z == pytest.approx(want, rel=1e-9)
    assert real(dead={0: "open"}).pad_waveform(0, sent, noisy, noisy, t0, t).tolist() == [0.9] * t.size


def test_an_open_lanes_sweep_fails_at_every_point_with_constant_decisions():
    """No noise: Vref below VTT - offset decides 1 at every slot (errors: the 0s compared), above it 0
    (the 1s compared). With a 35 mV offset the flip sits between codes 22 (0.864 V) and 23 (0.868 V)."""
    offsets = [0.0] * 9
    offsets[4] = 0.035
    m = synthetic(bits=9, offsets_v=offsets, dead={4: "open"})
    sent = prbs.prbs7(32 + prbs.PERIOD, SEEDS[4])
    errors = m.sweep(4, sent, 32)
    assert errors.min() > 0
    ones, zeros = expected_constant_errors(m, 4, sent, 32, 1), expected_constant_errors(m, 4, sent, 32, 0)
    assert not np.array_equal(ones, zeros)
    for code in range(64):
        assert np.array_equal(errors[code], ones if code <= 22 else zeros), code
    # the stream decides the same constant
    assert run(m, 4, sent, vref_code=22).tolist() == [1] * sent.size
    assert run(m, 4, sent, vref_code=23).tolist() == [0] * sent.size
    # the live lanes beside it keep their eye
    assert (m.sweep(3, sent, 32) == 0).sum() > 1000 and (m.sweep(5, sent, 32) == 0).sum() > 1000


def test_an_open_lane_on_the_bench_file_fails_everywhere_with_noise_where_vref_sits_at_vtt():
    """With 0.48 mV of noise: every point fails; where Vref code 32 sits on slicer E's flip point (the
    lane's offset set so: VTT - pa_offset - offset - sa_offset_e = vref(32)), E decides noise, about half
    1s, while O, whose offset is 1.8 mV (3.7 sigma) away, decides a constant."""
    m = real(dead={5: "open"})
    errors = m.sweep(5, sents()[5], 32)
    assert errors.min() > 0
    p = params.load(CASE)
    offsets = list(m.offsets_v)
    offsets[5] = m.vtt - m.pa_offset - m.sa_offset["e"] - m.vref_v(32)
    m = model.LinkModel(p, offsets_v=offsets, skews_s=m.skews_s, seed=3, bits=9, dead={5: "open"})
    got = run(m, 5, prbs.prbs7(2032, SEEDS[5]), vref_code=32, delay_code=16, chunk=8)
    e, o = (got[0::2], got[1::2]) if m._first(5, 16)[1] == 0 else (got[1::2], got[0::2])
    assert 0.4 < e.mean() < 0.6 and o.mean() in (0.0, 1.0)
    assert m.sweep(5, sents()[5], 32).min() > 0
    assert run(m, 5, sents()[5], vref_code=0, delay_code=16).all()             # vref far below VTT: 1
    assert not run(m, 5, sents()[5], vref_code=63, delay_code=16).any()        # far above: 0


# ---- a shorted pair -------------------------------------------------------------------------

def test_a_shorted_pairs_pads_are_their_mean():
    """Lane 4 sends 1s, lane 5 first 0s then 1s, skews 0 and 100 ps: the node is PAD_LOW, then the mean
    (PAD_LOW + PAD_HIGH) / 2 from lane 4's step (t0 + 300 ps), then PAD_HIGH from lane 5's (t0 + 3 UI +
    400 ps); both receivers see it."""
    skews = [0.0] * 9
    skews[5] = 100e-12
    m = synthetic(bits=9, skews_s=skews, dead={4: "short"})
    assert m.dead == {4: "short"} and m.fault(4) == m.fault(5) == "short" and m.fault(3) is None
    quiet = np.zeros(20, np.uint8)
    own, other = np.ones(8, np.uint8), np.array([0, 0, 0, 1, 1, 1, 1, 1], np.uint8)
    t0 = 1e-9
    t = t0 + np.array([250e-12, 350e-12, 3 * UI + 350e-12, 3 * UI + 450e-12])
    mid = (PAD_LOW + PAD_HIGH) / 2
    want = [PAD_LOW, mid, mid, PAD_HIGH]
    assert m.pad_waveform(4, own, quiet, quiet, t0, t, partner=(other, quiet, quiet)) == pytest.approx(want, abs=1e-12)
    assert m.pad_waveform(5, other, quiet, quiet, t0, t, partner=(own, quiet, quiet)) == pytest.approx(want, abs=1e-12)
    live = synthetic(bits=9, skews_s=skews)
    for bit, sent, partner in ((4, own, other), (5, other, own)):
        mean = 0.5 * (live.pad_waveform(bit, sent, quiet, quiet, t0, t) +
                      live.pad_waveform(9 - bit, partner, quiet, quiet, t0, t))
        assert m.pad_waveform(bit, sent, quiet, quiet, t0, t, partner=(partner, quiet, quiet)) == pytest.approx(mean)


def test_the_nodes_rows_follow_the_pads_mean_with_the_skews_between_them():
    """The rows behind the decisions (a receiver's own pad axis, its skew taken out) against pad_waveform
    in real time, on a line that ramps over 200 ps: lane 6 at 10 ps, lane 7 at 60 ps, so lane 7's pad lags
    lane 6's by 50 ps (2.5 grid steps: between grid points). Within 3 mV; the skews' difference taken
    with the wrong sign would put the partner's pad 100 ps off, the node 40 mV off on the ramps."""
    skews = [0.0] * 9
    skews[6], skews[7] = 10e-12, 60e-12
    m = synthetic(bits=9, skews_s=skews, dead={6: "short"}, edge_s=200e-12)
    quiet = np.zeros(80, np.uint8)
    t0 = 1e-9
    bits = {6: prbs.prbs7(60, 0x21), 7: prbs.prbs7(60, 0x52)}
    for bit, other in ((6, 7), (7, 6)):
        rows = m.stream(bit)._rows(bits[bit], bits[other])                     # (61, 25) V
        u = np.arange(rows.size) * m.dt
        pad = m.pad_waveform(bit, bits[bit], quiet, quiet, t0, t0 + skews[bit] + u,
                             partner=(bits[other], quiet, quiet))
        assert np.abs(rows.ravel()[:-50] - pad[:-50]).max() < 3e-3, bit
        wrong = 0.5 * (m._pad_alone(bit, bits[bit], quiet, quiet, t0, t0 + skews[bit] + u, 0.0) +
                       m._pad_alone(other, bits[other], quiet, quiet, t0, t0 + 2 * skews[other] - skews[bit] + u, 0.0))
        assert np.abs(rows.ravel()[:-50] - wrong[:-50]).max() > 0.03, bit


def test_a_shorted_lane_decides_as_open_when_its_partner_sends_the_complement_and_as_live_when_the_same():
    """Equal skews, no crosstalk: the complement puts the node at (PAD_LOW + PAD_HIGH) / 2 = VTT at every
    instant, so the sweep is the open lane's; the same bits put it at the lane's own pad."""
    sent = prbs.prbs7(32 + prbs.PERIOD, SEEDS[2])
    shorted = synthetic(bits=9, dead={2: "short"})
    assert np.array_equal(shorted.sweep(2, sent, 32, partner_sent=1 - sent),
                          synthetic(bits=9, dead={2: "open"}).sweep(2, sent, 32))
    assert np.array_equal(shorted.sweep(3, 1 - sent, 32, partner_sent=sent),
                          synthetic(bits=9, dead={3: "open"}).sweep(3, 1 - sent, 32))
    assert np.array_equal(shorted.sweep(2, sent, 32, partner_sent=sent), synthetic(bits=9).sweep(2, sent, 32))


def test_a_shorted_pair_with_their_own_prbs7_fails_everywhere_on_both_lanes():
    m = real(dead={7: "short"})
    sweeps = m.sweep_lanes(sents(), 32)
    assert sweeps[7].min() > 0 and sweeps[8].min() > 0
    assert all((sweeps[b] == 0).sum() > 1000 for b in range(7))


def test_a_shorted_stream_gives_the_same_decisions_in_chunks_and_in_one_push():
    """Without noise and jitter (a push's draws are taken in its own order, so with noise the chunks' draws
    fall on other slots), on the ramped line, skews -40 and 15 ps (the partner later, then earlier)."""
    skews = [0.0] * 9
    skews[6], skews[7] = -40e-12, 15e-12
    m = synthetic(bits=9, skews_s=skews, dead={6: "short"}, edge_s=200e-12)
    a, b = prbs.prbs7(400, 0x15), prbs.prbs7(400, 0x6A)
    for bit, sent, partner in ((6, a, b), (7, b, a)):
        for vref_code, delay_code in ((31, 16), (20, 5), (45, 25)):
            whole = run(m, bit, sent, vref_code, delay_code, chunk=400, partner=partner)
            assert 0 < whole.sum() < whole.size
            for chunk in (8, 13, 1):
                assert np.array_equal(run(m, bit, sent, vref_code, delay_code, chunk=chunk, partner=partner), whole)


# ---- the live lanes beside a dead one -------------------------------------------------------

def test_the_live_lanes_decide_as_without_the_dead_lanes():
    """Each lane's crosstalk comes from its own two neighbour streams (the lane bench's a, b sources), not
    from the other lanes' data, so a dead lane changes no live lane's decision: the sweeps and a batch's
    decisions of the live lanes equal those of the model without dead lanes, to the bit."""
    plain = real()
    for dead in ({3: "open"}, {5: "short"}, {0: "open", 7: "short"}):
        m = real(dead=dead)
        gone = set(m.dead) | set(m.partner)
        swept, swept_plain = m.sweep_lanes(sents(), 32), plain.sweep_lanes(sents(), 32)
        for bit in set(range(9)) - gone:
            assert np.array_equal(swept[bit], swept_plain[bit]), (dead, bit)
        for bit in gone:
            assert swept[bit].min() > 0, (dead, bit)
        batch = model.StreamBatch([m.stream(b) for b in range(9)])
        fresh = real()
        batch_plain = model.StreamBatch([fresh.stream(b) for b in range(9)])
        live = sorted(set(range(9)) - gone)
        for k in range(40):
            words = np.stack([np.roll(sents()[b][32:], -8 * k)[:8] for b in range(9)])
            got, want = batch.push(words, [31] * 9, 16), batch_plain.push(words, [31] * 9, 16)
            assert np.array_equal(got[live], want[live]), (dead, k)


def test_a_batch_with_dead_lanes_decides_to_the_bit_what_each_stream_would():
    """Nine streams, lane 2 open and lanes 6, 7 shorted (skews -40 and 15 ps), pushed as a batch and one by
    one (each shorted stream given its partner's bits): every decision and the state equal to the bit."""
    m_ref, m_batch = real(dead={2: "open", 6: "short"}), real(dead={2: "open", 6: "short"})
    ref = [m_ref.stream(b) for b in range(9)]
    batch = model.StreamBatch([m_batch.stream(b) for b in range(9)])
    rng = random.Random(11)
    vref, delay = [32] * 9, 16
    for k in range(200):
        n = 8 if k % 40 else (1, 5, 13, 8, 3)[k // 40]
        if rng.random() < 0.05:
            delay = rng.randrange(32)
        if rng.random() < 0.05:
            vref = [rng.randrange(20, 44) for _ in range(9)]
        sent = np.array([[rng.getrandbits(1) for _ in range(n)] for _ in range(9)], dtype=np.uint8)
        want = np.stack([ref[b].push(sent[b], vref[b], delay,
                                     partner_sent=sent[m_ref.partner[b]] if b in m_ref.partner else None)
                         for b in range(9)])
        assert np.array_equal(batch.push(sent, vref, delay), want), k
        assert batch.z_last == [float(s.z_last) for s in ref], k
        assert batch.pattern.tolist() == [s.pattern for s in ref] and batch.count == ref[0].count, k
    assert ref[6].node.pattern == batch.nodes[6].pattern and np.array_equal(ref[7].node.tail, batch.nodes[7].tail)


# ---- garbled arguments ----------------------------------------------------------------------

@pytest.mark.parametrize("bits, dead", [
    (9, {9: "open"}), (9, {-1: "open"}), (8, {8: "open"}), (9, {True: "open"}), (9, {"3": "open"}),
    (9, {3.0: "open"}), (9, {3: "broken"}), (9, {3: None}), (9, {3: "Open"}), (9, {8: "short"}),
    (8, {7: "short"}), (9, {3: "short", 4: "open"}), (9, {3: "short", 4: "short"}), (9, {4: "open", 3: "short"}),
    (9, [3]), (9, "3"), (9, {3}),
])
def test_garbled_dead_lanes_are_refused(bits, dead):
    with pytest.raises(model.ModelError):
        model.LinkModel(params.load(CASE), bits=bits, dead=dead)


def test_a_shorted_pairs_skews_more_than_a_ui_apart_are_refused():
    skews = [0.0] * 9
    skews[4] = 600e-12
    with pytest.raises(model.ModelError):
        model.LinkModel(params.load(CASE), bits=9, skews_s=skews, dead={3: "short"})
    model.LinkModel(params.load(CASE), bits=9, skews_s=skews, dead={2: "short"})     # lanes 2, 3: 0 apart


def test_a_shorted_lanes_partner_is_required_and_a_live_lanes_refused():
    m = real(dead={4: "short"})
    sent = sents()[4]
    quiet = np.zeros(200, np.uint8)
    calls = [lambda: m.sweep(4, sent, 32), lambda: m.sweep(5, sent, 32),
             lambda: m.sweep(3, sent, 32, partner_sent=sent), lambda: m.sweep(4, sent, 32, partner_sent=sent[:-1]),
             lambda: m.sweep(4, sent, 32, partner_sent=np.full(sent.size, 2)),
             lambda: m.stream(4).push(sent[:8], 32, 16), lambda: m.stream(0).push(sent[:8], 32, 16, partner_sent=sent[:8]),
             lambda: m.slicer_record(5, sent), lambda: m.pad_waveform(4, sent, quiet, quiet, 1e-9, [2e-9]),
             lambda: m.pad_waveform(3, sent, quiet, quiet, 1e-9, [2e-9], partner=(sent, quiet, quiet)),
             lambda: m.pad_waveform(4, sent, quiet, quiet, 1e-9, [2e-9], partner=(sent, quiet)),
             lambda: m.sweep_lanes(sents()[:8], 32),
             lambda: model.StreamBatch([m.stream(b) for b in (0, 1, 4)]),             # 4 without 5
             lambda: model.StreamBatch([m.stream(b) for b in (4, 5, 5)])]
    for k, call in enumerate(calls):
        with pytest.raises(model.ModelError):
            call()
    model.StreamBatch([m.stream(b) for b in (5, 4)])                                  # the pair, any order


# ---- the 16-bit lane --------------------------------------------------------------------------

def test_the_16_bit_lane_gives_two_nine_lane_models_on_one_file():
    b0, b1 = lane16.models(CASE, seed=4, dead=({3: "open"}, {7: "short"}))
    assert b0.bits == b1.bits == 9 and b0.p is b1.p
    assert b0.dead == {3: "open"} and b1.dead == {7: "short"} and b1.partner == {7: 8, 8: 7}
    assert (b0.seed, b1.seed) == (8, 9)
    for b, m in enumerate((b0, b1)):
        draw = lane16.draw_byte(4, b)
        assert m.offsets_v.tolist() == draw["offsets_v"] and m.skews_s.tolist() == draw["skews_s"]
    assert not np.array_equal(b0.offsets_v, b1.offsets_v)
    plain = lane16.models(str(CASE), seed=4)
    assert plain[0].dead == plain[1].dead == {}
    assert np.array_equal(plain[1].skews_s, b1.skews_s)
    # each byte's noise and jitter are its own: the same lane's generators draw other numbers
    for lane in (0, 8):
        assert not np.array_equal(b0.stream(lane).rng.standard_normal(16), b1.stream(lane).rng.standard_normal(16))
    assert np.array_equal(b0.stream(0).rng.standard_normal(16), plain[0].stream(0).rng.standard_normal(16))
    assert lane16.data_bit(0) == (0, 0) and lane16.data_bit(11) == (1, 3) and lane16.data_bit(15) == (1, 7)


def test_the_16_bit_draw_is_reproducible_from_its_seed_and_of_the_stated_spread():
    """s_b = 2 seed + b; the first nine normal draws of default_rng(s_b) are the offsets, the next nine the
    skews, each clipped at 3 sigma. Over 300 seeds x 2 bytes x 9 lanes (5400 values each), the standard
    deviation is within 20 % of sigma (5 mV, 12 ps: a factor of 2 is far outside) and no value is beyond
    3 sigma, which some reach (about 0.27 % of normal draws lie beyond it)."""
    rng = np.random.default_rng(7)
    g = rng.normal(0.0, 1.0, 18)
    draw = lane16.draw_byte(3, 1)
    assert draw["seed"] == 7 and draw == lane16.draw_byte(3, 1)
    assert draw["offsets_v"] == pytest.approx((np.clip(g[:9], -3, 3) * 5e-3).tolist(), abs=1e-15)
    assert draw["skews_s"] == pytest.approx((np.clip(g[9:], -3, 3) * 12e-12).tolist(), abs=1e-24)
    assert lane16.OFFSET_SIGMA_V == train_sweep.OFFSET_SIGMA_MV * 1e-3 == 5e-3
    assert lane16.SKEW_SIGMA_S == pytest.approx(train_sweep.SKEW_SIGMA_PS * 1e-12) and lane16.BOUND_SIGMAS == 3.0
    seeds = {lane16.byte_seed(s, b) for s in range(300) for b in range(2)}
    assert len(seeds) == 600
    draws = [lane16.draw_byte(s, b) for s in range(300) for b in range(2)]
    for key, sigma in (("offsets_v", 5e-3), ("skews_s", 12e-12)):
        values = np.array([d[key] for d in draws]).ravel()
        assert values.size == 5400
        assert values.std(ddof=1) == pytest.approx(sigma, rel=0.2)
        assert abs(values.mean()) < 0.1 * sigma
        assert np.abs(values).max() <= 3 * sigma * (1 + 1e-12)
        assert np.count_nonzero(np.isclose(np.abs(values), 3 * sigma, rtol=1e-12)) >= 3
    wide = [lane16.draw_byte(s, 0, offset_sigma_v=10e-3)["offsets_v"] for s in range(300)]
    assert np.std(wide) == pytest.approx(10e-3, rel=0.2)


@pytest.mark.parametrize("kwargs", [
    {"seed": -1}, {"seed": 1.5}, {"seed": True}, {"dead": ({3: "open"},)}, {"dead": {0: {3: "open"}}},
    {"dead": ({9: "open"}, None)}, {"dead": (None, {8: "short"})}, {"offset_sigma_v": -1e-3},
    {"skew_sigma_s": float("nan")}, {"setting": 4},
])
def test_the_16_bit_lane_refuses_garbled_arguments(kwargs):
    with pytest.raises(model.ModelError):
        lane16.models(CASE, **kwargs)


def test_the_16_bit_lane_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(model.ModelError):
        lane16.models(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(model.ModelError):
        lane16.models(bad)
    for byte in (2, -1, True):
        with pytest.raises(model.ModelError):
            lane16.draw_byte(1, byte)
    with pytest.raises(model.ModelError):
        lane16.data_bit(16)
