"""Tests of celsi.training's exhaustive-sweep centre (the training rows' definition) on made-up
sweeps with known answers, in both orders, and garbled inputs, which must raise."""

from pathlib import Path

import numpy as np
import pytest

from celsi import training

V, D = training.VREF_CODES, training.DELAY_CODES


def sweep_from_windows(windows):
    """A sweep [64, 32] with zero errors inside windows[d] = (lo, hi) (or None) and 5 elsewhere."""
    s = np.full((V, D), 5, dtype=int)
    for d, w in enumerate(windows):
        if w is not None:
            s[w[0]:w[1] + 1, d] = 0
    return s


def test_longest_run_known_answers():
    assert training.longest_run([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 3)
    assert training.longest_run([1, 1, 0, 1, 1]) == (0, 2)          # first of two equal runs
    assert training.longest_run([0, 0, 0]) == (None, 0)
    assert training.longest_run([1, 1, 1]) == (0, 3)


def test_full_windows_centre_is_middle_of_the_range():
    sweeps = [sweep_from_windows([(0, 63)] * D) for _ in range(8)]
    centre, left_out, m = training.delay_centre(sweeps)
    assert centre == 15.5 and left_out == [] and list(m) == [64] * D
    assert training.vref_centre(sweeps[0], 15) == 31.5


def test_delay_centre_is_middle_of_the_widest_minimum_run():
    # bit 0: full window for d = 4..11, narrower elsewhere; the other bits full everywhere
    windows = [(10, 50)] * 4 + [(0, 63)] * 8 + [(5, 60)] * 20
    sweeps = [sweep_from_windows(windows)] + [sweep_from_windows([(0, 63)] * D) for _ in range(7)]
    centre, _, m = training.delay_centre(sweeps)
    assert centre == 7.5
    assert m[0] == 41 and m[5] == 64 and m[20] == 56


def test_two_bits_with_peaks_in_both_orders():
    # bit a peaks (width 60) on d = 20..25; bit b is 62 wide there but 58 on d = 2..9:
    # the minimum is largest (60) on 20..25, whichever bit comes first
    a = sweep_from_windows([(10, 50)] * 20 + [(4, 63)] * 6 + [(10, 50)] * 6)
    b = sweep_from_windows([(10, 50)] * 2 + [(5, 62)] * 8 + [(10, 50)] * 10 + [(2, 63)] * 6 + [(10, 50)] * 6)
    full = [sweep_from_windows([(0, 63)] * D) for _ in range(6)]
    for order in ([a, b] + full, [b, a] + full, full + [a, b], full + [b, a]):
        centre, _, m = training.delay_centre(order)
        assert centre == 22.5
        assert m.max() == 60


def test_bit_passing_nowhere_is_left_out():
    dead = sweep_from_windows([None] * D)
    sweeps = [sweep_from_windows([(0, 63)] * 10 + [(20, 40)] * 22)] * 3 + [dead] + \
             [sweep_from_windows([(0, 63)] * D)] * 4
    centre, left_out, _ = training.delay_centre(sweeps)
    assert left_out == [3] and centre == 4.5
    result = training.training_errors(5, [31, 31, 31, 0, 31, 31, 31, 31], sweeps)
    assert result["training_delay_error_steps"] == 0.5
    assert result["training_vref_error_steps"] == 0.5      # bit 3's code is not counted
    assert result["vref_centres"][3] is None


def _column(windows):
    """Sweeps whose every delay code holds windows[i] (lo, hi) or None on bit i."""
    return [sweep_from_windows([w] * D) for w in windows]


def test_dac_cut_bits_known_answers_at_both_ends_in_both_orders():
    full = (0, 63)
    # bit 1 0..31 (32 codes, half the widest: cut), bit 2 0..32 (33: not), bit 4 32..63 (cut at the top),
    # bit 5 31..63 (33: not), bit 6 10..20 (narrow, touching neither end: not), bit 7 dead
    windows = [full, (0, 31), (0, 32), full, (32, 63), (31, 63), (10, 20), None]
    assert training.dac_cut_bits(_column(windows), 15) == [1, 4]
    assert training.dac_cut_bits(_column(windows[::-1]), 15) == [3, 6]
    # the widest window sets the height: with none wider than 40 codes, a 20-code window at code 0 is cut
    # and a 21-code one is not
    assert training.dac_cut_bits(_column([(0, 19), (10, 49)] + [(10, 40)] * 6), 3) == [0]
    assert training.dac_cut_bits(_column([(0, 20), (10, 49)] + [(10, 40)] * 6), 3) == []
    # narrow windows at the ends among windows as narrow are not cut (the narrow table's 0..4 and 59..63)
    assert training.dac_cut_bits(_column([(0, 4), (20, 23), (40, 44), (59, 63)] * 2), 9) == []
    # only the bits named are weighed
    assert training.dac_cut_bits(_column(windows), 15, among=[1, 2, 6]) == []


def test_a_bit_that_the_dacs_end_cuts_is_left_out_and_the_centre_taken_again():
    # seven bits full over delay codes 4..27 (20..40 elsewhere); bit 3 0..20 over 20..31, 0..10 elsewhere:
    # with bit 3 the minimum is largest (21) over 20..27, centre 23.5; at 23 bit 3's 21 codes are at
    # most half of 64: left out, and the centre of the other seven is 15.5
    others = sweep_from_windows([(20, 40)] * 4 + [(0, 63)] * 24 + [(20, 40)] * 4)
    cut = sweep_from_windows([(0, 10)] * 20 + [(0, 20)] * 12)
    sweeps = [others] * 3 + [cut] + [others] * 4
    centre, left_out, m = training.delay_centre(sweeps)
    assert left_out == [3] and centre == 15.5 and m.max() == 64
    r = training.training_errors(15, [31, 31, 31, 32, 31, 31, 31, 31], sweeps)
    assert r["vref_centres"][3] is None and r["training_vref_error_steps"] == 0.5
    # a dead bit beside it: both left out, in bit order
    dead = sweep_from_windows([None] * D)
    centre, left_out, _ = training.delay_centre([dead] + sweeps[1:])
    assert left_out == [0, 3] and centre == 15.5
    # bit 3 at 0..40 (41 codes, more than half) over delay codes 20..31: not cut by height, but its eye
    # at code 32 runs over 12 delay codes, the full bits' at code 63 over 24: cut by width
    narrow = sweep_from_windows([(0, 30)] * 20 + [(0, 40)] * 12)
    centre, left_out, _ = training.delay_centre([others] * 3 + [narrow] + [others] * 4)
    assert left_out == [3] and centre == 15.5
    # at 0..40 over the full bits' run 4..27 its eye at code 32 is as wide as theirs at 63: it stays, and
    # its window sets the minimum there
    wide = sweep_from_windows([(0, 30)] * 4 + [(0, 40)] * 24 + [(0, 30)] * 4)
    centre, left_out, m = training.delay_centre([others] * 3 + [wide] + [others] * 4)
    assert left_out == [] and centre == 15.5 and m.max() == 41


def _eyes(full_runs, cut, cut_run, low=True):
    """Eight sweeps: bits 0..6 full (0..63) over delay codes full_runs[i] (lo, hi inclusive), 20..40
    elsewhere; bit 7's window cut at code 0 (low) or 63, 0..cut or cut..63, over cut_run, 0..10 or 53..63
    elsewhere (the middle codes fail there)."""
    sweeps = []
    for lo, hi in full_runs:
        sweeps.append(sweep_from_windows([(0, 63) if lo <= d <= hi else (20, 40) for d in range(D)]))
    inside, outside = ((0, cut), (0, 10)) if low else ((cut, 63), (53, 63))
    sweeps.append(sweep_from_windows([inside if cut_run[0] <= d <= cut_run[1] else outside for d in range(D)]))
    return sweeps


def test_dac_cut_bits_by_width_known_answers_at_both_ends_in_both_orders():
    runs = [(4, 27), (5, 26), (3, 28), (4, 27), (6, 25), (4, 27), (4, 27)]   # 24 22 26 24 20 24 24: mean 23.43
    # a window 0..40 (41 codes: not cut by height) whose eye at code 32 runs over 23 codes: cut (23 < 23.43);
    # over 24: not
    assert training.dac_cut_bits(_eyes(runs, 40, (5, 27)), 15) == [7]
    assert training.dac_cut_bits(_eyes(runs, 40, (4, 27)), 15) == []
    # the same at the top (31..63 at code 31 against the full bits at code 0), and in the other bit order
    assert training.dac_cut_bits(_eyes(runs, 23, (5, 27), low=False), 15) == [7]
    assert training.dac_cut_bits(_eyes(runs, 23, (4, 27), low=False), 15) == []
    assert training.dac_cut_bits(_eyes(runs, 40, (5, 27))[::-1], 15) == [0]
    assert training.dac_cut_bits(_eyes(runs, 40, (4, 27))[::-1], 15) == []
    # half the runs (a factor of 2) is cut, twice as long is not
    assert training.dac_cut_bits(_eyes(runs, 40, (10, 21)), 15) == [7]
    # a full bit whose eye at the DAC's end codes reaches delay code 0 or 31: no test by width
    assert training.dac_cut_bits(_eyes([(0, 27)] + runs[1:], 40, (10, 21)), 15) == []
    assert training.dac_cut_bits(_eyes([(4, 31)] + runs[1:], 40, (10, 21)), 15) == []
    # no full bit at the delay code: no test by width
    assert training.dac_cut_bits(_eyes(runs, 40, (10, 21)), 1) == []


def test_delay_run_known_answer_and_garbled_input():
    # code 32 passes at delay codes 0..2 and 4..13 (the longer run: 10), 63 and 41 at 0..2 only
    sweep = sweep_from_windows([(0, 63)] * 3 + [None] + [(0, 40)] * 10 + [None] * 18)
    assert training.delay_run(sweep, 32) == 10 and training.delay_run(sweep, 63) == 3
    assert training.delay_run(sweep, 41) == 3
    for bad in (64, -1, 3.0, None):
        with pytest.raises(training.TrainingError):
            training.delay_run(sweep, bad)
    with pytest.raises(training.TrainingError):
        training.delay_run(np.zeros((64, 31), dtype=int), 0)


def test_held_out_reference_trains_the_others_without_the_held_lanes():
    others = sweep_from_windows([(20, 40)] * 4 + [(0, 63)] * 24 + [(20, 40)] * 4)
    cut = sweep_from_windows([(0, 10)] * 20 + [(0, 20)] * 12)
    sweeps = [others] * 3 + [cut] + [others] * 4
    held = training.held_out_reference(lambda s: sweeps, [3], 15)
    assert held["setting"] == 0 and held["delay_centre"] == 15.5
    assert held["vref_centres"][3] is None and held["vref_centres"][0] == 31.5
    # a full bit held out: the sweep's own rule still leaves bit 3 out; the cut bit alone: its own centre
    assert training.held_out_reference(lambda s: sweeps, [0], 15)["delay_centre"] == 15.5
    assert training.held_out_reference(lambda s: [cut] + [others] * 7, list(range(1, 8)), 15)["delay_centre"] == 25.5
    assert training.held_out_reference(lambda s: sweeps, list(range(8)), 15) is None


def test_training_errors_known_answers():
    windows = [(12, 60)] * D
    sweeps = [sweep_from_windows(windows)] * 8
    r = training.training_errors(14, [36] * 7 + [33], sweeps)
    assert r["delay_centre"] == 15.5 and r["training_delay_error_steps"] == 1.5
    assert r["vref_centres"][0] == 36.0
    assert r["training_vref_error_steps"] == 3.0           # the worst bit, bit 7
    r = training.training_errors(14, [33] + [36] * 7, sweeps)
    assert r["training_vref_error_steps"] == 3.0           # the same worst in the other order


def test_no_window_at_the_trained_delay_counts_as_a_failure():
    windows = [(0, 63)] * 16 + [None] * 16
    sweeps = [sweep_from_windows(windows)] * 8
    r = training.training_errors(20, [31] * 8, sweeps)
    assert r["training_vref_error_steps"] == V


@pytest.mark.parametrize("bad", [
    None,
    np.zeros((64, 31), dtype=int),
    np.full((64, 32), -1),
    np.full((64, 32), 0.5),
    np.full((64, 32), np.nan),
    np.array([["x"] * 32] * 64),
])
def test_garbled_sweep_raises(bad):
    with pytest.raises(training.TrainingError):
        training.window_widths(bad)


def test_garbled_calls_raise():
    good = sweep_from_windows([(0, 63)] * D)
    with pytest.raises(training.TrainingError):
        training.delay_centre([good] * 7)                  # not eight bits
    with pytest.raises(training.TrainingError):
        training.delay_centre([sweep_from_windows([None] * D)] * 8)   # passes nowhere at all
    with pytest.raises(training.TrainingError):
        training.vref_centre(good, 32)
    with pytest.raises(training.TrainingError):
        training.training_errors(3, [31] * 7, [good] * 8)
    with pytest.raises(training.TrainingError):
        training.training_errors(3, [31] * 7 + [64], [good] * 8)
    with pytest.raises(training.TrainingError):
        training.train("tests/cases/missing_params.json", "build/never")
    # held-out lanes are checked before any run: out of range, twice, not a list
    params = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
    for bad in ([8], [1, 1], "3", [True], [-1]):
        with pytest.raises(training.TrainingError, match="held_out"):
            training.train(params, "build/never", wclk_phase_ns=1.625, held_out=bad)
    with pytest.raises(training.TrainingError, match="held_out"):
        training.train(params, "build/never", wclk_phase_ns=1.625, bits=9, held_out=[9])


def test_vref_centre_is_read_at_the_trained_delay():
    # each delay code has its own window, 10 codes apart: a centre read one code off is 10 steps off
    windows = [(max(0, 2 * d - 10), min(63, 2 * d + 10)) for d in range(D)]
    sweeps = [sweep_from_windows(windows)] * 8
    assert training.vref_centre(sweeps[0], 10) == 20.0
    assert training.vref_centre(sweeps[0], 11) == 22.0
    r = training.training_errors(10, [20] * 8, sweeps)
    assert r["vref_centres"] == [20.0] * 8
    assert r["training_vref_error_steps"] == 0.0
    r = training.training_errors(11, [20] * 8, sweeps)
    assert r["training_vref_error_steps"] == 2.0           # the centre at 11 is 22, not 20


def test_vref_centre_known_answers_catch_an_edge_or_a_half():
    s = sweep_from_windows([(12, 50)] * D)                 # 39 codes: middle 31
    assert training.vref_centre(s, 0) == 31.0
    s = sweep_from_windows([(12, 51)] * D)                 # 40 codes: middle 31.5
    assert training.vref_centre(s, 0) == 31.5
    s = sweep_from_windows([(0, 7)] * D)                   # at the DAC's low end: 3.5, not 4 or 7
    assert training.vref_centre(s, 0) == 3.5
    s = sweep_from_windows([(60, 63)] * D)
    assert training.vref_centre(s, 0) == 61.5
    gap = np.full((V, D), 5, dtype=int)
    gap[10:21, :] = 0
    gap[30:41, :] = 0                                      # two runs of 11: the first one's middle
    assert training.vref_centre(gap, 3) == 15.0
    gap[30:42, :] = 0                                      # the second run longer: its middle
    assert training.vref_centre(gap, 3) == 35.5


def test_delay_centre_known_answers_catch_an_off_by_one():
    for lo, hi, centre in [(4, 27, 15.5), (0, 6, 3.0), (25, 31, 28.0), (12, 19, 15.5), (7, 7, 7.0)]:
        windows = [(10, 50) if lo <= d <= hi else None for d in range(D)]
        got, _, m = training.delay_centre([sweep_from_windows(windows)] * 8)
        assert got == centre, (lo, hi, got)
        assert m[lo] == 41 and (hi == D - 1 or m[hi + 1] == 0)


def test_word_latency_is_the_worst_trained_bit_in_both_orders():
    flags = [False] * 8
    assert training.word_latency([4, 4, 4, 4, 4, 4, 4, 6], flags) == 6
    assert training.word_latency([6, 4, 4, 4, 4, 4, 4, 4], flags) == 6
    assert training.word_latency([3, 5, 4, 4, 4, 4, 4, 4], flags) == 5
    assert training.word_latency([4] * 8, flags) == 4
    # a flagged bit's latency is left out, whether larger or missing
    flagged = [False] * 7 + [True]
    assert training.word_latency([4] * 7 + [9], flagged) == 4
    assert training.word_latency([4] * 7 + [None], flagged) == 4
    # a trained bit without one: no latency; no bit trained: none
    assert training.word_latency([4] * 7 + [None], flags) is None
    assert training.word_latency([4] * 8, [True] * 8) is None
    with pytest.raises(training.TrainingError):
        training.word_latency([4] * 7, flags)
    with pytest.raises(training.TrainingError):
        training.word_latency([4] * 7 + [-1], flags)


def test_mission_latency_known_answer():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(training.BENCH_DIR)))
    import test_celsi_lane
    tx = [(0x1111 * (k + 1)) & 0xFFFF for k in range(12)]
    for lag in (0, 3, 5):
        rx = [0xBEEF] * lag + tx + [0] * 4
        assert test_celsi_lane.mission_latency(tx, rx, 0) == lag
    assert test_celsi_lane.mission_latency(tx, [0] * 30, 0) is None


def test_table_sweeps_known_answer_and_garbled_tables():
    windows = [[[[10, 20]] if d == 5 else [] for d in range(D)] for _ in range(8)]
    sweeps = training.table_sweeps({"windows": windows})
    assert sweeps[0].shape == (V, D)
    assert (sweeps[0][10:21, 5] == 0).all() and sweeps[0][9, 5] == 1 and sweeps[0][21, 5] == 1
    assert (sweeps[0][:, 4] == 1).all()
    stuck = training.table_sweeps({"windows": windows, "stuck": [0] + [None] * 7})
    assert (stuck[0] == 1).all() and (stuck[1][10:21, 5] == 0).all()
    for bad in [{}, {"windows": windows[:7]}, {"windows": [[[[20, 10]]] * D] * 8},
                {"windows": [[[[0, 64]]] * D] * 8}, {"windows": windows, "stuck": [2] * 8}]:
        with pytest.raises(training.TrainingError):
            training.table_sweeps(bad)


def test_table_sweeps_count_edge_points_and_inverted_bits_as_failing():
    windows = [[[[10, 20]] if 4 <= d <= 8 else [] for d in range(D)] for _ in range(8)]
    table = {"windows": windows, "edge_error_rate": 1 / 128, "edge_band": 1,
             "invert": [False] * 7 + [True]}
    sweeps = training.table_sweeps(table)
    assert sweeps[0][9, 6] == 1 and sweeps[0][21, 6] == 1 and sweeps[0][15, 3] == 1   # edge points fail
    assert (sweeps[0][10:21, 4:9] == 0).all()
    assert (sweeps[7] == 1).all()                                                     # inverted: nowhere
    centre, left_out, m = training.delay_centre(sweeps)
    assert centre == 6.0 and left_out == [7] and m[6] == 11 and m[3] == 0 and m[9] == 0
    for bad in [dict(table, edge_band=0), dict(table, edge_error_rate=2.0),
                {"windows": windows, "edge_band": 1}, dict(table, invert=[1] * 8)]:
        with pytest.raises(training.TrainingError):
            training.table_sweeps(bad)


def test_phase_and_retrain_arguments_are_checked():
    assert training.check_phase(1.625) == 1.625
    assert training.check_phase(0) == 0.0
    for bad in (None, -1, 4, "2", False, float("nan")):
        with pytest.raises(training.TrainingError):
            training.check_phase(bad)
    for bad in ("true", 1, None):
        with pytest.raises(training.TrainingError):
            training._check_retrain(bad)
    windows = [[[[0, 63]]] * D for _ in range(8)]
    with pytest.raises(training.TrainingError):                  # neither a table nor a parameter file
        training.probe_latency("build/never", 1.0, {})
    with pytest.raises(training.TrainingError):                  # a garbled table, before any run
        training.probe_latency("build/never", 1.0, {}, table={"windows": windows[:7]})
    with pytest.raises(training.TrainingError):
        training.probe_latency("build/never", None, {}, table={"windows": windows})


def _full_table(**keys):
    table = {"windows": [[[[0, 63]] for _ in range(D)] for _ in range(8)]}
    table.update(keys)
    return table


def test_table_sweeps_fail_the_lost_codes_of_their_setting_and_the_sparse_bands():
    table = _full_table(lost_codes=[[28, 29, 30, 31], [], [3], []],
                        sparse_bands=[{"bit": 5, "vref": [24, 26], "delay": [4, 27], "error_rate": 0.01}])
    s0, s1, s2 = (training.table_sweeps(table, s) for s in (0, 1, 2))
    for bit in range(8):
        assert (s0[bit][:, 28:] == 1).all() and (s0[bit][:, 27] == 0).sum() == (61 if bit == 5 else 64)
        assert (s1[bit][:, 28:] == 0).all() and (s2[bit][:, 3] == 1).all() and (s2[bit][:, 28:] == 0).all()
    assert (s1[5][24:27, 4:28] == 1).all() and (s1[5][23, 4:28] == 0).all() and (s1[5][27, 4:28] == 0).all()
    assert (s1[5][24:27, 3] == 0).all() and (s1[5][24:27, 28] == 0).all() and (s1[4][24:27, 4:28] == 0).all()
    # the centre of bit 5's Vref runs beside its band: 27..63 (37 codes) over 0..23
    assert training.vref_centre(s1[5], 15) == 45.0 and training.vref_centre(s1[4], 15) == 31.5
    # with the lost codes the eye at setting 0 ends at 27: its centre moves from 15.5 to 13.5
    lost = _full_table(lost_codes=[[28, 29, 30, 31], [], [], []])
    assert training.delay_centre(training.table_sweeps(lost, 0))[0] == 13.5
    assert training.delay_centre(training.table_sweeps(lost, 1))[0] == 15.5


@pytest.mark.parametrize("keys", [
    {"lost_codes": [[28]]}, {"lost_codes": [[28], [], []]}, {"lost_codes": [[28], [], [], [], []]},
    {"lost_codes": [[32], [], [], []]}, {"lost_codes": [[-1], [], [], []]}, {"lost_codes": [[True], [], [], []]},
    {"lost_codes": [["28"], [], [], []]}, {"lost_codes": [[28.0], [], [], []]}, {"lost_codes": [[28, 28], [], [], []]},
    {"lost_codes": [28, [], [], []]}, {"lost_codes": {"0": [28]}}, {"lost_codes": None},
    {"sparse_bands": []}, {"sparse_bands": {"bit": 1}}, {"sparse_bands": [[1, [24, 26], [4, 27], 0.01]]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 27]}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 27], "error_rate": 0.01, "setting": 0}]},
    {"sparse_bands": [{"bit": 8, "vref": [24, 26], "delay": [4, 27], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": True, "vref": [24, 26], "delay": [4, 27], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": 1, "vref": [26, 24], "delay": [4, 27], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 64], "delay": [4, 27], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": 1, "vref": [24], "delay": [4, 27], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 32], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4.0, 27], "error_rate": 0.01}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 27], "error_rate": 0}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 27], "error_rate": 1.5}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 27], "error_rate": float("nan")}]},
    {"sparse_bands": [{"bit": 1, "vref": [24, 26], "delay": [4, 27], "error_rate": "1/100"}]},
])
def test_garbled_lost_codes_and_sparse_bands_are_refused(keys):
    with pytest.raises(training.TrainingError):
        training.table_sweeps(_full_table(**keys))


def test_nine_lanes_centre_with_the_spare_in_both_orders():
    """A byte with its spare (nine sweeps, lane 8 the spare): the spare's window counts in the delay centre
    as a data lane's does, a dead lane is left out; the worst Vref error over nine lanes."""
    narrow = sweep_from_windows([(10, 50)] * 20 + [(4, 63)] * 6 + [(10, 50)] * 6)   # widest on 20..25
    full = sweep_from_windows([(0, 63)] * D)
    dead = sweep_from_windows([None] * D)
    for sweeps in ([full] * 8 + [narrow], [narrow] + [full] * 8):
        centre, left_out, m = training.delay_centre(sweeps)
        assert centre == 22.5 and left_out == [] and m.max() == 60
    centre, left_out, _ = training.delay_centre([full] * 3 + [dead] + [full] * 4 + [narrow])
    assert centre == 22.5 and left_out == [3]
    codes = [31] * 8 + [36]
    r = training.training_errors(22, codes, [full] * 8 + [narrow])
    assert r["vref_centres"][8] == 33.5 and r["training_vref_error_steps"] == 2.5
    r = training.training_errors(22, codes[::-1], [narrow] + [full] * 8)
    assert r["training_vref_error_steps"] == 2.5
    with pytest.raises(training.TrainingError):
        training.training_errors(22, [31] * 8, [full] * 9)          # eight codes for nine lanes
    with pytest.raises(training.TrainingError):
        training.delay_centre([full] * 10)


def test_lane_and_dead_arguments_are_checked():
    from celsi import logic_bench
    for bits in (7, 10, True, "9"):
        with pytest.raises(training.TrainingError, match="bits"):
            training.train(logic_bench.PARAMS_PATH, "build/never", wclk_phase_ns=1.0, bits=bits)
    for dead in ({9: "open"}, {8: "short"}, {3: "burnt"}, {"x": "open"}, [3]):
        with pytest.raises(training.TrainingError, match="dead"):
            training.train(logic_bench.PARAMS_PATH, "build/never", wclk_phase_ns=1.0, bits=9, dead=dead)
    with pytest.raises(training.TrainingError, match="dead"):
        training.train(logic_bench.PARAMS_PATH, "build/never", wclk_phase_ns=1.0, bits=8, dead={8: "open"})
    for force in (16, -1, True):
        with pytest.raises(training.TrainingError, match="force_map"):
            training.train(logic_bench.PARAMS_PATH, "build/never", wclk_phase_ns=1.0, bits=9, force_map=force)
    with pytest.raises(training.TrainingError, match="force_map"):
        training.train(logic_bench.PARAMS_PATH, "build/never", wclk_phase_ns=1.0, bits=8, force_map=3)
    with pytest.raises(training.TrainingError, match="offsets_v"):
        training.train(logic_bench.PARAMS_PATH, "build/never", wclk_phase_ns=1.0, bits=9, offsets_v=[0.0] * 8)
    assert training._check_dead({"3": "open", 5: "short"}, 9) == {3: "open", 5: "short"}
    with pytest.raises(training.TrainingError, match="force_maps"):
        training.train16([None, None], "build/never", 1.0, force_maps=[3])
    with pytest.raises(training.TrainingError, match="one model a byte"):
        training.train16([None], "build/never", 1.0)
