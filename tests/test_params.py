"""Tests of celsi.params: a good file loads; a missing, garbled or unphysical one raises ParamsError.

synthetic_document() builds a parameter document of known answers (an ideal line: a sharp step after
LINE_DELAY_S, no crosstalk, a linear DAC, a linear strobe trim); tests/test_model.py uses it too.
"""

import copy
import json

import numpy as np
import pytest

from celsi import params

DT = 5e-12                      # s, the step responses' grid
SPAN = 4.5e-9                   # s, their length
LINE_DELAY_S = 300e-12          # s, launch edge to the pad's step
PAD_LOW, PAD_HIGH = 0.82, 0.98  # V: 160 mV of swing about VTT = 0.9 V, inside the DAC's +-120 mV
VTT = 0.9


def synthetic_document(delay_s=LINE_DELAY_S, low=PAD_LOW, high=PAD_HIGH, gain=5.0, limit=2.0,
                       f3db_hz=20e9, clk_e0_s=0.6e-9, trim_step_s=15e-12, edge_s=0.0):
    """A parameter document with known answers (every SPEC name, units and runs filled in): the line
    steps by high - low at delay_s after its launch, or ramps linearly over edge_s from there."""
    t = np.arange(int(round(SPAN / DT))) * DT
    if edge_s > 0:
        step = (high - low) * np.clip((t - delay_s) / edge_s, 0.0, 1.0)
    else:
        step = np.where(t >= delay_s, high - low, 0.0)
    zero = np.zeros(t.size)
    codes = np.arange(32)
    clk_e = clk_e0_s + trim_step_s * codes
    values = {
        "step_dt_s": DT, "phase_edge_lag_s": 16e-12, "pad_low_v": low, "pad_high_v": high,
        "line_rise_step_v": step, "line_fall_step_v": step,
        "xtalk_a_rise_v": zero, "xtalk_a_fall_v": zero, "xtalk_b_rise_v": zero, "xtalk_b_fall_v": zero,
        "pa_gain": gain, "pa_limit_v": limit, "pa_f3db_hz": f3db_hz, "pa_delay_s": 0.0, "pa_offset_v": 0.0,
        "pa_fit_rms_v": 0.0, "sa_aperture_e_s": 0.0, "sa_aperture_o_s": 0.0,
        "sa_offset_e_v": 0.0, "sa_offset_o_v": 0.0,
        "dac_vref_v": VTT - 0.12 + 0.24 * np.arange(64) / 63,
        "stb_clk_e_s": clk_e, "stb_clk_o_s": clk_e + 500e-12,
        "stb_supply_sens_s_per_v": 0.0, "supply_noise_rms_v": 0.0, "jitter_rms_s": 0.0,
        "noise_in_rms_v": 0.0, "channel_loss_db": 2.5,
    }
    entries = {name: params.entry(value, params.SPEC[name].unit, "known answer of tests/test_params.py")
               for name, value in values.items()}
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd_v": 1.8, "temp_c": 25.0, "vtt_v": VTT}
    return params.document(corner, "tests/test_params.py synthetic_document()", entries)


def write(tmp_path, doc, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps(doc))
    return path


def test_a_good_file_loads_with_its_values(tmp_path):
    doc = synthetic_document()
    p = params.load(params.save(tmp_path / "good.json", doc))
    assert p["pad_high_v"] == pytest.approx(PAD_HIGH)
    assert p["dac_vref_v"].shape == (64,) and p["dac_vref_v"][0] == pytest.approx(VTT - 0.12)
    assert p.unit("stb_clk_e_s") == "s" and "tests/test_params.py" in p.run("pa_gain")
    assert p.corner["name"] == "tt_025C_1v80"


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "not json", '{"format": "celsi-model-params 1"}'])
def test_garbled_files_raise(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(params.ParamsError):
        params.load(path)


def mutated(change):
    doc = copy.deepcopy(synthetic_document())
    change(doc)
    return doc


@pytest.mark.parametrize("change, what", [
    (lambda d: d.update(format="celsi-model-params 0"), "unknown format"),
    (lambda d: d["parameters"].pop("pa_gain"), "missing name"),
    (lambda d: d["parameters"]["pa_gain"].update(unit="dB"), "wrong unit"),
    (lambda d: d["parameters"]["pad_low_v"].update(value=float("nan")), "non-finite value"),
    (lambda d: d["parameters"]["pad_low_v"].update(value="0.8"), "a string for a number"),
    (lambda d: d["parameters"]["pa_f3db_hz"].update(value=1e15), "out of range, high"),
    (lambda d: d["parameters"]["pa_gain"].update(value=0.5), "out of range, low"),
    (lambda d: d["parameters"]["dac_vref_v"].update(value=d["parameters"]["dac_vref_v"]["value"][:63]), "63 DAC codes"),
    (lambda d: d["parameters"]["stb_clk_e_s"].update(value=1e-9), "a scalar for a list"),
    (lambda d: d["parameters"]["pa_gain"].update(value=[5.0]), "a list for a scalar"),
    (lambda d: d["parameters"]["pa_gain"].update(run=""), "no run named"),
    (lambda d: d["parameters"]["pa_gain"].pop("run"), "no run key"),
    (lambda d: d["corner"].pop("vtt_v"), "corner without vtt"),
    (lambda d: d.update(generator=""), "no generator"),
    (lambda d: (d["parameters"]["pad_low_v"].update(value=1.0), d["parameters"]["pad_high_v"].update(value=0.8)),
     "levels swapped"),
    (lambda d: d["parameters"].update(extra={"value": float("inf"), "unit": "1", "run": "x"}), "an extra name, infinite"),
])
def test_a_bad_document_raises(tmp_path, change, what):
    doc = mutated(change)
    with pytest.raises(params.ParamsError):
        params.load(write(tmp_path, doc))
    with pytest.raises(params.ParamsError):
        params.save(tmp_path / "out.json", doc)


def test_an_extra_figure_with_unit_and_run_is_kept(tmp_path):
    doc = mutated(lambda d: d["parameters"].update(drv_source_up_ohm={"value": 301.0, "unit": "ohm", "run": "x"}))
    p = params.load(write(tmp_path, doc))
    assert p["drv_source_up_ohm"] == 301.0 and p.unit("drv_source_up_ohm") == "ohm"


@pytest.mark.parametrize("bad", [-0.01, 1.95])
def test_a_dac_output_outside_the_rails_is_refused(tmp_path, bad):
    """The DAC's string runs between vss and vdd (1.89 V at most): a value beyond either rail is no DAC's,
    while a wide span inside them (1.51 V at code 63) is a DAC's."""
    def at(value):
        def change(d):
            values = list(d["parameters"]["dac_vref_v"]["value"])
            values[63] = value
            d["parameters"]["dac_vref_v"].update(value=values)
        return change
    with pytest.raises(params.ParamsError):
        params.load(write(tmp_path, mutated(at(bad))))
    assert params.load(write(tmp_path, mutated(at(1.51))))["dac_vref_v"][63] == pytest.approx(1.51)
