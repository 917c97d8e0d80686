"""The strobe trim's setting in the model, its parameters, its block runs' fit, the training's choice of
setting on sweeps and the lane's stimulus: known answers, both orders where a choice is made, and
missing or garbled input refused."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from celsi import blockruns, lane, model, params, training   # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def doc_with(e128=None, o128=None, lost=None):
    doc = json.loads(PARAMS.read_text())
    p = doc["parameters"]
    if e128 is not None:
        p["stb_clk_e_s"]["value"] = list(e128)
        p["stb_clk_o_s"]["value"] = list(o128)
    if lost is not None:
        p["stb_lost"] = {"value": list(lost), "unit": "1", "run": "test"}
    return doc


def four_tables(shift_s):
    doc = json.loads(PARAMS.read_text())
    e = np.asarray(doc["parameters"]["stb_clk_e_s"]["value"])
    o = np.asarray(doc["parameters"]["stb_clk_o_s"]["value"])
    return (np.concatenate([e + k * shift_s for k in range(4)]),
            np.concatenate([o + k * shift_s for k in range(4)]), e, o)


# ---- parameters ----

def test_strobe_table_takes_one_table_for_every_setting_or_one_a_setting():
    doc = json.loads(PARAMS.read_text())
    e32 = np.asarray(doc["parameters"]["stb_clk_e_s"]["value"])
    p = params.Params(doc)
    for s in range(4):
        e, o, lost = params.strobe_table(p, s)
        assert np.array_equal(e, e32) and not lost.any()
    e128, o128, e, o = four_tables(10e-12)
    p = params.Params(doc_with(e128, o128))
    for s in (3, 0, 2):
        got_e, got_o, _ = params.strobe_table(p, s)
        assert got_e == pytest.approx(e + s * 10e-12, abs=1e-18)
        assert got_o == pytest.approx(o + s * 10e-12, abs=1e-18)


@pytest.mark.parametrize("setting", [-1, 4, 1.0, True, None])
def test_strobe_table_refuses_a_garbled_setting(setting):
    with pytest.raises(params.ParamsError):
        params.strobe_table(params.Params(json.loads(PARAMS.read_text())), setting)


def test_params_refuse_tables_of_other_lengths_and_a_garbled_lost_list():
    e128, o128, e, o = four_tables(0.0)
    with pytest.raises(params.ParamsError):
        params.check(doc_with(e128[:64], o128[:64]))
    with pytest.raises(params.ParamsError):
        params.check(doc_with(e128, o))                       # 128 and 32 mixed
    with pytest.raises(params.ParamsError):
        params.check(doc_with(e128, o128, lost=[0.5] * 128))   # not 0 or 1
    with pytest.raises(params.ParamsError):
        params.check(doc_with(e128, o128, lost=[0] * 32))     # 32 beside 128
    params.check(doc_with(e128, o128, lost=[0] * 128))


# ---- the model ----

def test_the_model_takes_each_settings_delays_and_a_lost_code_decides_nothing():
    e128, o128, e, o = four_tables(40e-12)
    lost = [0] * 128
    lost[32 * 2 + 30] = 1
    m = model.LinkModel(params.Params(doc_with(e128, o128, lost)), seed=1)
    first = m.instants(5)[0]
    m.select_setting(3)
    assert m.instants(5)[0] - first == pytest.approx(120e-12, abs=1e-15)
    m.select_setting(1)
    assert m.instants(5)[0] - first == pytest.approx(40e-12, abs=1e-15)
    with pytest.raises(model.ModelError):
        m.select_setting(4)
    m.select_setting(2)
    sent = (np.arange(64) % 3 == 0).astype(np.uint8)
    assert not m.stream(0).push(sent, 32, 30).any()              # lost: no decision
    assert m.stream(0).push(sent, 32, 20).any()
    m.select_setting(0)
    assert m.stream(0).push(sent, 32, 30).any()                  # the same code keeps the clock at setting 0


def test_the_sweep_counts_a_lost_code_as_failing_everywhere():
    lost = [0] * 32
    lost[25] = 1
    m = model.LinkModel(params.Params(doc_with(lost=lost)), seed=1)
    sweeps = training.model_sweeps(m)
    assert all((s[:, 25] > 0).all() for s in sweeps)
    assert any((s[:, 24] == 0).any() for s in sweeps)


# ---- the block runs' fit ----

def test_trim_sources_write_the_codes_and_the_setting():
    lines = blockruns.trim_sources([0, 1, 2, 4], 2).splitlines()
    assert lines[-2:] == ["Vset0 sset0 0 0", "Vset1 sset1 0 vdd"]
    assert blockruns.trim_sources([8, 16, 15, 31], 1).splitlines()[-2:] == ["Vset0 sset0 0 vdd", "Vset1 sset1 0 0"]
    # t0 of 0, 1, 2, 4: 0 then 1 at 5.25 ns, 0 at 7.25 ns
    assert lines[0] == "Vtrim0 strim0 0 PWL(0f {vdd*0} 5250000f {vdd*0} 5300000f {vdd*1} 7250000f {vdd*1} " \
                       "7300000f {vdd*0})"


@pytest.mark.parametrize("codes, setting", [([0, 1, 2], 0), ([0, 1, 2, 32], 0), ([0, 1, 2, -1], 0),
                                            ([0, 1, 2, 4], 4), ([0, 1, 2, 4], -1), (None, 0), ([0, 1, 2, 4.0], 0)])
def test_trim_sources_refuse_garbled_codes_or_settings(codes, setting):
    with pytest.raises(blockruns.BlockRunError):
        blockruns.trim_sources(codes, setting)


def test_each_setting_has_two_runs_of_the_fit_codes():
    got = [blockruns.stb_run(name) for name in blockruns.STB_RUNS]
    assert got == [(s, codes) for s in range(4) for codes in blockruns.STB_RUN_CODES]
    with pytest.raises(blockruns.BlockRunError):
        blockruns.stb_run("stb_supply")


def test_the_fit_recovers_known_bit_weights_and_reports_its_residual():
    codes = np.array(blockruns.STB_RUN_CODES[0] + blockruns.STB_RUN_CODES[1])
    d0, w = 0.85e-9, np.array([12e-12, 24e-12, 47e-12, 95e-12, 190e-12])
    delays = d0 + ((codes[:, None] >> np.arange(5)) & 1) @ w
    coef, rms = blockruns.fit_trim(codes, delays)
    assert coef == pytest.approx(np.concatenate([[d0], w]), abs=1e-16)
    assert rms == pytest.approx(0.0, abs=1e-16)
    assert blockruns.trim_delays(coef)[31] == pytest.approx(d0 + w.sum(), abs=1e-16)
    # a nonlinearity at code 27 (+6 ps) shows in the residual, not as a factor of two
    bent = delays + np.where(codes == 27, 6e-12, 0.0)
    _, rms = blockruns.fit_trim(codes, bent)
    assert 0.8e-12 < rms < 3e-12


def test_the_fit_refuses_too_few_or_dependent_codes():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.fit_trim([0, 1, 2, 4, 8], np.full(5, 1e-9))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.fit_trim([0, 1, 3, 2, 5, 7], np.full(6, 1e-9))     # bit 3 and 4 never set
    with pytest.raises(blockruns.BlockRunError):
        blockruns.fit_trim([0, 1, 2, 4, 8, 16], [1e-9] * 5 + [np.nan])


def test_a_lost_code_and_the_codes_fitted_later_are_lost():
    codes = np.array(blockruns.STB_RUN_CODES[0] + blockruns.STB_RUN_CODES[1])
    w = np.array([12e-12, 24e-12, 47e-12, 95e-12, 190e-12])
    e = 0.85e-9 + ((codes[:, None] >> np.arange(5)) & 1) @ w
    lost = codes == 27
    e = np.where(lost, np.nan, e)
    table = blockruns.trim_table(codes, e, e + 0.5e-9, lost)     # seven codes still give every weight
    late = table["clk_e"] >= table["clk_e"][27]
    assert table["lost"][27] and table["lost"][31] and not table["lost"][26] and not table["lost"][24]
    assert np.array_equal(table["lost"], late)
    assert table["clk_e"][27] == pytest.approx(0.85e-9 + w[[0, 1, 3, 4]].sum(), abs=1e-16)
    # a run's first code lost (its run's later codes unmeasured): no code that kept the clock sets t3 or
    # t4, so the fit leaves both out and every code with either set is lost, placed by no run; the rest
    # from the fit
    lost = codes == 16
    e2 = np.where(np.isin(codes, [16, 24, 25, 27]), np.nan, 0.85e-9 + ((codes[:, None] >> np.arange(5)) & 1) @ w)
    table = blockruns.trim_table(codes, e2, e2 + 0.5e-9, lost)
    assert np.array_equal(table["lost"], np.arange(32) >= 8)
    assert table["fit_e"][4] == 0.0 and table["fit_e"][5] == 0.0
    assert table["fit_e"][1:4] == pytest.approx(w[:3], abs=1e-16)
    assert table["clk_e"][7] == pytest.approx(0.85e-9 + w[:3].sum(), abs=1e-16)
    # the slow corner's long range (lost from code 21): 16 kept, 24 lost; t3 never set by a kept code
    lost = np.isin(codes, [24, 25, 27])
    e3 = np.where(lost, np.nan, 0.85e-9 + ((codes[:, None] >> np.arange(5)) & 1) @ w)
    table = blockruns.trim_table(codes, e3, e3 + 0.5e-9, lost)
    every = np.arange(32)
    assert np.array_equal(table["lost"], (every & 8) > 0)
    assert table["clk_e"][21] == pytest.approx(0.85e-9 + w[[0, 2, 4]].sum(), abs=1e-16)
    # too few codes kept for the bits they set: no fit
    lost = np.isin(codes, [3, 7, 16, 24, 25, 27])
    e4 = np.where(lost, np.nan, e3)
    e4[codes == 1] = np.nan
    lost4 = lost | (codes == 1)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.trim_table(codes, e4, e4 + 0.5e-9, lost4)      # code 0 alone: nothing to fit


def clk_record(stop_after_s=None):
    """A stb_codes-like record: clk_e toggles at 1 GHz from 2.5 ns, stopping (held high) after stop_after_s."""
    t = np.arange(0, 11.5e-9, 2e-12)
    clk = (((t - 2.5e-9) % 1e-9) < 0.5e-9) & (t > 2.5e-9)
    if stop_after_s is not None:
        clk = np.where(t > stop_after_s, True, clk)
    v = clk.astype(float) * 1.8
    return {"time": t, "v(clk_e)": v}


def test_lost_codes_find_the_code_whose_clock_stops():
    assert not blockruns.lost_codes(clk_record(), 1.8).any()
    assert blockruns.lost_codes(clk_record(9.1e-9), 1.8).tolist() == [False, False, False, True]
    assert blockruns.lost_codes(clk_record(6.0e-9), 1.8).tolist() == [False, True, True, True]


# ---- the training's choice of setting on sweeps ----

def full_sweeps(d0, d1):
    """Eight sweeps whose windows are the whole DAC range at delay codes d0..d1, closed elsewhere."""
    s = np.ones((64, 32), dtype=int)
    s[:, d0:d1 + 1] = 0
    return [s.copy() for _ in range(8)]


def test_full_window_touch_reads_both_ends_and_only_full_windows():
    assert training.full_window_touch(full_sweeps(10, 31))
    assert training.full_window_touch(full_sweeps(0, 20))
    assert not training.full_window_touch(full_sweeps(3, 28))
    narrow = full_sweeps(10, 31)
    for s in narrow:
        s[:4, :] = 1                                            # windows 4..63: not the whole range
    assert not training.full_window_touch(narrow)
    assert not training.full_window_touch([np.ones((64, 32), dtype=int)] * 8)   # no bit passes
    dead = full_sweeps(10, 31)
    dead[5] = np.ones((64, 32), dtype=int)                      # a bit that passes nowhere never holds it
    assert training.full_window_touch(dead)
    dead = full_sweeps(3, 28)
    dead[5] = np.ones((64, 32), dtype=int)                      # nor makes a touch of a run that does not
    assert not training.full_window_touch(dead)
    cut = full_sweeps(10, 31)
    cut[2] = np.ones((64, 32), dtype=int)
    cut[2][:40, 12:31] = 0                                      # a window never full (0..39): it never holds it
    assert training.full_window_touch(cut)
    full_elsewhere = full_sweeps(10, 31)
    full_elsewhere[6] = full_sweeps(8, 29)[0]                   # a full bit whose run ends at 29 holds it
    assert not training.full_window_touch(full_elsewhere)


def test_setting_choice_moves_while_the_run_touches_and_stops_at_the_last():
    tables = {0: full_sweeps(10, 31), 1: full_sweeps(2, 27), 2: full_sweeps(0, 25), 3: full_sweeps(5, 25)}
    asked = []

    def of(s):
        asked.append(s)
        return tables[s]
    assert training.setting_choice(of)[0] == 1 and asked == [0, 1]
    tables[1] = full_sweeps(0, 25)                              # the other order: touching 0, then 31
    assert training.setting_choice(of)[0] == 3
    tables = {s: full_sweeps(8, 31) for s in range(4)}
    assert training.setting_choice(lambda s: tables[s])[0] == 3


# ---- the lane's stimulus ----

def test_the_lane_stimulus_writes_the_setting_levels():
    text, _ = lane.stimulus(1.8, [32] * 8, 16, words=4, setting=2)
    assert "Vset0 sset0 0 0\n" in text and "Vset1 sset1 0 1.8\n" in text
    text, _ = lane.stimulus(1.8, [32] * 8, 16, words=4, setting=1)
    assert "Vset0 sset0 0 1.8\n" in text and "Vset1 sset1 0 0\n" in text
    assert ".param trim_setting=1" in text


@pytest.mark.parametrize("setting", [-1, 4, "1", None, 1.5])
def test_the_lane_stimulus_refuses_a_garbled_setting(setting):
    with pytest.raises(lane.LaneError):
        lane.stimulus(1.8, [32] * 8, 16, words=4, setting=setting)


def test_a_design_run_refuses_a_setting_out_of_range():
    assert lane.main(["--standins", "--trim", "5", "--vref", "32", "--setting", "4", "--out", "/nonexistent"]) != 0
