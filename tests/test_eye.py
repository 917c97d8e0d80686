"""The data-aided inner eye on piecewise-linear NRZ waveforms whose eye is known by hand."""

import numpy as np
import pytest

from celsi import eye, prbs
from celsi.waves import MeasurementError

UI_S = 500e-12          # 2 Gb/s
VREF_V = 0.9            # the line's centre (VTT at the typical corner)


def nrz(bits, levels_v, delay_s, edge_s, jitter_s=None):
    """Piecewise-linear NRZ: bit n's flat level levels_v[n], reached by a linear edge of edge_s that
    starts at n UI + delay_s + jitter_s[n] (bit 0's level holds from t = 0). Returns (t, v, launch)."""
    n_bits = len(bits)
    jitter_s = np.zeros(n_bits) if jitter_s is None else np.asarray(jitter_s)
    t, v = [0.0], [levels_v[0]]
    for n in range(1, n_bits):
        start = n * UI_S + delay_s + jitter_s[n]
        t += [start, start + edge_s]
        v += [levels_v[n - 1], levels_v[n]]
    t.append(n_bits * UI_S + delay_s)
    v.append(levels_v[-1])
    return np.array(t), np.array(v), np.arange(n_bits) * UI_S


def test_height_with_postcursor_isi_is_twice_main_minus_isi():
    bits = prbs.prbs7(254, 0x7F)
    a_v, c_v = 0.2, 0.05
    # v_n = vref + a (2 b_n - 1) - c (2 b_(n-1) - 1): worst one vref + a - c, worst zero vref - a + c
    sign = 2.0 * bits - 1.0
    levels = VREF_V + a_v * sign - c_v * np.concatenate(([sign[0]], sign[:-1]))
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=100e-12)
    result = eye.eye(t, v, launch, bits, VREF_V, UI_S)
    assert set(result) == {"height_v", "width_ui", "phase_s", "centre_s"}
    # height = 2 (a - c) = 0.3 V
    assert result["height_v"] == pytest.approx(2 * (a_v - c_v), abs=1e-6)
    # levels: 1.15 V (a one after a zero), 1.05 V (one after one), 0.75 V (zero after zero), 0.65 V
    # (zero after one); edges run to 1.15 or 0.65 V, so h = 0.3 V once they pass 1.05 and 0.75 V,
    # 0.8 of the edge after its start: the flat top is [130 + 80, 130 + 500] ps, its middle 420 ps
    assert result["phase_s"] == pytest.approx(130e-12 + (0.8 * 100e-12 + UI_S) / 2, abs=5e-12)
    assert 0.5 < result["width_ui"] <= 1.0


def test_width_is_one_ui_less_the_peak_to_peak_jitter():
    bits = prbs.prbs7(254, 0x11)
    a_v, j_s = 0.2, 50e-12
    levels = VREF_V + a_v * (2.0 * bits - 1.0)
    # edges early and late by 50 ps, in turn: 100 ps peak to peak
    jitter = j_s * np.where(np.arange(len(bits)) % 2 == 0, 1.0, -1.0)
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=100e-12, jitter_s=jitter)
    result = eye.eye(t, v, launch, bits, VREF_V, UI_S)
    # width = (UI - 2 J) / UI = 0.8 UI; height = 2 a = 0.4 V (the flat tops still overlap)
    assert result["width_ui"] == pytest.approx(1.0 - 2 * j_s / UI_S, abs=0.02)
    assert result["height_v"] == pytest.approx(2 * a_v, abs=1e-6)


def test_centre_is_the_middle_of_the_opening_not_of_the_flat_top():
    bits = prbs.prbs7(254, 0x7F)
    a_v, rise_s, fall_s, delay_s = 0.2, 300e-12, 50e-12, 130e-12
    # Rising edges take 300 ps and falling ones 50 ps, both starting 130 ps into the bit: a rise crosses
    # vref at 130 + 150 = 280 ps, a fall at 130 + 25 = 155 ps. Opening at vref: [280, 500 + 155] ps,
    # centre 467.5 ps, width 375 ps = 0.75 UI. Full levels: from 430 ps (rise) until the next edges
    # start at 630 ps: flat top [430, 630] ps, middle 530 ps.
    bits = bits.astype(int)
    t, v = [0.0], [VREF_V + a_v * (2 * bits[0] - 1)]
    for n in range(1, len(bits)):
        start = n * UI_S + delay_s
        edge = rise_s if bits[n] > bits[n - 1] else fall_s
        t += [start, start + edge]
        v += [v[-1], VREF_V + a_v * (2 * bits[n] - 1)]
    t.append(len(bits) * UI_S + delay_s)
    v.append(v[-1])
    result = eye.eye(np.array(t), np.array(v), np.arange(len(bits)) * UI_S, bits, VREF_V, UI_S)
    assert result["centre_s"] == pytest.approx(467.5e-12, abs=5e-12)
    assert result["phase_s"] == pytest.approx(530e-12, abs=5e-12)
    assert result["width_ui"] == pytest.approx(0.75, abs=0.02)


def test_width_is_taken_at_vref():
    bits = prbs.prbs7(254, 0x7F)
    a_v, dv_v, edge_s = 0.2, 0.1, 200e-12
    levels = VREF_V + a_v * (2.0 * bits - 1.0)
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=edge_s)
    centred = eye.eye(t, v, launch, bits, VREF_V, UI_S)
    raised = eye.eye(t, v, launch, bits, VREF_V + dv_v, UI_S)
    # at vref + dv the edges cross later rising and earlier falling: width = UI - edge dv / a
    assert centred["width_ui"] == pytest.approx(1.0, abs=0.02)
    assert raised["width_ui"] == pytest.approx(1.0 - edge_s * dv_v / a_v / UI_S, abs=0.02)
    # the height does not depend on vref
    assert raised["height_v"] == pytest.approx(centred["height_v"], abs=1e-9)
    assert raised["height_v"] == pytest.approx(2 * a_v, abs=1e-9)


def test_a_delay_beyond_one_ui_is_found_in_the_span():
    bits = prbs.prbs7(254, 0x7F)
    levels = VREF_V + 0.2 * (2.0 * bits - 1.0)
    t, v, launch = nrz(bits, levels, delay_s=700e-12, edge_s=100e-12)
    result = eye.eye(t, v, launch, bits, VREF_V, UI_S, span_ui=4, steps_per_ui=50)
    # flat from 800 ps to 1200 ps after launch: middle 1000 ps
    assert result["phase_s"] == pytest.approx(1000e-12, abs=20e-12)
    assert result["height_v"] == pytest.approx(0.4, abs=1e-6)


def test_an_inverted_waveform_gives_a_closed_eye():
    bits = prbs.prbs7(254, 0x7F)
    levels = VREF_V - 0.2 * (2.0 * bits - 1.0)          # polarity flipped
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=100e-12)
    result = eye.eye(t, v, launch, bits, VREF_V, UI_S)
    assert result["height_v"] == pytest.approx(-0.4, abs=1e-6)
    assert result["width_ui"] == 0.0


def test_isi_beyond_the_main_cursor_closes_the_eye():
    bits = prbs.prbs7(254, 0x7F)
    sign = 2.0 * bits - 1.0
    levels = VREF_V + 0.1 * sign - 0.15 * np.concatenate(([sign[0]], sign[:-1]))
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=100e-12)
    result = eye.eye(t, v, launch, bits, VREF_V, UI_S)
    assert result["height_v"] == pytest.approx(2 * (0.1 - 0.15), abs=1e-6)
    assert result["width_ui"] == 0.0


def test_bits_whose_samples_fall_outside_the_record_are_left_out():
    bits = prbs.prbs7(254, 0x7F)
    levels = VREF_V + 0.2 * (2.0 * bits - 1.0)
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=100e-12)
    full = eye.eye(t, v, launch, bits, VREF_V, UI_S)
    # ten more launches after the record's end: none of their samples lies inside, nothing changes
    more_launch = np.concatenate((launch, launch[-1] + UI_S * np.arange(20, 30)))
    more_bits = np.concatenate((bits, np.zeros(10, dtype=np.uint8)))
    assert eye.eye(t, v, more_launch, more_bits, VREF_V, UI_S) == full


def test_no_phase_with_both_a_one_and_a_zero_raises():
    t, v, launch = nrz([1] * 20, [1.1] * 20, 130e-12, 100e-12)
    with pytest.raises(MeasurementError, match="both a one and a zero"):
        eye.eye(t, v, launch, [1] * 20, VREF_V, UI_S)


@pytest.mark.parametrize("change", ["short_bits", "short_v", "bad_bit", "zero_ui", "nan_vref",
                                    "no_bits", "fraction_steps"])
def test_mismatched_or_bad_inputs_raise(change):
    bits = prbs.prbs7(40, 0x7F)
    t, v, launch = nrz(bits, VREF_V + 0.2 * (2.0 * bits - 1.0), 130e-12, 100e-12)
    args = dict(t=t, v=v, launch_times=launch, bits=bits, vref=VREF_V, ui=UI_S)
    if change == "short_bits":
        args["bits"] = bits[:-1]
    elif change == "short_v":
        args["v"] = v[:-1]
    elif change == "bad_bit":
        args["bits"] = np.where(np.arange(40) == 3, 2, bits)
    elif change == "zero_ui":
        args["ui"] = 0.0
    elif change == "nan_vref":
        args["vref"] = float("nan")
    elif change == "no_bits":
        args["launch_times"], args["bits"] = [], []
    elif change == "fraction_steps":
        args["steps_per_ui"] = 2.5
    with pytest.raises(MeasurementError):
        eye.eye(**args)


A = {"height_v": 0.30, "width_ui": 0.70, "phase_s": 400e-12}
B = {"height_v": 0.20, "width_ui": 0.80, "phase_s": 410e-12}
C = {"height_v": 0.25, "width_ui": 0.75, "phase_s": 420e-12}


def test_worst_picks_least_height_and_least_width_separately():
    result = eye.worst([A, B, C])
    assert result["height"]["index"] == 1 and result["height"]["height_v"] == 0.20
    assert result["width"]["index"] == 0 and result["width"]["width_ui"] == 0.70


def test_worst_is_the_same_in_the_other_order():
    result = eye.worst([C, B, A])
    assert result["height"]["index"] == 1 and result["height"]["height_v"] == 0.20
    assert result["width"]["index"] == 2 and result["width"]["width_ui"] == 0.70
    result = eye.worst([B, A])
    assert (result["height"]["index"], result["width"]["index"]) == (0, 1)


def test_worst_of_a_mapping_names_the_bit():
    result = eye.worst({"bit5": A, "bit2": B})
    assert result["height"]["index"] == "bit2" and result["width"]["index"] == "bit5"
    # the entries are copies: the caller's results are unchanged
    assert "index" not in A and "index" not in B


def test_worst_of_a_negative_height_is_the_closed_eye():
    closed = {"height_v": -0.05, "width_ui": 0.0, "phase_s": 0.0}
    assert eye.worst([A, closed, B])["height"]["index"] == 1
    assert eye.worst([closed, A, B])["height"]["index"] == 0


@pytest.mark.parametrize("results", [[], {}, [{"width_ui": 0.7}], [A, {"height_v": float("nan"),
                                                                      "width_ui": 0.5}], None, [0.3]])
def test_worst_of_nothing_or_a_bad_entry_raises(results):
    with pytest.raises(MeasurementError):
        eye.worst(results)


@pytest.mark.parametrize("steps, width, centre", [(100, 0.99, 430e-12), (50, 0.98, 430e-12)])
def test_the_width_counts_every_open_phase_once(steps, width, centre):
    """Edges of 100 ps from 130 ps cross vref at 180 ps after each launch, and the next bit's at 680 ps:
    the eye is open at every phase strictly between, 185 .. 675 ps on 5 ps phases (99 of them, 0.99 UI),
    190 .. 670 ps on 10 ps phases (49, 0.98 UI); either way its centre is 430 ps. No crossing lies on a
    phase, so the counts are exact."""
    bits = prbs.prbs7(254, 0x7F)
    levels = VREF_V + 0.2 * (2.0 * bits - 1.0)
    t, v, launch = nrz(bits, levels, delay_s=130e-12, edge_s=100e-12)
    result = eye.eye(t, v, launch, bits, VREF_V, UI_S, steps_per_ui=steps)
    assert result["width_ui"] == pytest.approx(width, abs=1e-9)
    assert result["centre_s"] == pytest.approx(centre, abs=1e-15)
