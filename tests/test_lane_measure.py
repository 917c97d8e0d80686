"""celsi.lane.measure on synthetic wrdata files of two data bits in two parts, every figure of known answer.

The records are written as ngspice's wrdata would write each part's vectors (lane.vectors([0]) in part0,
lane.vectors([1]) in part1), from the lane's own stimulus streams, with delays, levels and currents chosen
so that each figure has an answer worked out below, and so that the two bits differ the other way round
wherever the measure picks a worst: bit 0 has the taller but narrower pad eye, bit 1 the later latch and
the larger sampling offset. A factor of 2 (the energy's bit rate), a min in place of a max (the latency,
the sampling offset), the height of the width-worst bit, the strobe path's supply counted in both parts,
or |i(vtt)| taken part by part in place of the sum's, each give a wrong figure here.
"""

import numpy as np
import pytest

from celsi import lane, prbs, waves

VDD, VTT = 1.8, 0.9            # V
UI = lane.UI_S                 # s
STEP = lane.STEP_S             # s, the lane's linearised output step
WORDS = lane.WORDS
BITS = 2
PIPELINE = 3                   # bits from the stream to the launch edges (serialiser pipeline)
SER_DELAY = 120e-12            # s, launch edge to the serialiser output's ramp start
PAD_DELAY = 400e-12            # s, launch edge to the pad's ramp start
PAD_RAMP = 100e-12             # s, the pad's linear edge: it crosses VTT 50 ps into it
JITTER = 40e-12                # s, bit 0: a transition after two or more equal bits starts this late
AMPLITUDE = (0.22, 0.18)       # V, each bit's pad level about VTT: eye heights 440 and 360 mV
PA_DELAY = (450e-12, 500e-12)  # s, launch edge to the preamp output's ramp start (50 ps ramps, +-0.5 V)
CLOCK_E, CLOCK_O = 700e-12, 740e-12   # s, clk_e's and clk_o's 50 % rise after the launch of the bit sliced
LATCH = (150e-12, 210e-12)     # s, clock 50 % to the start of the latch's 30 ps edge, each bit
I_VDD, I_VTT = 10e-3, 4e-3     # A delivered by VDD; VTT's current swings +-4 mA each ns
# Each part's share (A): its data bits' vdd and vtt, and its strobe path's vdd_s and vtt_s; the lane's are
# part0's + part1's data bits and part0's strobe path: 6 + 1 + 3 = 10 mA of VDD, and VTT's +6 - 2 + 0 =
# +-4 mA (|part0| + |part1| would be 8 mA; part1's strobe path counted too, 13 mA of VDD).
SHARES = ({"i(vdd)": 6e-3, "i(vdds)": 3e-3, "i(vtt)": 6e-3, "i(vtts)": 0.0},
          {"i(vdd)": 1e-3, "i(vdds)": 3e-3, "i(vtt)": -2e-3, "i(vtts)": 1e-3})
WORD_SHIFT = 5                 # bits: des8's words start this far into the sliced stream
FLIPPED = (1, 11, 3)           # (bit, word, position): one wrong bit in a received word


def ramp(t, starts, levels, edge):
    """levels[0] up to starts[0], then levels[n + 1] reached linearly over `edge` from starts[n]."""
    v = np.full(t.shape, float(levels[0]))
    for start, before, after in zip(starts, levels[:-1], levels[1:]):
        v = np.where(t >= start + edge, after, np.where(t > start, before + (after - before) * (t - start) / edge, v))
    return v


def nrz(t, bits, starts, low, high, edge):
    """The NRZ waveform of bits: bit n's level from starts[n] on, with linear edges; only changes ramp."""
    change = np.flatnonzero(np.diff(bits) != 0) + 1
    levels = np.where(bits == 1, high, low)
    return ramp(t, starts[change], np.concatenate([[levels[0]], levels[change]]), edge)


def synthetic(tmp_path):
    """Write lane.dat; return (folder, streams, answers)."""
    _, streams = lane.stimulus(VDD, [32] * BITS, 5, WORDS, BITS)
    t = np.arange(0.0, lane.T0_S + WORDS * lane.WORD_S + 1e-12, STEP)
    data = {"time": t}
    n_edges = int((t[-1] - lane.T0_S) / UI) + 1
    edges = lane.T0_S + np.arange(n_edges) * UI
    for k, name in enumerate(("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")):
        rises = edges[k::4]
        data[name] = ramp(t, np.sort(np.concatenate([rises, rises + 1e-9])) - 15e-12,
                          [0.0] + [VDD, 0.0] * rises.size, 30e-12)
    clock_e = edges[0::2] + CLOCK_E            # 50 % instants; clk_e slices the even launches
    clock_o = edges[1::2] + CLOCK_O
    data["v(clk_e)"] = ramp(t, np.sort(np.concatenate([clock_e, clock_e + 0.5e-9])) - 15e-12,
                            [0.0] + [VDD, 0.0] * clock_e.size, 30e-12)
    data["v(clk_o)"] = ramp(t, np.sort(np.concatenate([clock_o, clock_o + 0.5e-9])) - 15e-12,
                            [0.0] + [VDD, 0.0] * clock_o.size, 30e-12)
    swing = np.where(np.floor(t / 1e-9) % 2 == 0, 1.0, -1.0)
    data["v(rxs)"] = np.full(t.shape, VTT)
    wclk = lane.T0_S + 1.2e-9 + np.arange(WORDS + 1) * lane.WORD_S
    data["v(wclk)"] = ramp(t, np.sort(np.concatenate([wclk, wclk + 2e-9])), [0.0] + [VDD, 0.0] * wclk.size, 30e-12)
    answers = {"latency": [], "offset": []}
    for bit in range(BITS):
        stream = streams[bit]
        # every launch edge j from PIPELINE on carries stream bit j - PIPELINE
        launch = edges[PIPELINE:PIPELINE + stream.size]
        sent = stream[:launch.size]
        data[f"v(xtx{bit}.ser)"] = nrz(t, sent, launch + SER_DELAY, 0.0, VDD, 30e-12)
        starts = launch + PAD_DELAY
        if bit == 0:
            # a transition that follows two or more equal bits starts JITTER late
            late = np.zeros(sent.size, dtype=bool)
            late[2:] = (sent[1:-1] == sent[:-2])
            starts = starts + JITTER * late
        a = AMPLITUDE[bit]
        data[f"v(rx{bit})"] = nrz(t, sent, starts, VTT - a, VTT + a, PAD_RAMP)
        data[f"v(xrx{bit}.vref)"] = np.full(t.shape, VTT)
        diff = nrz(t, sent, launch + PA_DELAY[bit], -0.5, 0.5, 50e-12)
        data[f"v(xrx{bit}.xfe.pa_p)"] = 1.3 + diff / 2
        data[f"v(xrx{bit}.xfe.pa_n)"] = 1.3 - diff / 2
        # slicer E decides the bits launched on even edges, O the odd ones; each latch shows its decision
        # LATCH after its clock's 50 % point, over a 30 ps edge
        for slicer, clock, parity in (("e", clock_e, 0), ("o", clock_o, 1)):
            index = np.arange(parity, edges.size, 2) - PIPELINE       # stream bit that each clock slices
            ok = (index >= 0) & (index < sent.size)
            decided = sent[index[ok]]
            data[f"v(xrx{bit}.q_{slicer})"] = nrz(t, decided, clock[ok] + LATCH[bit], 0.0, VDD, 30e-12)
            # latency: launch edge to the latch's 50 % point; phase: clock 50 % after the launch
            answers["latency"].append((CLOCK_E if slicer == "e" else CLOCK_O) + LATCH[bit] + 15e-12)
            # the preamp's eye opens at 0 V from PA_DELAY + 25 ps to UI later: its centre is UI / 2 on
            answers["offset"].append((CLOCK_E if slicer == "e" else CLOCK_O) - (PA_DELAY[bit] + 25e-12 + UI / 2))
        # des8's words: the sliced stream (the stream itself) in chunks of eight, dout0 the oldest, each word
        # changing 100 ps after its wclk rise
        words = [stream[WORD_SHIFT + 8 * w:WORD_SHIFT + 8 * w + 8].copy() for w in range(WORDS)]
        if bit == FLIPPED[0]:
            words[FLIPPED[1]][FLIPPED[2]] ^= 1
        for k in range(8):
            data[f"v(dout{bit}_{k})"] = ramp(t, wclk[1:WORDS] + 100e-12, [0.0] + [VDD * word[k] for word in words[:WORDS - 1]], 30e-12)
    parts = []
    for bit, share in enumerate(SHARES):
        folder = tmp_path / f"part{bit}"
        folder.mkdir()
        record = dict(data, **{"i(vdd)": np.full(t.shape, -share["i(vdd)"]), "i(vdds)": np.full(t.shape, -share["i(vdds)"]),
                               "i(vtt)": share["i(vtt)"] * swing, "i(vtts)": share["i(vtts)"] * swing})
        names = ["time", *lane.vectors([bit])]
        table = np.column_stack([record[name] for name in names])
        (folder / "lane.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table) + "\n")
        parts.append((folder, [bit]))
    # received words: wclk rises after the settling time whose middle (rise + 2 ns) lies in the record;
    # the first aligns, the others are compared
    rises = wclk[(wclk > lane.SETTLE_S) & (wclk + 2e-9 < t[-1])]
    answers["checked"] = BITS * 8 * (rises.size - 1)
    return parts, streams, answers


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    parts, streams, answers = synthetic(tmp_path_factory.mktemp("lane"))
    return lane.measure(parts, streams, VDD, VTT), answers, parts, streams


def test_bits_compared_and_the_one_wrong_bit(measured):
    figures, answers, _, _ = measured
    assert figures["bits_checked"] == answers["checked"]
    assert figures["bit_errors"] == 1 and figures["bit1_errors"] == 1 and figures["bit0_errors"] == 0


def test_eye_height_is_the_lower_bit_and_width_the_narrower(measured):
    figures, _, _, _ = measured
    # heights 2 a: 440 mV (bit 0) and 360 mV (bit 1); the worst is bit 1's
    assert figures["bit0_eye_height_mv"] == pytest.approx(440.0, abs=0.5)
    assert figures["eye_height_mv"] == pytest.approx(360.0, abs=0.5)
    # widths at VTT: bit 1's crossings all at 50 ps into the ramp, open 99 phases of 100 (0.99 UI);
    # bit 0's entering crossings come up to 40 ps late: 91 phases (0.91 UI); the worst is bit 0's
    assert figures["bit1_eye_width_ui"] == pytest.approx(0.99, abs=0.011)
    assert figures["eye_width_ui"] == pytest.approx(0.91, abs=0.011)


def test_latency_is_the_latest_slicer_of_the_latest_bit(measured):
    figures, answers, _, _ = measured
    # clk_o 740 ps + bit 1's latch 210 ps + half its 30 ps edge = 965 ps (the earliest, clk_e of bit 0: 865)
    assert max(answers["latency"]) == pytest.approx(965e-12)
    assert figures["latency_ns"] == pytest.approx(0.965, abs=2 * STEP * 1e9)


def test_sample_offset_is_the_largest_of_the_four_slicers(measured):
    figures, answers, _, _ = measured
    # bit 1's eye centre at 500 + 25 + 250 = 775 ps: clk_e at 700 ps samples 75 ps early (the largest);
    # bit 0's clk_o at 740 ps against 725 ps is +15 ps (the smallest)
    assert figures["bit1_sample_offset_e_ps"] == pytest.approx(-75.0, abs=3.0)
    assert figures["bit0_sample_offset_o_ps"] == pytest.approx(15.0, abs=3.0)
    assert figures["sample_offset_ps"] == pytest.approx(75.0, abs=3.0)
    assert max(abs(x) for x in answers["offset"]) == pytest.approx(75e-12)


def test_energy_counts_both_parts_bits_and_one_strobe_path(measured):
    figures, _, _, _ = measured
    # (1.8 V * 10 mA + 0.9 V * 4 mA) / (2 bits * 2 Gb/s) = 5.4 pJ; VTT's 5 ps swings take 0.25 % off |I|
    assert figures["energy_pj_per_bit"] == pytest.approx(5.4, rel=0.005)


def edited_parts(parts, tmp_path, edit):
    """A copy of the parts with part0's lane.dat lines passed through edit(lines)."""
    copies = []
    for index, (folder, bits) in enumerate(parts):
        copy = tmp_path / folder.name
        copy.mkdir()
        lines = (folder / "lane.dat").read_text().splitlines()
        (copy / "lane.dat").write_text("\n".join(edit(lines) if index == 0 else lines) + "\n")
        copies.append((copy, bits))
    return copies


def test_a_missing_vector_fails(measured, tmp_path):
    _, _, parts, streams = measured

    def drop_wclk(lines):
        drop = lines[0].split().index("v(wclk)")
        return [" ".join(word for k, word in enumerate(line.split()) if k != drop) for line in lines]
    with pytest.raises(waves.MeasurementError, match="wclk"):
        lane.measure(edited_parts(parts, tmp_path, drop_wclk), streams, VDD, VTT)


def test_a_garbled_row_fails(measured, tmp_path):
    _, _, parts, streams = measured

    def garble(lines):
        lines[500] = lines[500].replace("e", "x", 1)
        return lines
    with pytest.raises(waves.MeasurementError):
        lane.measure(edited_parts(parts, tmp_path, garble), streams, VDD, VTT)


def test_parts_on_different_time_grids_fail(measured, tmp_path):
    _, _, parts, streams = measured
    with pytest.raises(lane.LaneError, match="time grid"):
        lane.measure(edited_parts(parts, tmp_path, lambda lines: lines[:-10]), streams, VDD, VTT)


def test_a_missing_part_or_a_bit_in_two_parts_fails(measured):
    _, _, parts, streams = measured
    with pytest.raises(lane.LaneError):
        lane.measure(parts[:1], streams, VDD, VTT)
    with pytest.raises(lane.LaneError):
        lane.measure([parts[0], (parts[0][0], [0])], streams, VDD, VTT)


def test_a_wrong_stream_fails(measured):
    _, _, parts, streams = measured
    wrong = dict(streams)
    wrong[1] = prbs.prbs7(streams[1].size, 0x33)
    with pytest.raises(lane.LaneError):
        lane.measure(parts, wrong, VDD, VTT)
