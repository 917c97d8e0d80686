"""Known-answer tests of the drawn front end's decision time (celsi.decide)."""

import numpy as np
import pytest

from celsi import decide
from celsi.waves import MeasurementError

VDD = 1.8
PERIOD = 1e-9       # strobe period (s)
T_E0 = 1.2e-9       # clk_e's first rising 50% point (s)
EDGE = 40e-12       # 0..100% clock and latch edges (s)
N_EDGES = decide.SKIP + decide.COUNT + 2
# unequal delays of each slicer and sign (s): the worst is slicer O falling
DELAYS = {("e", 1): 150e-12, ("e", 0): 170e-12, ("o", 1): 160e-12, ("o", 0): 190e-12}


def ramps(times, levels, start, edge=EDGE):
    """Breakpoints (t, v) of a waveform at `start` until times[i], then ramping to levels[i] over `edge`
    with its 50% point at times[i]."""
    points = [(0.0, start)]
    value = start
    for when, level in zip(times, levels):
        if level == value:
            continue
        points += [(when - edge / 2, value), (when + edge / 2, level)]
        value = level
    return points


def on_grid(t, points):
    bt, bv = zip(*points)
    return np.interp(t, bt, bv)


def clock_edges(slicer):
    """The rising 50% points of a slicer's clock: clk_o rises half a period after clk_e."""
    first = T_E0 + (0.5 * PERIOD if slicer == "o" else 0.0)
    return first + PERIOD * np.arange(N_EDGES)


def make_record(delays=None, pattern=(1, 1, 0, 0), overdrive=0.010, high_time=0.5 * PERIOD, q_plan=None):
    """A synthetic record: clocks, latch outputs flipping `delays` after their clock edges, the pad
    `overdrive` (V) above or below a vref of 0.9 V in `pattern` (one value a 500 ps bit, the bit under
    clk_e's edge k being bit 2k), and the supply.

    The pad changes 300 ps before each of clk_e's edges. q_plan(slicer, k, wanted) may return a list of
    (time, level) of its own for decision k, in place of the ideal flip."""
    delays = DELAYS if delays is None else delays
    t = np.arange(0.0, T_E0 + PERIOD * (N_EDGES + 0.6), 1e-12)
    data = {"time": t}
    # the pad: bit j from T_E0 - 300 ps + j * 500 ps
    bits = [pattern[j % len(pattern)] for j in range(2 * N_EDGES + 2)]
    starts = T_E0 - 0.3e-9 + 0.5e-9 * np.arange(len(bits))
    pad_levels = [0.9 + overdrive if b else 0.9 - overdrive for b in bits]
    data["v(pad)"] = on_grid(t, ramps(starts, pad_levels, pad_levels[0], edge=80e-12))
    data["v(vref)"] = np.full_like(t, 0.9)
    for slicer in ("e", "o"):
        edges = clock_edges(slicer)
        clock = []
        for edge in edges:
            clock += [(edge, VDD), (edge + high_time, 0.0)]
        data[f"v(clk_{slicer})"] = on_grid(t, ramps(*zip(*clock), 0.0))
        q_points = []
        for k, edge in enumerate(edges):
            wanted = bits[2 * k + (1 if slicer == "o" else 0)]
            plan = q_plan(slicer, k, wanted) if q_plan else None
            if plan is None:
                q_points.append((edge + delays[(slicer, wanted)], VDD * wanted))
            else:
                q_points += plan
        data[f"v(q_{slicer})"] = on_grid(t, ramps(*zip(*q_points), 0.0))
    data["v(vdd_fe)"] = np.full_like(t, VDD)
    return data


def write_wave(path, data, names=None):
    names = list(data) if names is None else names
    columns = np.column_stack([data[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, columns, fmt="%.9e")


def test_known_delays_each_slicer_and_sign():
    result = decide.figures(make_record())
    assert result["decision_e_rise_ps"] == pytest.approx(150.0, abs=0.01)
    assert result["decision_e_fall_ps"] == pytest.approx(170.0, abs=0.01)
    assert result["decision_o_rise_ps"] == pytest.approx(160.0, abs=0.01)
    assert result["decision_o_fall_ps"] == pytest.approx(190.0, abs=0.01)
    assert result["decision_ps"] == pytest.approx(190.0, abs=0.01)
    assert result["decisions"] == 2 * decide.COUNT
    assert result["overdrive_min_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result["overdrive_max_mv"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("worst", sorted(DELAYS))
def test_the_worst_is_found_whichever_slicer_and_sign_it_is(worst):
    delays = {key: 120e-12 + 10e-12 * i for i, key in enumerate(sorted(DELAYS))}
    delays[worst] = 230e-12
    result = decide.figures(make_record(delays))
    assert result["decision_ps"] == pytest.approx(230.0, abs=0.01)
    slicer, wanted = worst
    assert result[f"decision_{slicer}_{'rise' if wanted else 'fall'}_ps"] == pytest.approx(230.0, abs=0.01)


def test_the_worst_of_one_slicer_and_sign_is_its_largest_decision_in_either_order():
    # one slow decision among the four rises of slicer E, first or last
    for slow in (decide.SKIP + 1, decide.SKIP + 7):
        def plan(slicer, k, wanted, slow=slow):
            if slicer == "e" and k == slow:
                assert wanted == 1
                return [(clock_edges("e")[k] + 210e-12, VDD)]
            return None
        result = decide.figures(make_record(q_plan=plan))
        assert result["decision_e_rise_ps"] == pytest.approx(210.0, abs=0.01)
        assert result["decision_ps"] == pytest.approx(210.0, abs=0.01)


def test_twice_the_delay_gives_twice_the_figure():
    single = decide.figures(make_record())
    double = decide.figures(make_record({key: 2 * value for key, value in DELAYS.items()}))
    assert double["decision_ps"] == pytest.approx(2 * single["decision_ps"], abs=0.02)
    assert double["decision_e_rise_ps"] == pytest.approx(300.0, abs=0.01)


def test_the_delay_runs_from_the_rising_clock_edge_not_the_falling_one():
    # a clock high for 300 ps: a delay taken from its fall would read 300 ps less
    result = decide.figures(make_record(high_time=0.3e-9))
    assert result["decision_e_rise_ps"] == pytest.approx(150.0, abs=0.01)
    assert result["decision_o_fall_ps"] == pytest.approx(190.0, abs=0.01)


def test_the_sign_is_the_pads_against_vref():
    # pad and vref swapped: every latch output now flips the wrong way
    data = make_record()
    data["v(pad)"], data["v(vref)"] = data["v(vref)"], data["v(pad)"].copy()
    with pytest.raises(MeasurementError, match="does not flip its latch"):
        decide.figures(data)


def test_a_latch_that_flips_and_falls_back_fails():
    def plan(slicer, k, wanted):
        if slicer == "o" and k == decide.SKIP + 2:
            # flips, then falls back to its old value before the next edge
            old = VDD * (1 - wanted)
            edge = clock_edges("o")[k]
            return [(edge + 150e-12, VDD * wanted), (edge + 600e-12, old)]
        return None
    with pytest.raises(MeasurementError, match="2 times"):
        decide.figures(make_record(q_plan=plan))


def test_a_pattern_that_does_not_flip_the_latch_fails():
    # 1 0 1 0 at the pad: slicer E sees 1 1 1 1, slicer O 0 0 0 0
    with pytest.raises(MeasurementError, match="does not flip"):
        decide.figures(make_record(pattern=(1, 0)))


def test_a_decision_that_never_comes_fails():
    def plan(slicer, k, wanted):
        if slicer == "e" and k == decide.SKIP + 3:
            return []  # q keeps the previous decision: the wrong one
        return None
    with pytest.raises(MeasurementError, match="does not flip after the edge"):
        decide.figures(make_record(q_plan=plan))


def test_a_decision_later_than_the_next_edge_fails():
    def plan(slicer, k, wanted):
        if slicer == "e" and k == decide.SKIP + decide.COUNT - 1:
            return [(clock_edges("e")[k] + 1.1e-9, VDD * wanted)]
        return None
    with pytest.raises(MeasurementError, match="before the next edge"):
        decide.figures(make_record(q_plan=plan))


def test_a_glitch_on_the_latch_fails():
    def plan(slicer, k, wanted):
        if slicer == "o" and k == decide.SKIP + 4:
            edge = clock_edges("o")[k]
            old = VDD * (1 - wanted)
            return [(edge + 100e-12, VDD * wanted), (edge + 250e-12, old), (edge + 400e-12, VDD * wanted)]
        return None
    with pytest.raises(MeasurementError, match="glitch"):
        decide.figures(make_record(q_plan=plan))


@pytest.mark.parametrize("overdrive", [0.005, 0.020])
def test_an_input_that_is_not_ten_millivolts_fails(overdrive):
    with pytest.raises(MeasurementError, match="pad - vref"):
        decide.figures(make_record(overdrive=overdrive))


def test_a_short_record_fails():
    data = make_record()
    keep = data["time"] < T_E0 + PERIOD * (decide.SKIP + decide.COUNT - 1)
    with pytest.raises(MeasurementError, match="rising clock edges"):
        decide.figures({name: values[keep] for name, values in data.items()})


def test_a_missing_vector_or_supply_fails():
    data = make_record()
    del data["v(q_o)"]
    with pytest.raises(MeasurementError, match="lacks"):
        decide.figures(data)
    data = make_record()
    data["v(vdd_fe)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="supply"):
        decide.figures(data)


def test_main_prints_the_figures_of_a_wave_file(tmp_path, capsys, monkeypatch):
    write_wave(tmp_path / decide.WAVE, make_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decide.main([]) == 0
    out = capsys.readouterr().out
    assert "decision_ps = 190.000" in out
    assert "decision_e_rise_ps = 150.000" in out
    assert "decisions = 16" in out


def test_main_fails_on_a_missing_empty_or_garbled_file(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decide.main([]) == 1
    assert decide.main([str(tmp_path / "none.wave")]) == 1
    empty = tmp_path / "empty.wave"
    empty.write_text("")
    assert decide.main([str(empty)]) == 1
    garbled = tmp_path / "garbled.wave"
    write_wave(garbled, make_record())
    lines = garbled.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert decide.main([str(garbled)]) == 1
    assert "decide:" in capsys.readouterr().err
