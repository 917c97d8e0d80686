"""Tests of celsi.training's exhaustive-sweep centre (the training rows' definition) on made-up
sweeps with known answers, in both orders, and garbled inputs, which must raise."""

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
