"""celsi.lane.measure on synthetic wrdata files of two data bits in two parts, every figure of known answer.

The records are written as ngspice's wrdata would write each part's vectors (lane.vectors([0]) in part0,
lane.vectors([1]) in part1), from the lane's own stimulus streams, with delays, levels and currents chosen
so that each figure has an answer worked out below, and so that the two bits differ the other way round
wherever the measure picks a worst: bit 0 has the taller but narrower pad eye and the larger sampling
offset (on slicer O), bit 1 the latest latch (on slicer E, a few of its decisions late). Each part's
record is wrong before the settling time (the pad at VTT, the preamp output at 0 V, the DACs' Vref
ramping up from 0, the first word garbled, part0's data bits drawing 20 mA of VDD in place of 6): a
figure that takes in the settling time comes out wrong. A factor of 2 (the energy's bit rate), a min or a mean in place of a max
(the latency, the sampling offset), the height of the width-worst bit, the width at VTT in place of the
bit's Vref, the offset against the eye's flat top in place of its centre, a supply or a block counted
twice or left out, a shared block taken from the wrong part, or words read early in the word clock's
period, each give a wrong figure here.
"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from celsi import lane, prbs, waves

ROOT = Path(__file__).resolve().parent.parent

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
VREF = (VTT, VTT + 0.05)       # V, each bit's settled Vref; the DAC's output ramps up from 0 over VREF_RAMP
VREF_RAMP = 8e-9               # s
GARBLED_UNTIL = 8.5e-9         # s: the pad sits at VTT and the preamp output at 0 V until here
# The preamp's differential output: +-0.5 V, a 40 ps rise and a 200 ps fall from PA_DELAY after the launch.
# At 0 V the eye opens where the zeros' 200 ps fall has crossed (100 ps in, open from 105 ps on the 5 ps
# phases) and closes where the next 40 ps rise crosses (20 ps into the next bit, open to 515 ps): its
# centre is PA_DELAY + 310 ps. Its height is flat (1 V) from the end of the fall to the next edge, 200 to
# 500 ps: the flat top's middle, PA_DELAY + 350 ps, is 40 ps later than the centre.
PA_DELAY = (480e-12, 330e-12)  # s, each bit: centres at 790 ps and 640 ps after the launch
PA_RISE, PA_FALL = 40e-12, 200e-12
CENTRE = tuple(delay + 310e-12 for delay in PA_DELAY)
CLOCK_E, CLOCK_O = 700e-12, 660e-12   # s, clk_e's and clk_o's 50 % rise after the launch of the bit sliced
CLOCK_E_LATE = 40e-12          # s: every fourth clk_e edge (0, 4, 8 ...) comes this much later
# clock 50 % to the start of the latch's 30 ps edge, each bit and slicer; bit 1's slicer E takes
# LATCH_LATE more on its clock edges 2, 6, 10 ... (edges without the late clock)
LATCH = ({"e": 150e-12, "o": 250e-12}, {"e": 170e-12, "o": 150e-12})
LATCH_LATE = 80e-12
I_VDD_SETTLING = 20e-3         # A: part0's data bits draw this from VDD until GARBLED_UNTIL (6 mA after; the
                               # 14 mA more on its drivers' ammeter)
# Each part's ammeters (A, positive from the supply into the block): its data bits' blocks and its shared
# blocks (the strobe path, bias, divider), and its VTT ammeters, whose currents swing +- each ns. The
# lane's are part0's + part1's data-bit blocks and part0's shared blocks: data 6 + 1, shared 3: 10 mA of
# VDD, each block's in LANE_BLOCKS_MA; and VTT's 6 - 2 + 1 = 5 mA swinging (part0's strobe VTT left out:
# 4 mA; part1's counted too: 8 mA; |part0| + |part1| + |strobe|: 9 mA); part1's shared blocks counted too,
# 13 mA of VDD; left out, 7 mA. Part1's shared blocks split their 3 mA otherwise than part0's, so that a
# shared block taken from the wrong part comes out wrong.
SHARES = ({"ser": 1.0e-3, "drv": 2.0e-3, "dac": 0.5e-3, "rx_fe": 2.0e-3, "des": 0.5e-3,
           "strobe_tx": 0.8e-3, "strobe_rx": 0.5e-3, "strobe_trim": 0.4e-3, "clk_buf": 1.0e-3, "bias": 0.1e-3,
           "div": 0.2e-3, "term": 6e-3, "strobe_term": 1e-3},
          {"ser": 0.1e-3, "drv": 0.3e-3, "dac": 0.1e-3, "rx_fe": 0.4e-3, "des": 0.1e-3,
           "strobe_tx": 0.3e-3, "strobe_rx": 0.3e-3, "strobe_trim": 0.3e-3, "clk_buf": 1.5e-3, "bias": 0.3e-3,
           "div": 0.3e-3, "term": -2e-3, "strobe_term": 3e-3})
LANE_BLOCKS_MA = {"ser": 1.1, "drv": 2.3, "dac": 0.6, "rx_fe": 2.4, "des": 0.6, "strobe_tx": 0.8, "strobe_rx": 0.5,
                  "strobe_trim": 0.4, "clk_buf": 1.0, "bias": 0.1, "div": 0.2}
WORD_SHIFT = 5                 # bits: des8's words start this far into the sliced stream
WORD_BIT_SKEW = 200e-12        # s: dout_k changes 100 ps + k x this after its wclk rise (up to 1.5 ns)
FLIPPED = (1, 11, 3)           # (bit, word, position): one wrong bit in a received word


def ramp(t, starts, levels, edges):
    """levels[0] up to starts[0], then levels[n + 1] reached linearly over edges[n] (one edge or one a
    change) from starts[n]."""
    v = np.full(t.shape, float(levels[0]))
    edges = np.broadcast_to(np.asarray(edges, dtype=float), (len(starts),))
    for start, before, after, edge in zip(starts, levels[:-1], levels[1:], edges):
        v = np.where(t >= start + edge, after, np.where(t > start, before + (after - before) * (t - start) / edge, v))
    return v


def nrz(t, bits, starts, low, high, rise, fall=None):
    """The NRZ waveform of bits: bit n's level from starts[n] on, with linear edges (rise up, fall down);
    only changes ramp."""
    fall = rise if fall is None else fall
    change = np.flatnonzero(np.diff(bits) != 0) + 1
    levels = np.where(bits == 1, high, low)
    return ramp(t, starts[change], np.concatenate([[levels[0]], levels[change]]),
                np.where(bits[change] == 1, rise, fall))


# The spare's own two ammeters where a part carries lane 8 (synthetic(lanes=(0, 8)) or (8, 0)), beside that
# part's data-lane ammeters on the same supplies: 1.0 mA of VDD, its termination -1 mA swinging. The lane's
# power then holds them: 11 mA of VDD in place of 10, and VTT's 5 + (-1) = 4 mA swinging in place of 5.
SPARE_SHARE = 1.0e-3
SPARE_TERM = -1e-3


def synthetic(tmp_path, lanes=(0, 1)):
    """Write lane.dat; return (folder, streams, answers). lanes: the lane numbers that the two synthetic
    bits carry (the first in part0, the second in part1), each with its index's delays and levels."""
    _, streams = lane.stimulus(VDD, [32] * BITS, 5, WORDS, list(lanes))
    t = np.arange(0.0, lane.T0_S + WORDS * lane.WORD_S + 1e-12, STEP)
    data = {"time": t}
    n_edges = int((t[-1] - lane.T0_S) / UI) + 1
    edges = lane.T0_S + np.arange(n_edges) * UI
    for k, name in enumerate(("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")):
        rises = edges[k::4]
        data[name] = ramp(t, np.sort(np.concatenate([rises, rises + 1e-9])) - 15e-12,
                          [0.0] + [VDD, 0.0] * rises.size, 30e-12)
    clock_e = edges[0::2] + CLOCK_E            # 50 % instants; clk_e slices the even launches
    clock_e[0::4] += CLOCK_E_LATE
    clock_o = edges[1::2] + CLOCK_O
    data["v(clk_e)"] = ramp(t, np.sort(np.concatenate([clock_e, clock_e + 0.5e-9])) - 15e-12,
                            [0.0] + [VDD, 0.0] * clock_e.size, 30e-12)
    data["v(clk_o)"] = ramp(t, np.sort(np.concatenate([clock_o, clock_o + 0.5e-9])) - 15e-12,
                            [0.0] + [VDD, 0.0] * clock_o.size, 30e-12)
    swing = np.where(np.floor(t / 1e-9) % 2 == 0, 1.0, -1.0)
    data["v(rxs)"] = np.full(t.shape, VTT)
    wclk = lane.T0_S + 1.2e-9 + np.arange(WORDS + 1) * lane.WORD_S
    data["v(wclk)"] = ramp(t, np.sort(np.concatenate([wclk, wclk + 2e-9])), [0.0] + [VDD, 0.0] * wclk.size, 30e-12)
    answers = {"latency": [], "offset": {}}
    for n, bit in enumerate(lanes):
        stream = streams[bit]
        # every launch edge j from PIPELINE on carries stream bit j - PIPELINE
        launch = edges[PIPELINE:PIPELINE + stream.size]
        sent = stream[:launch.size]
        data[f"v(xtx{bit}.ser)"] = nrz(t, sent, launch + SER_DELAY, 0.0, VDD, 30e-12)
        starts = launch + PAD_DELAY
        if n == 0:
            # a transition that follows two or more equal bits starts JITTER late
            late = np.zeros(sent.size, dtype=bool)
            late[2:] = (sent[1:-1] == sent[:-2])
            starts = starts + JITTER * late
        a = AMPLITUDE[n]
        data[f"v(rx{bit})"] = np.where(t < GARBLED_UNTIL, VTT, nrz(t, sent, starts, VTT - a, VTT + a, PAD_RAMP))
        data[f"v(xrx{bit}.vref)"] = VREF[n] * np.clip(t / VREF_RAMP, 0.0, 1.0)
        diff = np.where(t < GARBLED_UNTIL, 0.0, nrz(t, sent, launch + PA_DELAY[n], -0.5, 0.5, PA_RISE, PA_FALL))
        data[f"v(xrx{bit}.xfe.pa_p)"] = 1.3 + diff / 2
        data[f"v(xrx{bit}.xfe.pa_n)"] = 1.3 - diff / 2
        # slicer E decides the bits launched on even edges, O the odd ones; each latch shows its decision
        # LATCH after its clock's 50 % point, over a 30 ps edge
        for slicer, clock, parity in (("e", clock_e, 0), ("o", clock_o, 1)):
            index = np.arange(parity, edges.size, 2) - PIPELINE       # stream bit that each clock slices
            ok = (index >= 0) & (index < sent.size)
            decided = sent[index[ok]]
            latch = np.full(clock.size, LATCH[n][slicer])
            if (n, slicer) == (1, "e"):
                latch[2::4] += LATCH_LATE
            data[f"v(xrx{bit}.q_{slicer})"] = nrz(t, decided, clock[ok] + latch[ok], 0.0, VDD, 30e-12)
            # latency of each change of the latch after the settling time: launch edge to its 50 % point
            # (clock edges whose read, 0.75 ns on, lies inside the record)
            # (clock edges after the settling time whose read, 0.75 ns on, lies inside the record; the
            # first of them serves only as the one before the second)
            launched_at = launch[index[ok]]
            kept = (clock[ok] > lane.SETTLE_S) & (clock[ok] + 0.75e-9 < t[-1])
            change = np.flatnonzero(np.diff(decided) != 0) + 1
            when = (clock[ok] + latch[ok] + 15e-12)[change]
            inside = kept[change] & (clock[ok][change] > clock[ok][kept][0])
            answers["latency"].append(float(np.max((when - launched_at[change])[inside])))
            # offset: the mean clock phase over the kept clock edges, less the centre
            phase = float(np.mean((clock[ok] - launched_at)[kept]))
            answers["offset"][(bit, slicer)] = phase - CENTRE[n]
        # des8's words: the sliced stream (the stream itself) in chunks of eight, dout0 the oldest, dout_k
        # changing 100 ps + k WORD_BIT_SKEW after its wclk rise; the word before the settling time garbled
        words = [stream[WORD_SHIFT + 8 * w:WORD_SHIFT + 8 * w + 8].copy() for w in range(WORDS)]
        words[0] = np.array([1, 0, 0, 1, 1, 1, 1, 1], dtype=np.uint8)
        if n == FLIPPED[0]:
            words[FLIPPED[1]][FLIPPED[2]] ^= 1
        for k in range(8):
            data[f"v(dout{bit}_{k})"] = ramp(t, wclk[1:WORDS] + 100e-12 + k * WORD_BIT_SKEW,
                                             [0.0] + [VDD * word[k] for word in words[:WORDS - 1]], 30e-12)
    parts = []
    for n, share in enumerate(SHARES):
        bit = lanes[n]
        folder = tmp_path / f"part{n}"
        folder.mkdir()
        record = dict(data)
        for block, vector, _ in lane.VDD_BLOCKS:
            record[vector] = np.full(t.shape, share[block])
        if n == 0:
            record["i(vidrv)"][t < GARBLED_UNTIL] += I_VDD_SETTLING - 6e-3
        for block, vector, _ in lane.VTT_BLOCKS:
            record[vector] = share[block] * swing
        # each supply's current: the sum of its ammeters', negative as it delivers
        record["i(vdd)"] = -sum(record[vector] for _, vector, _ in lane.VDD_BLOCKS)
        record["i(vtt)"] = -sum(record[vector] for _, vector, _ in lane.VTT_BLOCKS)
        if bit == lane.SPARE:
            record[lane.SPARE_VDD] = np.full(t.shape, SPARE_SHARE)
            record["i(vdd)"] = record["i(vdd)"] - record[lane.SPARE_VDD]
            record[lane.SPARE_VTT] = SPARE_TERM * swing
            record["i(vtt)"] = record["i(vtt)"] - record[lane.SPARE_VTT]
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
    return lane.measure(parts, streams, VDD, VTT, LAGS), answers, parts, streams


LAGS = {"e": 40e-12, "o": 10e-12}        # s, the slicers' lags that the fixture's measure takes


def test_bits_compared_and_the_one_wrong_bit(measured):
    figures, answers, _, _ = measured
    # 17 words compared after the aligning one on each of the two bits (lane.WORDS = 20 sent): 272 bits
    assert answers["checked"] == 272
    assert figures["bits_checked"] == answers["checked"]
    assert figures["bit_errors"] == 1 and figures["bit1_errors"] == 1 and figures["bit0_errors"] == 0


def test_the_serialiser_pipeline_is_found(measured):
    figures, _, _, _ = measured
    assert figures["bit0_pipeline_bits"] == PIPELINE and figures["bit1_pipeline_bits"] == PIPELINE


def test_eye_height_is_the_lower_bit_and_width_the_narrower(measured):
    figures, _, _, _ = measured
    # heights 2 a: 440 mV (bit 0) and 360 mV (bit 1); the worst is bit 1's
    assert figures["bit0_eye_height_mv"] == pytest.approx(440.0, abs=0.5)
    assert figures["bit1_eye_height_mv"] == pytest.approx(360.0, abs=0.5)
    assert figures["eye_height_mv"] == pytest.approx(360.0, abs=0.5)
    # widths at each bit's Vref: bit 1's at VTT + 50 mV, on its +-180 mV edge of 100 ps, opens 63.9 ps into
    # a rise and closes 36.1 ps into the next fall: 95 phases of 100 (0.95 UI; at VTT it would be 0.99);
    # bit 0's entering crossings at VTT come up to 40 ps late: 91 phases (0.91 UI); the worst is bit 0's.
    # Every count is exact (no crossing falls on a phase), so the widths are compared to 1e-9 UI
    assert figures["bit1_eye_width_ui"] == pytest.approx(0.95, abs=1e-9)
    assert figures["bit0_eye_width_ui"] == pytest.approx(0.91, abs=1e-9)
    assert figures["eye_width_ui"] == pytest.approx(0.91, abs=1e-9)


def test_vref_is_the_settled_mean_of_each_bits_dac(measured):
    figures, _, _, _ = measured
    assert figures["bit0_vref_mv"] == pytest.approx(VREF[0] * 1e3, abs=0.1)
    assert figures["bit1_vref_mv"] == pytest.approx(VREF[1] * 1e3, abs=0.1)


def test_the_slicer_input_eye_is_the_preamps_differential_output(measured):
    figures, _, _, _ = measured
    # +-0.5 V: 1 V high, flat from the end of the fall to the next edge; open at 0 V over 83 phases
    for bit in range(BITS):
        assert figures[f"bit{bit}_slicer_eye_height_mv"] == pytest.approx(1000.0, abs=0.5)
        assert figures[f"bit{bit}_slicer_eye_width_ui"] == pytest.approx(0.83, abs=1e-9)


def test_latency_is_the_latest_slicer_of_the_latest_bit(measured):
    figures, answers, _, _ = measured
    # bit 1's slicer E on its late latch: clk_e 700 ps + 170 + 80 ps + half its 30 ps edge = 965 ps; its
    # slicer O: 660 + 150 + 15 = 825 ps; bit 0: clk_e's late edges 740 + 150 + 15 = 905 ps, clk_o 660 + 250
    # + 15 = 925 ps. A slicer's mean, bit 0 alone or the slicers O alone give 925 ps at most.
    assert answers["latency"] == pytest.approx([905e-12, 925e-12, 965e-12, 825e-12])
    assert figures["bit0_latency_ns"] == pytest.approx(0.925, abs=2 * STEP * 1e9)
    assert figures["bit1_latency_ns"] == pytest.approx(0.965, abs=2 * STEP * 1e9)
    assert figures["latency_ns"] == pytest.approx(0.965, abs=2 * STEP * 1e9)


def test_sample_offset_is_against_the_eyes_centre_and_the_largest_of_the_four_slicers(measured):
    figures, answers, _, _ = measured
    # the clock's mean phase less the centre of the slicer-input eye (PA_DELAY + 310 ps): bit 0's centre at
    # 790 ps, bit 1's at 640 ps; clk_e's mean phase is 700 ps plus a quarter of its late edges' 40 ps
    # (about 10 ps: the kept edges' own count sets it), clk_o's 660 ps. The flat top's middle, 40 ps later
    # than the centre, would give offsets 40 ps lower; the median of clk_e's phases 10 ps lower.
    assert answers["offset"][(0, "o")] == pytest.approx(-130e-12)
    assert answers["offset"][(1, "o")] == pytest.approx(20e-12)
    assert answers["offset"][(0, "e")] - answers["offset"][(1, "e")] == pytest.approx(-150e-12)
    assert answers["offset"][(1, "e")] == pytest.approx(70e-12, abs=2e-12)
    for (bit, slicer), offset in answers["offset"].items():
        assert figures[f"bit{bit}_sample_offset_clock_{slicer}_ps"] == pytest.approx(offset * 1e12, abs=3.0)
    # the worst is bit 0's slicer O, -130 ps, an early one: its absolute value (the largest signed, +70 ps
    # on bit 1's slicer E, would not do)
    assert figures["sample_offset_clock_ps"] == pytest.approx(130.0, abs=3.0)
    assert (figures["sample_offset_clock_bit"], figures["sample_offset_clock_slicer"]) == (0, 1)


def test_the_row_reads_the_effective_instant_each_slicer_with_its_own_lag(measured):
    figures, answers, _, _ = measured
    # effective = clock + lag: E + 40 ps, O + 10 ps; bit 0 O -130 + 10 = -120 ps stays the worst (bit 1 E:
    # 70 + 40 = 110 ps); with the lags swapped (E + 10, O + 40) bit 0 O would be -90 and bit 1 E 80 ps
    for (bit, slicer), offset in answers["offset"].items():
        assert figures[f"bit{bit}_sample_offset_{slicer}_ps"] == pytest.approx((offset + LAGS[slicer]) * 1e12,
                                                                                abs=3.0)
    assert figures["sample_offset_ps"] == pytest.approx(120.0, abs=3.0)
    assert (figures["sample_offset_bit"], figures["sample_offset_slicer"]) == (0, 1)
    assert (figures["sa_lag_e_ps"], figures["sa_lag_o_ps"]) == (pytest.approx(40.0), pytest.approx(10.0))


CLOCK_OFFSETS = {(0, "e"): -80e-12, (0, "o"): -130e-12, (1, "e"): 70e-12, (1, "o"): 20e-12}


@pytest.mark.parametrize("lags, worst, bit, slicer", [
    # E + 70 ps: bit 1 E 140 ps beats bit 0 O's -130 ps (the clock's worst)
    ({"e": 70e-12, "o": 0.0}, 140.0, 1, 0),
    # O + 100 ps: bit 0 O -30, bit 1 O 120 ps, bit 1 E 70, bit 0 E -80: the worst is bit 1 O
    ({"e": 0.0, "o": 100e-12}, 120.0, 1, 1),
    # the same lags on both: bit 0 O -130 + 20 = -110 ps against bit 1 E 90 ps
    ({"e": 20e-12, "o": 20e-12}, 110.0, 0, 1),
])
def test_sample_offsets_pick_the_worst_at_the_effective_instant(lags, worst, bit, slicer):
    for order in (CLOCK_OFFSETS, dict(reversed(list(CLOCK_OFFSETS.items())))):
        figures = lane.sample_offsets(order, lags)
        assert figures["sample_offset_ps"] == pytest.approx(worst)
        assert (figures["sample_offset_bit"], figures["sample_offset_slicer"]) == (bit, slicer)
        # the clock's figure is the same whatever the lags
        assert figures["sample_offset_clock_ps"] == pytest.approx(130.0)
        assert (figures["sample_offset_clock_bit"], figures["sample_offset_clock_slicer"]) == (0, 1)


def test_sample_offsets_without_lags_give_the_clocks_figure_only():
    figures = lane.sample_offsets(CLOCK_OFFSETS)
    assert "sample_offset_ps" not in figures and figures["sample_offset_clock_ps"] == pytest.approx(130.0)


def test_sample_offsets_refuse_a_missing_lag_or_offset():
    with pytest.raises(lane.LaneError, match="no lag for slicer O"):
        lane.sample_offsets(CLOCK_OFFSETS, {"e": 40e-12})
    with pytest.raises(lane.LaneError, match="not finite"):
        lane.sample_offsets(CLOCK_OFFSETS, {"e": 40e-12, "o": float("nan")})
    with pytest.raises(lane.LaneError, match="no offsets"):
        lane.sample_offsets({}, {"e": 40e-12, "o": 10e-12})


def test_slicer_lags_come_from_the_parameter_file(tmp_path):
    from celsi import params
    doc = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    doc["parameters"]["sa_aperture_e_s"]["value"] = 41e-12
    doc["parameters"]["sa_aperture_o_s"]["value"] = 43e-12
    path = params.save(tmp_path / "params.json", doc)
    assert lane.slicer_lags(path) == {"e": pytest.approx(41e-12), "o": pytest.approx(43e-12)}
    del doc["parameters"]["sa_aperture_o_s"]
    (tmp_path / "short.json").write_text(json.dumps(doc))
    with pytest.raises(params.ParamsError):
        lane.slicer_lags(tmp_path / "short.json")


def test_energy_counts_both_parts_bits_and_one_strobe_path(measured):
    figures, _, _, _ = measured
    # (1.8 V * 10 mA + 0.9 V * 5 mA) / (2 bits * 2 Gb/s) = 5.625 pJ over one PRBS7 period from the settling
    # time on (part0's 20 mA before it left out); VTT's 5 ps swings take 0.25 % off |I|
    assert figures["energy_pj_per_bit"] == pytest.approx(5.625, rel=0.005)


def test_power_by_block_counts_each_block_once_and_adds_up_to_the_energy(measured):
    figures, _, _, _ = measured
    # each block's mean power from the settling time on: 1.8 V times its lane current (part0's drivers'
    # 14 mA more before the settling time left out)
    for block, milliamperes in LANE_BLOCKS_MA.items():
        assert figures[f"power_{block}_mw"] == pytest.approx(VDD * milliamperes, rel=1e-6), block
    assert figures["power_vdd_mw"] == pytest.approx(VDD * 10.0, rel=1e-6)
    # VTT: 0.9 V times the 5 mA swinging, less the 0.25 % that its 5 ps swings take off |I|
    assert figures["power_vtt_mw"] == pytest.approx(0.9 * 5.0, rel=0.005)
    # the blocks and VTT add up to the energy times the lane's bit rate (two bits at 2 Gb/s)
    total_mw = figures["power_vdd_mw"] + figures["power_vtt_mw"]
    assert total_mw == pytest.approx(figures["energy_pj_per_bit"] * 1e-12 * 4e9 * 1e3, rel=1e-9)


def edit_vector(lines, name, change):
    """lane.dat's lines with the column `name` passed through change(value, time)."""
    column = lines[0].split().index(name)
    edited = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = f"{change(float(words[column]), float(words[0])):.9e}"
        edited.append(" ".join(words))
    return edited


@pytest.mark.parametrize("name, change, match", [
    # a block's current doubled, its supply's left as it was: a block counted twice
    ("i(vife)", lambda value, t: 2 * value, "left out, counted twice"),
    # the strobe's VTT ammeter zeroed, VTT's current left as it was: a block left out
    ("i(vitts)", lambda value, t: 0.0, "left out, counted twice"),
])
def test_ammeters_that_do_not_add_up_to_their_supply_fail(measured, tmp_path, name, change, match):
    _, _, parts, streams = measured
    with pytest.raises(lane.LaneError, match=match):
        lane.measure(edited_parts(parts, tmp_path, lambda lines: edit_vector(lines, name, change)), streams, VDD, VTT)


def test_a_reversed_ammeter_fails(measured, tmp_path):
    """The divider's ammeter taken the wrong way round, the supply's current with it: the sum still holds,
    the block's negative mean power is refused."""
    _, _, parts, streams = measured
    div = SHARES[0]["div"]

    def reverse(lines):
        lines = edit_vector(lines, "i(vidiv)", lambda value, t: -value)
        return edit_vector(lines, "i(vdd)", lambda value, t: value + 2 * div)
    with pytest.raises(lane.LaneError, match="negative mean current"):
        lane.measure(edited_parts(parts, tmp_path, reverse), streams, VDD, VTT)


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


# ---- the spare (lane 8): its own figures beside the rows, which stay the data lanes' ----

@pytest.fixture(scope="module")
def spare_second(tmp_path_factory):
    """Lane 0 in part0 and the spare, lane 8, in part1 with the second synthetic bit's figures: the lower pad
    eye (360 mV), the latest latch and the one flipped bit."""
    parts, streams, answers = synthetic(tmp_path_factory.mktemp("spare_second"), lanes=(0, lane.SPARE))
    return lane.measure(parts, streams, VDD, VTT, LAGS), answers, parts, streams


@pytest.fixture(scope="module")
def spare_first(tmp_path_factory):
    """The spare in part0 with the first synthetic bit's figures (the narrower eye, the worst sampling
    offset), lane 0 in part1 with the second's (its flipped bit among them)."""
    parts, streams, answers = synthetic(tmp_path_factory.mktemp("spare_first"), lanes=(lane.SPARE, 0))
    return lane.measure(parts, streams, VDD, VTT, LAGS), answers, parts, streams


def test_the_spares_worse_eye_latency_and_error_do_not_move_the_rows(spare_second):
    figures, _, _, _ = spare_second
    # the rows: lane 0 alone (its 440 mV, 0.91 UI, 925 ps and no error); the spare's own figures beside them
    assert figures["eye_height_mv"] == pytest.approx(440.0, abs=0.5)
    assert figures["bit8_eye_height_mv"] == pytest.approx(360.0, abs=0.5)
    assert figures["latency_ns"] == pytest.approx(0.925, abs=2 * STEP * 1e9)
    assert figures["bit8_latency_ns"] == pytest.approx(0.965, abs=2 * STEP * 1e9)
    assert figures["bit_errors"] == 0 and figures["bits_checked"] == 136
    # the spare's PRBS7 against its own stream (DATA_STATES[8]): the one flipped bit of its 17 words
    assert figures["spare_bit_errors"] == 1 and figures["spare_bits_checked"] == 136
    assert figures["bit8_errors"] == 1 and figures["bit8_bits_checked"] == 136


def test_the_spares_narrower_eye_and_worse_offset_do_not_move_the_rows(spare_first):
    figures, answers, _, _ = spare_first
    # lane 0 now has the second bit's 0.95 UI and its offsets (slicer E about +70 ps at the clock, +110 ps
    # with E's 40 ps lag); the spare's 0.91 UI and -130 ps (slicer O) are its own
    assert figures["eye_width_ui"] == pytest.approx(0.95, abs=1e-9)
    assert figures["bit8_eye_width_ui"] == pytest.approx(0.91, abs=1e-9)
    assert figures["sample_offset_clock_ps"] == pytest.approx(abs(answers["offset"][(0, "e")]) * 1e12, abs=3.0)
    assert figures["sample_offset_clock_ps"] == pytest.approx(70.0, abs=3.0)
    assert (figures["sample_offset_clock_bit"], figures["sample_offset_clock_slicer"]) == (0, 0)
    assert figures["sample_offset_ps"] == pytest.approx(110.0, abs=3.0)
    assert figures["bit8_sample_offset_clock_o_ps"] == pytest.approx(-130.0, abs=3.0)
    assert figures["bit8_sample_offset_o_ps"] == pytest.approx(-120.0, abs=3.0)
    # the flipped bit is lane 0's: a row error; the spare's stream came through whole
    assert figures["bit_errors"] == 1 and figures["spare_bit_errors"] == 0 and figures["spare_bits_checked"] == 136


@pytest.mark.parametrize("fixture", ["spare_second", "spare_first"])
def test_the_spares_own_power_and_the_energy_with_and_without_it(fixture, request):
    figures, _, _, _ = request.getfixturevalue(fixture)
    # the power by block holds the spare as a block of its own: 10 mA of VDD and 1 mA of the spare's; the data
    # lanes' kinds of block their own currents alone
    assert figures["power_vdd_mw"] == pytest.approx(VDD * 11.0, rel=1e-6)
    assert figures["power_drv_mw"] == pytest.approx(VDD * 2.3, rel=1e-6)
    assert figures["power_strobe_tx_mw"] == pytest.approx(VDD * 0.8, rel=1e-6)
    assert figures["power_vtt_mw"] == pytest.approx(VTT * 4.0, rel=0.005)
    blocks = sum(figures[f"power_{block}_mw"] for block, _, _ in lane.VDD_BLOCKS) + figures["power_spare_vdd_mw"]
    assert blocks == pytest.approx(figures["power_vdd_mw"], rel=1e-9)
    # the spare's own: 1.0 mA of VDD, its termination's 1 mA swinging from VTT
    assert figures["power_spare_vdd_mw"] == pytest.approx(VDD * 1.0, rel=1e-6)
    assert figures["power_spare_vtt_mw"] == pytest.approx(VTT * 1.0, rel=0.005)
    assert figures["power_spare_mw"] == pytest.approx(VDD * 1.0 + VTT * 1.0, rel=0.005)
    # over the row lanes' bit rate, lane 0's 2 Gb/s: with the spare (1.8 V * 11 mA + 0.9 V * 4 mA) / 2 Gb/s
    # = 11.7 pJ; without it (1.8 V * 10 mA + 0.9 V * 5 mA) / 2 Gb/s = 11.25 pJ
    assert figures["energy_with_spare_pj_per_bit"] == pytest.approx(11.7, rel=0.005)
    assert figures["energy_pj_per_bit"] == pytest.approx(11.25, rel=0.005)
    total_mw = figures["power_vdd_mw"] + figures["power_vtt_mw"]
    assert total_mw == pytest.approx(figures["energy_with_spare_pj_per_bit"] * 1e-12 * 2e9 * 1e3, rel=1e-9)


def test_a_run_without_the_spare_has_no_spare_figures(measured):
    figures, _, _, _ = measured
    assert not [name for name in figures if "spare" in name]


def edited_spare_part(parts, tmp_path, edit):
    """A copy of the parts with the lane.dat lines of the part that carries the spare passed through edit."""
    copies = []
    for folder, bits in parts:
        copy = tmp_path / folder.name
        copy.mkdir()
        lines = (folder / "lane.dat").read_text().splitlines()
        (copy / "lane.dat").write_text("\n".join(edit(lines) if lane.SPARE in bits else lines) + "\n")
        copies.append((copy, bits))
    return copies


def drop_column(name):
    def drop(lines):
        column = lines[0].split().index(name)
        return [" ".join(word for k, word in enumerate(line.split()) if k != column) for line in lines]
    return drop


@pytest.mark.parametrize("name", ["v(dout8_3)", "v(rx8)", "i(vispare)", "i(vittspare)"])
def test_a_missing_spare_vector_fails(spare_second, tmp_path, name):
    _, _, parts, streams = spare_second
    with pytest.raises(waves.MeasurementError, match=re.escape(name)):
        lane.measure(edited_spare_part(parts, tmp_path, drop_column(name)), streams, VDD, VTT)


@pytest.mark.parametrize("name", ["v(dout8_5)", "i(vispare)"])
def test_a_garbled_spare_value_fails(spare_second, tmp_path, name):
    _, _, parts, streams = spare_second

    def garble(lines):
        column = lines[0].split().index(name)
        words = lines[700].split()
        words[column] = words[column] + "x"
        lines[700] = " ".join(words)
        return lines
    with pytest.raises(waves.MeasurementError, match="line 701"):
        lane.measure(edited_spare_part(parts, tmp_path, garble), streams, VDD, VTT)


@pytest.mark.parametrize("name, change", [
    # the spare's VDD counted twice, its supply's current left as it was
    ("i(vispare)", lambda value, t: 2 * value),
    # the spare's termination left out
    ("i(vittspare)", lambda value, t: 0.0)])
def test_spare_ammeters_that_do_not_add_up_to_their_supply_fail(spare_second, tmp_path, name, change):
    _, _, parts, streams = spare_second
    with pytest.raises(lane.LaneError, match="left out, counted twice"):
        lane.measure(edited_spare_part(parts, tmp_path, lambda lines: edit_vector(lines, name, change)),
                     streams, VDD, VTT)


def test_a_spare_stream_of_another_start_state_fails(spare_second):
    """The spare compared against a stream of another state than the one it sent: no word aligns."""
    _, _, parts, streams = spare_second
    wrong = dict(streams)
    wrong[lane.SPARE] = prbs.prbs7(streams[lane.SPARE].size, lane.DATA_STATES[0])
    with pytest.raises(lane.LaneError):
        lane.measure(parts, wrong, VDD, VTT)


@pytest.mark.parametrize("rows, unread", [([8, 0], ()), ([0, 0], ()), ([], ()), ([3], ()), ([0], (0,)), ([0], (5,))])
def test_row_and_unread_lanes_must_be_lanes_of_the_run(spare_second, rows, unread):
    _, _, parts, streams = spare_second
    if rows == [8, 0]:
        # the spare as a row lane (a repaired byte) is allowed: the rows then take its figures
        figures = lane.measure(parts, streams, VDD, VTT, LAGS, rows=rows)
        assert figures["bit_errors"] == 1 and "spare_bit_errors" not in figures
        assert figures["eye_height_mv"] == pytest.approx(360.0, abs=0.5)
        return
    with pytest.raises(lane.LaneError):
        lane.measure(parts, streams, VDD, VTT, LAGS, rows=rows, unread=unread)
