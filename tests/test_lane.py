"""The lane bench's own measurements (celsi.lane) on waveforms of known answer.

Each case builds the few vectors that a function reads, as the lane's wrdata file would hold them,
from a known stream and known delays, and checks the figure against the answer; a garbled or missing
input must raise.
"""

import re

import numpy as np
import pytest
from test_params import synthetic_document

from celsi import lane, ngspice, params, prbs, waves

VDD = 1.8          # V
UI = lane.UI_S     # s
STEP = 5e-12       # s, the linearised output step of the lane's transient


def ramp_wave(t, times, levels, edge=30e-12):
    """Piecewise-linear waveform: levels[n] from times[n] on, with linear edges of `edge` seconds."""
    v = np.full_like(t, levels[0], dtype=float)
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        v = np.where(t >= when + edge, after, np.where(t > when, before + (after - before) * (t - when) / edge, v))
    return v


def phases(t):
    """The four bench phases of benches/lane.spice: 2 ns period, ph0 rising at T0, 0.5 ns apart."""
    data = {"time": t}
    for k, name in enumerate(("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")):
        start = lane.T0_S + k * 0.5e-9
        phase = np.mod(t - start, 2e-9)
        data[name] = np.where((t >= start) & (phase < 1e-9), VDD, 0.0)
    return data


def test_stepped_holds_each_value_from_its_slot():
    corners = lane.stepped([0, 1, 1, 0], start=1e-9, period=2e-9, edge=50e-12, high=1.8)
    wanted = [(0.0, 0.0), (3e-9, 0.0), (3e-9 + 50e-12, 1.8), (7e-9, 1.8), (7e-9 + 50e-12, 0.0), (9e-9, 0.0)]
    assert np.allclose(corners, wanted, rtol=0, atol=1e-18)


def test_stimulus_sends_d0_first_and_the_word_order():
    text, streams = lane.stimulus(VDD, vref_codes=[32, 1, 32, 32, 32, 32, 32, 62], trim_code=5, words=3)
    assert np.array_equal(streams[0], prbs.prbs7(24, lane.DATA_STATES[0]))
    # Bit 2's d5 carries serial bits 5, 13, 21: word w holds 8w .. 8w+7, d0 first.
    line = next(row for row in text.splitlines() if row.startswith("Vd2_5 "))
    levels = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()[1::2]]
    wanted = streams[2][5::8]
    assert levels[0] == pytest.approx(VDD * wanted[0])
    assert levels[-1] == pytest.approx(VDD * wanted[-1])
    # Vref code 32 is b5 alone, 1 is b0 alone, 62 all but b0: each bit its own; trim code 5 is t0 and t2.
    assert "Vc0_5 sc0_5 0 1.8" in text and "Vc0_0 sc0_0 0 0\n" in text
    assert "Vc1_0 sc1_0 0 1.8" in text and "Vc1_5 sc1_5 0 0\n" in text
    assert "Vc7_0 sc7_0 0 0\n" in text and "Vc7_1 sc7_1 0 1.8" in text and "Vc7_5 sc7_5 0 1.8" in text
    assert "Vtrim0 strim0 0 1.8" in text and "Vtrim1 strim1 0 0\n" in text and "Vtrim2 strim2 0 1.8" in text
    # des_div's reset: high from 0, released at RST_RELEASE_S
    reset = next(row for row in text.splitlines() if row.startswith("Vrst "))
    assert reset.startswith("Vrst srst 0 PWL(0f 1.8 2000000f 1.8 ") and "Rrst srst rst 1k" in text


@pytest.mark.parametrize("codes, trim", [([32] * 7, 5), ([32] * 7 + [64], 5), ([32] * 7 + [-1], 5),
                                         ([32] * 7 + [2.5], 5), ([32] * 7 + [True], 5), ([32] * 8, 32),
                                         ([32] * 8, -1), (["32"] * 8, 5)])
def test_stimulus_refuses_codes_out_of_range(codes, trim):
    with pytest.raises(lane.LaneError):
        lane.stimulus(VDD, vref_codes=codes, trim_code=trim, words=3)


def test_run_refuses_too_few_words(tmp_path):
    with pytest.raises(lane.LaneError, match="at least"):
        lane.run(tmp_path, tmp_path / "cells.spice", tmp_path / "header.spice", VDD, VDD / 2, [32] * 8, 5,
                 words=lane.MIN_WORDS - 1)


def test_launch_edges_are_every_phase_rise_in_order():
    t = np.arange(0, 12e-9, STEP)
    edges = lane.launch_edges(phases(t), VDD)
    assert edges[0] == pytest.approx(lane.T0_S, abs=STEP)
    assert np.allclose(np.diff(edges), UI, atol=STEP)


def test_launch_edges_refuse_dead_phases():
    t = np.arange(0, 12e-9, STEP)
    data = {name: np.zeros_like(t) for name in ("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")}
    data["time"] = t
    with pytest.raises(lane.LaneError):
        lane.launch_edges(data, VDD)


def serial_record(bits, delay, t, pipeline=0):
    """The serialiser's output: stream bit n from launch edge n + pipeline (T0 + (n + pipeline) UI) plus
    delay, full swing."""
    times = lane.T0_S + (np.arange(len(bits)) + pipeline) * UI + delay
    return ramp_wave(t, np.concatenate([[0.0], times]), np.concatenate([[0], bits]) * VDD)


# delays past 300 ps (0.6 UI) shifted the old reading by one bit with no error
@pytest.mark.parametrize("delay, pipeline", [(60e-12, 0), (250e-12, 3), (420e-12, 2), (470e-12, 5)])
def test_sent_labels_come_from_the_stream_at_the_serialisers_pipeline(delay, pipeline):
    bits = prbs.prbs7(80, 0x2A)
    t = np.arange(0, lane.T0_S + 90 * UI, STEP)
    data = {"time": t, "v(xtx3.ser)": serial_record(bits, delay, t, pipeline)}
    edges = lane.T0_S + np.arange(88) * UI
    launched, labels = lane.sent_labels(data, edges, bits, 3, VDD)
    # edge j launched stream bit j - pipeline: the first labelled edge is edge `pipeline`
    assert launched[0] == pytest.approx(edges[pipeline])
    assert np.array_equal(labels, bits[:labels.size]) and labels.size >= 78


def test_sent_labels_refuse_a_serialiser_that_drops_a_bit():
    bits = prbs.prbs7(80, 0x2A)
    t = np.arange(0, lane.T0_S + 90 * UI, STEP)
    dropped = np.delete(bits, 50)
    data = {"time": t, "v(xtx3.ser)": serial_record(dropped, 100e-12, t, 2)}
    edges = lane.T0_S + np.arange(88) * UI
    with pytest.raises(lane.LaneError, match="pipeline"):
        lane.sent_labels(data, edges, bits, 3, VDD)


def test_sent_labels_refuse_a_dead_serialiser():
    t = np.arange(0, lane.T0_S + 90 * UI, STEP)
    data = {"time": t, "v(xtx3.ser)": np.zeros_like(t)}
    with pytest.raises(lane.LaneError):
        lane.sent_labels(data, lane.T0_S + np.arange(88) * UI, prbs.prbs7(80, 0x2A), 3, VDD)


def words_record(words, t, first_rise):
    """wclk rising every 4 ns from first_rise, and dout0..7 holding each word from just after its rise."""
    rises = first_rise + np.arange(len(words)) * lane.WORD_S
    data = {"time": t, "v(wclk)": ramp_wave(t, np.concatenate([[0.0], rises, rises + 2e-9])[np.argsort(
        np.concatenate([[0.0], rises, rises + 2e-9]))], [0] + [VDD, 0] * len(words))}
    for k in range(8):
        levels = [0] + [VDD * word[k] for word in words]
        data[f"v(dout0_{k})"] = ramp_wave(t, np.concatenate([[0.0], rises + 80e-12]), levels)
    return data


def test_received_words_in_order_after_settling():
    words = [[(w >> k) & 1 for k in range(8)] for w in (3, 200, 17, 90, 255, 0, 66, 129, 5, 77)]
    t = np.arange(0, 50e-9, STEP)
    data = words_record(words, t, first_rise=2.1e-9)
    got = lane.received_words(data, 0, VDD)
    # wclk rises at 2.1 + 4k ns; the first after SETTLE_S (9 ns) is k = 2, and the last whose middle
    # (rise + 2 ns) lies in the 50 ns record is k = 9.
    assert got == words[2:10]


def test_received_words_refuse_a_dead_wclk():
    t = np.arange(0, 50e-9, STEP)
    data = {"time": t, "v(wclk)": np.zeros_like(t), **{f"v(dout0_{k})": np.zeros_like(t) for k in range(8)}}
    with pytest.raises(lane.LaneError):
        lane.received_words(data, 0, VDD)


def slicer_record(bits, edges, clock_phase, latch_delay, t, flipped=()):
    """clk_e rising every 1 ns; each edge slices the bit launched clock_phase before it, and the latch
    shows it latch_delay after the edge. The slicer takes the even launches; its decisions at the clock
    edges numbered in flipped are wrong."""
    clock = edges[::2] + clock_phase
    data = {"time": t}
    data["v(clk_e)"] = ramp_wave(t, np.sort(np.concatenate([[0.0], clock, clock + 0.5e-9])),
                                 [0] + [VDD, 0] * clock.size)
    decided = bits[::2][:clock.size].copy()
    decided[list(flipped)] ^= 1
    data["v(xrx0.q_e)"] = ramp_wave(t, np.concatenate([[0.0], clock + latch_delay]), np.concatenate([[0], decided]) * VDD)
    return data


@pytest.mark.parametrize("phase, delay", [(0.55e-9, 0.15e-9), (0.8e-9, 0.3e-9)])
def test_slicer_latency_is_launch_to_latch(phase, delay):
    bits = prbs.prbs7(120, 0x15)
    edges = lane.T0_S + np.arange(120) * UI
    t = np.arange(0, edges[-1] + 2e-9, STEP)
    data = slicer_record(bits, edges, phase, delay, t)
    sampled, wrong, latencies = lane.slicer_latency(data, edges, bits, 0, "e", VDD)
    assert wrong == 0
    # Latency from the launch edge to the latch's 50% point: the clock's phase plus the latch's delay,
    # plus half the 30 ps edge of the synthetic latch; the clock's own 50% point is half its edge late.
    assert np.allclose(latencies, phase + delay + 15e-12, atol=2 * STEP)
    assert np.allclose(sampled, phase + 15e-12, atol=2 * STEP)


def test_slicer_latency_counts_wrong_decisions_and_still_times_each():
    bits = prbs.prbs7(120, 0x15)
    edges = lane.T0_S + np.arange(120) * UI
    t = np.arange(0, edges[-1] + 2e-9, STEP)
    # three wrong decisions after the settling time (clock edges 20, 33 and 41 of 60)
    data = slicer_record(bits, edges, 0.55e-9, 0.15e-9, t, flipped=(20, 33, 41))
    sampled, wrong, latencies = lane.slicer_latency(data, edges, bits, 0, "e", VDD)
    assert wrong == 3
    # every change of the latch, wrong or right, is the clock's phase plus the latch's delay after a launch
    assert np.allclose(latencies, 0.55e-9 + 0.15e-9 + 15e-12, atol=2 * STEP)
    assert np.allclose(sampled, 0.55e-9 + 15e-12, atol=2 * STEP)


def test_slicer_latency_refuses_a_latch_that_follows_no_bit():
    bits = prbs.prbs7(120, 0x15)
    edges = lane.T0_S + np.arange(120) * UI
    t = np.arange(0, edges[-1] + 2e-9, STEP)
    data = slicer_record(bits, edges, 0.55e-9, 0.15e-9, t)
    rng = np.random.default_rng(7)
    data["v(xrx0.q_e)"] = ramp_wave(t, np.arange(0, t[-1], 1e-9), rng.integers(0, 2, int(t[-1] / 1e-9) + 1) * VDD)
    with pytest.raises((lane.LaneError, waves.MeasurementError)):
        lane.slicer_latency(data, edges, bits, 0, "e", VDD)


def test_leaf_cells_are_the_configuration_cells_with_their_files():
    leaves = lane.leaf_cells()
    assert list(leaves)[:2] == ["ser_retime", "ser_mux4"] and "des8" in leaves
    assert leaves["ser_retime"] == ["cells/ser_retime.spice", "cells/dff_tspc.spice"]
    assert leaves["sstl_drv"] == ["cells/sstl_drv.spice"]


def test_mixed_cells_bring_each_listed_file_once(tmp_path):
    text = lane.mixed_cells(tmp_path / "mixed.spice", ["ser_retime", "des8"]).read_text()
    assert text.count(".subckt dff_tspc ") == 1
    assert text.count(".subckt ser_retime ") == 1 and text.count(".subckt des8 ") == 1
    # the stand-ins of the swapped blocks are gone, the others stay
    assert "* ser_retime: the transistor cell below" in text and ".subckt sstl_drv " in text


def test_mixed_cells_refuse_a_block_that_is_no_leaf(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.mixed_cells(tmp_path / "mixed.spice", ["ser8"])


@pytest.mark.parametrize("model, transistors, answer", [(360.0, 400.0, 10.0), (440.0, 400.0, 10.0),
                                                         (0.45, 0.9, 50.0), (1.8, 0.9, 100.0)])
def test_model_error_is_relative_to_the_transistors_either_side(model, transistors, answer):
    assert lane.error_pct(model, transistors, "eye height") == pytest.approx(answer)


def test_model_error_refuses_a_closed_transistor_eye():
    with pytest.raises(lane.LaneError):
        lane.error_pct(0.3, 0.0, "eye width")


def test_solver_counts_read_ngspice_rusage_lines():
    log = ("Warning: something\nAccepted timepoints = 8612\n\nRejected timepoints = 861\n\n"
           "Transient iterations = 30144\nngspice-45 done\n")
    assert lane.solver_counts(log) == {"timepoints_accepted": 8612, "timepoints_rejected": 861,
                                       "transient_iterations": 30144}


def test_solver_counts_refuse_a_missing_or_doubled_line():
    with pytest.raises(lane.LaneError):
        lane.solver_counts("Accepted timepoints = 8612\nTransient iterations = 30144\n")
    with pytest.raises(lane.LaneError):
        lane.solver_counts("Accepted timepoints = 1\nAccepted timepoints = 2\nRejected timepoints = 0\n"
                           "Transient iterations = 3\n")
    with pytest.raises(lane.LaneError):
        lane.solver_counts("Accepted timepoints = many\nRejected timepoints = 0\nTransient iterations = 3\n")


def test_the_control_block_asks_ngspice_for_its_counts():
    text = lane.control(words=lane.WORDS)
    assert "rusage accept rejected traniter" in text
    assert text.index("rusage") > text.index("tran ") and text.index("rusage") < text.index("wrdata")


def test_a_part_keeps_its_bits_and_loads_the_others():
    text = lane.deck_text([0, 1, 2, 3], loaded=[4, 5, 6, 7])
    for bit in range(4):
        assert f"\nXtx{bit} " in text and f"\nXrx{bit} " in text and f"\nXld{bit} " not in text
    for bit in range(4, 8):
        assert f"\nXtx{bit} " not in text and f"\nXrx{bit} " not in text and f"\nXch{bit} " not in text
        assert text.count(f"\nXld{bit} clk_e clk_o wclk nbias clk250 ph0 ph90 ph180 ph270 vdd_ld vtt_ld 0 bit_loads") == 1
    # the shared side stays whole in every part
    assert "\nXrxs " in text and "\nXtxs " in text and "\nXdiv " in text and "\nXbias " in text


def test_a_partial_design_run_leaves_the_other_bits_out():
    text = lane.deck_text(2)
    assert "\nXtx1 " in text and "\nXtx2 " not in text and "bit_loads\n" not in text.split(".include stimulus.spice")[1]


@pytest.mark.parametrize("bits, loaded", [((0, 1, 2, 3), (4, 5, 6, 7)), ((4, 5, 6, 7), (0, 1, 2, 3)), (2, ()),
                                          ((0,), ()), ((7,), ()), (8, ())])
def test_every_deck_text_is_whole_whichever_bit_is_last_left_out(tmp_path, bits, loaded):
    """The last bit's section is followed by the deck's .end only: a part that loads bit 7 (part 0) or a
    design run without it must still end in .end (celsi.ngspice refuses a deck cut short)."""
    deck = tmp_path / "lane.spice"
    deck.write_text(lane.deck_text(bits, loaded))
    ngspice.check_deck(deck)
    cards = [line for line in deck.read_text().splitlines() if line.strip() and not line.startswith("*")]
    assert cards[-1].lower() == ".end" and cards.count(".end") == 1


def test_the_parts_are_the_byte_once():
    assert sorted(bit for part in lane.PARTS for bit in part) == list(range(lane.LANES))
    assert sorted(bit for part in lane.PARTS_8 for bit in part) == list(range(lane.BITS))


def test_the_lanes_block_runs_go_as_many_at_a_time_as_its_parts():
    assert lane.BLOCK_WORKERS == len(lane.PARTS) == 2


@pytest.mark.parametrize("bits", [[], [3, 3], [9], [-1]])
def test_bit_lists_refuse_repeats_and_bits_out_of_the_byte(bits):
    with pytest.raises(lane.LaneError):
        lane.bit_list(bits)


def test_a_bit_both_kept_and_loaded_is_refused():
    with pytest.raises(lane.LaneError):
        lane.deck_text([0, 1], loaded=[1, 2])


def test_run_refuses_parts_that_overlap_or_codes_of_other_bits(tmp_path):
    with pytest.raises(lane.LaneError, match="two parts"):
        lane.run(tmp_path, tmp_path / "c", tmp_path / "h", VDD, VDD / 2, dict.fromkeys(range(5), 32), 5,
                 parts=[(0, 1, 2), (2, 3, 4)])
    with pytest.raises(lane.LaneError, match="Vref codes"):
        lane.run(tmp_path, tmp_path / "c", tmp_path / "h", VDD, VDD / 2, dict.fromkeys(range(7), 32), 5)


def test_the_stimulus_of_a_part_sends_each_bit_its_own_stream():
    text, streams = lane.stimulus(VDD, vref_codes=[10, 20, 30, 40], trim_code=5, words=3, bits=[4, 5, 6, 7])
    assert sorted(streams) == [4, 5, 6, 7]
    assert np.array_equal(streams[6], prbs.prbs7(24, lane.DATA_STATES[6]))
    assert "Vd4_0 " in text and "Vd0_0 " not in text
    # bit 5's code 20 = 0b010100 on c5_0 .. c5_5
    assert f"Vc5_2 sc5_2 0 {VDD:.6g}" in text and "Vc5_0 sc5_0 0 0" in text


def test_each_bit_has_the_folder_of_the_part_whose_record_holds_it(tmp_path):
    for index, bits in enumerate([[0, 1, 2, 3], [4, 5, 6, 7]]):
        (tmp_path / "two" / f"part{index}").mkdir(parents=True)
        (tmp_path / "two" / f"part{index}" / "lane.dat").write_text(" ".join(["time", *lane.vectors(bits)]) + "\n0 0\n")
    (tmp_path / "whole" / "part0").mkdir(parents=True)
    (tmp_path / "whole" / "part0" / "lane.dat").write_text(" ".join(["time", *lane.vectors(8)]) + "\n")
    assert lane.part_folder(tmp_path / "two", 0) == tmp_path / "two" / "part0"
    assert lane.part_folder(tmp_path / "two", 7) == tmp_path / "two" / "part1"
    assert lane.part_folder(tmp_path / "whole", 7) == tmp_path / "whole" / "part0"
    with pytest.raises(lane.LaneError):
        lane.part_folder(tmp_path / "two", 8)


# ---- model_comparison: the link model's pad eye against the transistors' ----

def comparison_inputs(tmp_path):
    """A parameter file of a pure-delay line that ramps 200 ps from 300 ps after each launch (levels 0.82
    and 0.98 V, no crosstalk), two bits' streams, their Vref codes and the transistor figures."""
    path = params.save(tmp_path / "params.json", synthetic_document(edge_s=200e-12))
    _, streams = lane.stimulus(VDD, [32, 42], 5, lane.WORDS, 2)
    figures = {"bit0_pipeline_bits": 3, "bit1_pipeline_bits": 3, "eye_height_mv": 200.0, "eye_width_ui": 0.9,
               "bit0_eye_width_ui": 0.95, "bit1_eye_width_ui": 0.9}
    return path, streams, figures, [32, 42]


def test_model_comparison_known_answer(tmp_path):
    """The model's pad eye: 160 mV high on both bits (the line settles inside each UI); its width at each
    bit's Vref, on the 200 ps ramps of 160 mV: code 32 (901.9 mV) opens 102.4 ps into a rise and closes
    97.6 ps into the next fall, 0.99 UI; code 42 (940 mV) from 150 ps to 50 ps, 0.80 UI, the worst. Against
    the transistors' 200 mV and 0.9 UI: 20 % and 11.1 %."""
    path, streams, figures, codes = comparison_inputs(tmp_path)
    found = lane.model_comparison(path, streams, figures, codes, lane.WORDS)
    assert found["model_eye_height_mv"] == pytest.approx(160.0, abs=0.5)
    assert found["model_eye_width_ui"] == pytest.approx(0.80, abs=0.011)
    assert found["model_eye_height_error_pct"] == pytest.approx(20.0, abs=0.3)
    assert found["model_eye_width_error_pct"] == pytest.approx(100 * 0.1 / 0.9, abs=1.3)


def test_model_comparison_gives_the_model_the_lanes_own_stimulus(tmp_path, monkeypatch):
    """Each bit's model waveform takes the bit's sent stream, its two neighbours' streams as the lane's
    sources send them (a, then b), and stream bit 0's launch at the 50 % crossing of the phase edge that the
    serialiser's pipeline gives (lane_launch_s: t0 + 3 UI + the phase's lag); its eye is taken over the bits
    launched after the settling time, at the bit's trained Vref."""
    from celsi import eye, model
    path, streams, figures, codes = comparison_inputs(tmp_path)
    waves_seen, eyes_seen = [], []
    pad_waveform, eye_of = model.LinkModel.pad_waveform, eye.eye

    def spy_pad(self, bit, sent, a, b, t0_s, t_s, *rest, **named):
        waves_seen.append((bit, np.array(sent), np.array(a), np.array(b), t0_s, self))
        return pad_waveform(self, bit, sent, a, b, t0_s, t_s, *rest, **named)

    def spy_eye(t, v, launch, bits, vref, ui, *rest, **named):
        eyes_seen.append((np.array(launch), vref))
        return eye_of(t, v, launch, bits, vref, ui, *rest, **named)
    monkeypatch.setattr(model.LinkModel, "pad_waveform", spy_pad)
    monkeypatch.setattr(lane.eye, "eye", spy_eye)
    lane.model_comparison(path, streams, figures, codes, lane.WORDS)
    assert [seen[0] for seen in waves_seen] == [0, 1] and len(eyes_seen) == 2
    for (bit, sent, a, b, t0_s, m), (launch, vref) in zip(waves_seen, eyes_seen):
        assert np.array_equal(sent, streams[bit])
        size = lane.WORDS * lane.WORD_BITS + 8
        assert np.array_equal(a, prbs.prbs7(size, lane.NEIGHBOUR_STATES[2 * bit]))
        assert np.array_equal(b, prbs.prbs7(size, lane.NEIGHBOUR_STATES[2 * bit + 1]))
        assert t0_s == pytest.approx(lane.T0_S + 3 * UI + 16e-12, abs=1e-15)
        assert launch.min() > lane.SETTLE_S and launch.min() < lane.SETTLE_S + UI
        assert vref == pytest.approx(m.vref_v(codes[bit]))


def test_the_neighbour_sources_send_the_streams_that_the_model_is_given():
    """Line 3's neighbour a (source Va3) holds neighbour_streams(3)[0], b (Vb3) [1]: the levels of their
    PWL corners, change by change."""
    text, _ = lane.stimulus(VDD, [32] * 8, 5, words=3)
    for side, name in ((0, "Va3"), (1, "Vb3")):
        line = next(row for row in text.splitlines() if row.startswith(name + " "))
        levels = [round(float(word) / VDD) for word in line.split("PWL(")[1].rstrip(")").split()[1::2]]
        stream = lane.neighbour_streams(3, 3)[side]
        changes = [int(stream[0])] + [int(value) for n, value in enumerate(stream) if n and value != stream[n - 1]]
        assert [levels[0]] + levels[2:-1:2] == changes


def test_a_folder_given_as_the_design_runs_header_is_said_to_be_a_folder(tmp_path):
    with pytest.raises(lane.LaneError, match="is a folder, not a file"):
        lane.design_header(tmp_path)
    with pytest.raises(lane.LaneError, match="no header"):
        lane.design_header(tmp_path / "absent.spice")


# ---- the spare, lane 8 ----

def test_the_lane_states_and_the_neighbours_of_the_spare():
    assert lane.DATA_STATES[lane.SPARE] == 0x47 and len(set(lane.DATA_STATES)) == lane.LANES
    # 0x01 + 7 n for n = 0..18 (the strobe's neighbours at 16, 17 as before, the spare's at 18, 19); the
    # 20th, 134, outside the PRBS7's states 1..127, taken into them: 7
    assert len(lane.NEIGHBOUR_STATES) == 20
    assert lane.NEIGHBOUR_STATES[:19] == [0x01 + 7 * n for n in range(19)] and lane.NEIGHBOUR_STATES[19] == 7
    assert len(set(lane.NEIGHBOUR_STATES)) == 20 and all(1 <= s <= 127 for s in lane.NEIGHBOUR_STATES)
    assert lane.NEIGHBOUR_LINES[8] == "s" and lane.NEIGHBOUR_LINES[9] == "8"


def test_the_stimulus_of_the_nine_lanes():
    codes = [32, 1, 32, 32, 32, 32, 32, 62, 5]
    text, streams = lane.stimulus(VDD, vref_codes=codes, trim_code=5, words=3, bits=lane.LANES)
    assert sorted(streams) == list(range(9))
    for bit in range(9):
        assert np.array_equal(streams[bit], prbs.prbs7(24, lane.DATA_STATES[bit]))
    assert np.array_equal(streams[8], prbs.prbs7(24, 0x47))
    # the spare's words on d8_0 .. d8_7 (d8_7 carries serial bits 7, 15, 23), its code 5 on c8_0 and c8_2
    line = next(row for row in text.splitlines() if row.startswith("Vd8_7 "))
    levels = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()[1::2]]
    assert levels[0] == pytest.approx(VDD * streams[8][7]) and levels[-1] == pytest.approx(VDD * streams[8][23])
    assert "Rd8_7 sd8_7 d8_7 200" in text
    assert "Vc8_0 sc8_0 0 1.8" in text and "Vc8_1 sc8_1 0 0\n" in text and "Vc8_2 sc8_2 0 1.8" in text
    # the neighbours: the strobe's (Vas, Vbs) keep states 16, 17; the spare's (Va8, Vb8) take 18, 19
    for name, index in (("Vas", 16), ("Vbs", 17), ("Va8", 18), ("Vb8", 19), ("Va7", 14)):
        line = next(row for row in text.splitlines() if row.startswith(name + " "))
        levels = [round(float(word) / VDD) for word in line.split("PWL(")[1].rstrip(")").split()[1::2]]
        stream = prbs.prbs7(3 * 8 + 8, lane.NEIGHBOUR_STATES[index])
        changes = [int(stream[0])] + [int(value) for n, value in enumerate(stream) if n and value != stream[n - 1]]
        assert [levels[0]] + levels[2:-1:2] == changes, name
    assert "Ra8 sa8 a8_in 300" in text and "Rb8 sb8 b8_in 300" in text
    assert [np.array_equal(a, b) for a, b in zip(lane.neighbour_streams(8, 3), (
        prbs.prbs7(32, lane.NEIGHBOUR_STATES[18]), prbs.prbs7(32, lane.NEIGHBOUR_STATES[19])))] == [True, True]


def test_the_spares_section_is_lane_7s_on_its_own_ammeters():
    """Its section holds the same cards as lane 7's, lane 8's nets in place of lane 7's, with the spare's
    own supply branches behind its two ammeters, from vdd and vtt beside the data lanes'."""
    text = lane.DECK.read_text()
    def section(n):
        body = text.split(f"* ---- data bit {n} ----\n")[1].split("\n* ----")[0].split("\n.end")[0]
        return [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    seven, eight = section(7), section(8)
    ammeters = [line for line in eight if line.startswith("V")]
    assert ammeters == ["Vispare vdd vdd_spare 0", "Vittspare vtt vtt_spare 0"]
    assert [f"i({name.split()[0].lower()})" for name in ammeters] == lane.SPARE_VECTORS
    # the lane number follows a letter in every name (Xtx7, d7_0, a7_in, dout7_3); a word's bit after "_" stays
    renamed = [re.sub(r"(?<=[a-zA-Z])7", "8", line) for line in seven]
    for supply in ("vdd_ser", "vdd_drv", "vdd_fe", "vdd_dac", "vdd_des"):
        renamed = [re.sub(rf"\b{supply}\b", "vdd_spare", line) for line in renamed]
    renamed = [re.sub(r"\bvtt_d\b", "vtt_spare", line) for line in renamed]
    assert [line for line in eight if not line.startswith("V")] == renamed


def test_the_parts_carry_the_spare_beside_lane_7():
    first, second = (lane.deck_text(bits, [b for b in range(9) if b not in bits]) for bits in lane.PARTS)
    assert "\nXtx8 " in second and "\nXrx8 " in second and "\nVispare " in second and "\nXld8 " not in second
    assert "\nXld8 clk_e clk_o wclk nbias clk250 ph0 ph90 ph180 ph270 vdd_ld vtt_ld 0 bit_loads" in first
    assert "Vispare" not in first and "Vittspare" not in first and "\nXtx8 " not in first
    # the byte without its spare (eight lanes, PARTS_8, or a design run of fewer): no spare, no loads of it
    for bits, loaded in ((8, ()), ((0, 1, 2, 3), (4, 5, 6, 7))):
        text = lane.deck_text(bits, loaded)
        assert "Xtx8" not in text and "Xld8" not in text and "Vispare" not in text
    assert set(lane.SPARE_VECTORS) <= set(lane.vectors([8])) and not set(lane.SPARE_VECTORS) & set(lane.vectors(8))


def test_a_stream_start_state_given_for_a_lane_is_its_own():
    text, streams = lane.stimulus(VDD, [32] * 9, 5, words=3, bits=9, states={3: 0x47, 8: 0x33})
    assert np.array_equal(streams[3], prbs.prbs7(24, 0x47)) and np.array_equal(streams[8], prbs.prbs7(24, 0x33))
    assert np.array_equal(streams[4], prbs.prbs7(24, lane.DATA_STATES[4]))
    for states in ({9: 0x47}, {3: 0}, {3: 128}, {3: True}, {3: "0x47"}):
        with pytest.raises(lane.LaneError):
            lane.stimulus(VDD, [32] * 4, 5, words=3, bits=4, states=states)


def test_an_opened_lane_ends_its_channel_on_a_node_of_its_own(tmp_path):
    loaded = [4, 5, 6, 7, 8]
    whole, opened = lane.deck_text([0, 1, 2, 3], loaded), lane.deck_text([0, 1, 2, 3], loaded, opened=[3])
    assert "\nXch3 a3_in tx3 b3_in a3_out rx3_open b3_out 0 chan_3mm\n" in opened
    assert "\nXch3 a3_in tx3 b3_in a3_out rx3 b3_out 0 chan_3mm\n" not in opened
    # the receiver keeps its pad rx3 (its termination and its pad's cell inside rx_bit), nothing else changes
    assert "\nXrx3 rx3 vtt_d " in opened and opened.count("rx3_open") == 2
    changed = [line for line in opened.splitlines() if line not in whole.splitlines()]
    assert changed == ["* lane 3's far-end microbump open: the channel ends on rx3_open, the pad rx3 on its "
                       "termination alone", "Xch3 a3_in tx3 b3_in a3_out rx3_open b3_out 0 chan_3mm"]
    deck = tmp_path / "lane.spice"
    deck.write_text(opened)
    ngspice.check_deck(deck)
    # a lane that this part loads is left as it is (bit_loads is its receiver at VTT already)
    assert lane.deck_text([0, 1, 2, 3], loaded, opened=[5]) == whole
    with pytest.raises(lane.LaneError, match="kept or loaded"):
        lane.deck_text([0, 1], opened=[3])


@pytest.mark.parametrize("codes, ok", [([31] * 9, True), ([31] * 8, False), ([31] * 7, False), ([31] * 10, False),
                                       ([31] * 8 + [64], False), ([31] * 8 + ["31"], False), (None, False)])
def test_the_lane_takes_nine_trained_codes(codes, ok):
    """Nine codes, the byte logic's with its spare; eight (the byte logic without its spare) or any other
    count refused, saying how many the training gave."""
    if ok:
        assert lane.trained_codes(codes) == codes
    else:
        with pytest.raises(lane.LaneError, match="Vref code"):
            lane.trained_codes(codes)


# ---- the parts' admission (celsi.lane.PartAdmission) ----------------------------------------------

def _admission(tmp_path, memory, sleeps):
    """A PartAdmission on a lock in tmp_path whose MemAvailable reads from the list `memory` in turn (the
    last value repeated) and whose sleeps are recorded in `sleeps`, not slept."""
    values = list(memory)

    def mem_available():
        return values.pop(0) if len(values) > 1 else values[0]
    return lane.PartAdmission(lock_path=tmp_path / "parts.lock", mem_available=mem_available,
                              sleep=sleeps.append)


def test_part_admission_starts_a_lanes_first_part_at_once_whatever_the_memory(tmp_path):
    sleeps = []
    started = _admission(tmp_path, [0], sleeps).enter(lambda: True)
    assert sleeps == []
    started()
    assert sleeps == [lane.PART_SETTLE_S]


def test_part_admission_waits_for_the_memory_beside_another_part(tmp_path):
    sleeps = []
    low, high = lane.PART_FREE_BYTES - 1, lane.PART_FREE_BYTES
    started = _admission(tmp_path, [low, low, low, high], sleeps).enter(lambda: False)
    assert sleeps == [lane.PART_POLL_S] * 3
    started()
    assert sleeps[-1] == lane.PART_SETTLE_S


def test_part_admission_starts_once_the_lanes_other_part_has_ended(tmp_path):
    sleeps = []
    looks = iter([False, False, True])
    started = _admission(tmp_path, [0], sleeps).enter(lambda: next(looks))
    assert sleeps == [lane.PART_POLL_S] * 2
    started()


def test_part_admission_holds_the_lock_until_the_part_has_settled(tmp_path):
    import threading
    release = threading.Event()
    first = lane.PartAdmission(lock_path=tmp_path / "parts.lock", mem_available=lambda: 0,
                               sleep=lambda s: release.wait(5))
    started = first.enter(lambda: True)
    settle = threading.Thread(target=started)
    settle.start()
    entered = threading.Event()

    def second():
        lane.PartAdmission(lock_path=tmp_path / "parts.lock", mem_available=lambda: 0,
                           sleep=lambda s: None).enter(lambda: True)
        entered.set()
    other = threading.Thread(target=second)
    other.start()
    assert not entered.wait(0.5)          # the first part's settling holds the lock
    release.set()
    settle.join(5)
    assert entered.wait(5)
    other.join(5)


def test_part_admission_reads_no_memory_as_none_free(tmp_path):
    from celsi import blockruns
    assert blockruns.mem_available_bytes(tmp_path / "no_meminfo") == 0
    sleeps = []
    looks = iter([False, True])
    _admission(tmp_path, [0], sleeps).enter(lambda: next(looks))
    assert sleeps == [lane.PART_POLL_S]
