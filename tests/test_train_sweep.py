"""Tests of celsi.train_sweep: the classification of a case (known answers for within a step, flagged and
wrong, the edges at exactly 1 and 2 steps, garbled results raising), the draw (a fixed seed gives the
same case, the spread scales as asked), the offset run's spread (known figures, garbled runs raising),
the summary's counts, a crash that makes the sweep fail, and one case trained in Icarus on the committed
parameter file, then reused from its record."""

import copy
import json
import math

import numpy as np
import pytest

from celsi import train_sweep as ts

ROOT = ts.ROOT
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def result(delay=0.5, vref=0.5, loops=(), bits=(), no_common=False, eye_cut=False, left_out=(), setting=0,
           sweep_setting=0):
    """A training result in celsi.training.train's layout, with the given errors, flags and settings."""
    return {"setting": setting, "sweep_setting": sweep_setting, "delay_code": 20, "delay_centre": 20 + delay, "vref_codes": [31] * 8, "vref_centres": [31.5] * 8,
            "training_delay_error_steps": delay, "training_vref_error_steps": vref,
            "timeouts": {"delay_loop": "delay_loop" in loops, "vref_loop": "vref_loop" in loops,
                         "align_loop": "align_loop" in loops, "bits": [i in bits for i in range(8)]},
            "no_common": no_common, "eye_cut": eye_cut, "left_out": list(left_out),
            "min_window": [64] * 32, "best_run": {"start": 12, "length": 20, "min_window": 64},
            "word_clocks": 2353, "word_latency_cycles": 4, "prbs": {"checker_errors": [0] * 8}}


# ---- classification ---------------------------------------------------------------------------

def test_within_a_step_known_answers_and_the_edge_at_one_step():
    assert ts.classify(result(0, 0)) == ("within", [])
    assert ts.classify(result(0.5, 0.5)) == ("within", [])
    assert ts.classify(result(1, 1)) == ("within", [])          # exactly one step is within


@pytest.mark.parametrize("delay, vref", [(1.5, 0), (0, 1.5), (2, 0), (0, 2), (2, 2), (64, 0.5)])
def test_more_than_a_step_unflagged_is_wrong(delay, vref):
    category, reasons = ts.classify(result(delay, vref))
    assert category == "wrong"
    assert ("delay" in " ".join(reasons)) == (delay > 1)
    assert ("Vref" in " ".join(reasons)) == (vref > 1)


def test_two_steps_is_wrong_and_names_its_figure():
    assert ts.classify(result(2, 0.5))[1] == ["delay 2 steps from the sweep's centre"]
    assert ts.classify(result(0.5, 2))[1] == ["a bit's Vref 2 steps from the sweep's centre"]


@pytest.mark.parametrize("flags, name", [
    ({"loops": ("delay_loop",)}, "delay_loop"), ({"loops": ("vref_loop",)}, "vref_loop"),
    ({"loops": ("align_loop",)}, "align_loop"), ({"bits": (3,)}, "bit 3"), ({"bits": (7,)}, "bit 7"),
    ({"no_common": True}, "no common eye")])
def test_each_counted_flag_makes_a_flagged_case_whatever_its_errors(flags, name):
    for delay in (0, 2, 15.5):
        category, reasons = ts.classify(result(delay, 0.5, **flags))
        assert category == "flagged" and reasons == [f"flagged: {name}"]


def test_flags_listed_in_order():
    assert ts.flags_of(result(loops=("vref_loop", "delay_loop"), bits=(5, 1), no_common=True)) == \
        ["delay_loop", "vref_loop", "bit 1", "bit 5", "no common eye"]


def test_eye_cut_is_not_a_counted_flag():
    assert ts.classify(result(0.5, 0.5, eye_cut=True)) == ("within", [])
    assert ts.classify(result(2, 0.5, eye_cut=True))[0] == "wrong"


def test_another_setting_than_the_rules_is_wrong_in_both_orders():
    """Trained at setting 1 where the sweep's rule gives 0, and at 0 where it gives 1: wrong, with codes
    within a step of that setting's sweep; the same setting on both sides is within; flagged stays flagged."""
    for setting, rule in ((1, 0), (0, 1), (3, 2)):
        category, reasons = ts.classify(result(0, 0, setting=setting, sweep_setting=rule))
        assert category == "wrong" and reasons == [f"setting {setting}, the sweep's rule gives {rule}"]
    assert ts.classify(result(0, 0, setting=2, sweep_setting=2)) == ("within", [])
    assert ts.classify(result(0, 0, setting=1, sweep_setting=0, bits=(2,)))[0] == "flagged"


@pytest.mark.parametrize("name, value", [("setting", None), ("setting", 4), ("sweep_setting", -1),
                                         ("sweep_setting", True), ("setting", "1")])
def test_a_missing_or_garbled_setting_raises(name, value):
    r = result()
    r[name] = value
    with pytest.raises(ts.SweepError):
        ts.classify(r)
    del r[name]
    with pytest.raises(ts.SweepError):
        ts.classify(r)


def test_a_bit_left_out_of_the_sweep_unflagged_is_wrong_and_flagged_is_flagged():
    category, reasons = ts.classify(result(0, 0, left_out=[4]))
    assert category == "wrong" and "bits [4] left out of the sweep" in reasons[0]
    assert ts.classify(result(0, 0, bits=(4,), left_out=[4]))[0] == "flagged"


def _garble(path, value):
    r = result()
    where = r
    for key in path[:-1]:
        where = where[key]
    if value is KeyError:
        del where[path[-1]]
    else:
        where[path[-1]] = value
    return r


@pytest.mark.parametrize("path, value", [
    (("training_delay_error_steps",), KeyError), (("training_vref_error_steps",), None),
    (("training_delay_error_steps",), float("nan")), (("training_vref_error_steps",), -0.5),
    (("training_delay_error_steps",), "1"), (("training_vref_error_steps",), True),
    (("timeouts",), KeyError), (("timeouts", "vref_loop"), KeyError), (("timeouts", "delay_loop"), 0),
    (("timeouts", "bits"), [False] * 7), (("timeouts", "bits"), [0] * 8), (("no_common",), KeyError),
    (("eye_cut",), None), (("left_out",), KeyError), (("left_out",), [9])])
def test_a_missing_or_garbled_result_raises(path, value):
    with pytest.raises(ts.SweepError):
        ts.classify(_garble(path, value))


def test_no_result_raises():
    for bad in (None, [], "within"):
        with pytest.raises(ts.SweepError):
            ts.classify(bad)


# ---- the draw ---------------------------------------------------------------------------------

def test_a_fixed_seed_gives_the_same_case_and_seeds_differ():
    a, b = ts.draw_case(7, 5e-3, 10e-12), ts.draw_case(7, 5e-3, 10e-12)
    assert a == b and a["seed"] == 7
    c = ts.draw_case(8, 5e-3, 10e-12)
    assert c["offsets_v"] != a["offsets_v"] and c["skews_s"] != a["skews_s"]
    assert [case["seed"] for case in ts.draw_cases(3, 4, 5e-3, 10e-12)] == [3, 4, 5, 6]
    assert ts.draw_cases(3, 4, 5e-3, 10e-12)[2] == ts.draw_case(5, 5e-3, 10e-12)


def test_the_draw_is_numpys_default_rng_offsets_then_skews():
    rng = np.random.default_rng(11)
    offsets, skews = rng.normal(0, 1, 8), rng.normal(0, 1, 8)
    assert np.all(np.abs(skews) < 3)                                # no clipping in this draw
    case = ts.draw_case(11, 4e-3, 20e-12)
    assert np.allclose(case["offsets_v"], offsets * 4e-3, rtol=1e-15, atol=0)
    assert np.allclose(case["skews_s"], skews * 20e-12, rtol=1e-15, atol=0)


def test_the_skew_is_clipped_at_its_bound_and_the_offset_is_not():
    cases = ts.draw_cases(1, 500, 5e-3, 10e-12)                     # 4000 draws: about 11 beyond 3 sigma
    skews = np.array([c["skews_s"] for c in cases]).ravel()
    offsets = np.array([c["offsets_v"] for c in cases]).ravel()
    assert np.max(np.abs(skews)) == pytest.approx(30e-12, rel=1e-12)
    assert np.sum(np.isclose(np.abs(skews), 30e-12, rtol=1e-12)) >= 3
    assert np.max(np.abs(offsets)) > 15e-3                          # the offset is drawn unbounded
    tight = ts.draw_cases(1, 500, 5e-3, 10e-12, skew_bound_sigmas=1.0)
    assert np.max(np.abs([c["skews_s"] for c in tight])) == pytest.approx(10e-12, rel=1e-12)
    raw = np.random.default_rng(17)
    raw.normal(0, 1, 8)
    expected = np.clip(raw.normal(0, 1, 8), -1, 1) * 10e-12
    assert np.allclose(ts.draw_case(17, 5e-3, 10e-12, skew_bound_sigmas=1.0)["skews_s"], expected, rtol=1e-15, atol=0)


def test_the_spread_scales_as_asked():
    base = ts.draw_case(5, 5e-3, 10e-12)
    double = ts.draw_case(5, 10e-3, 10e-12)
    assert np.allclose(double["offsets_v"], 2 * np.array(base["offsets_v"]))
    assert double["skews_s"] == base["skews_s"]                    # the skews do not move with the offset
    wide = ts.draw_case(5, 5e-3, 30e-12)
    assert np.allclose(wide["skews_s"], 3 * np.array(base["skews_s"])) and wide["offsets_v"] == base["offsets_v"]
    assert ts.draw_case(5, 0.0, 0.0)["offsets_v"] == [0.0] * 8
    cases = ts.draw_cases(1, 400, 5e-3, 10e-12)
    offsets = np.array([c["offsets_v"] for c in cases]).ravel()
    skews = np.array([c["skews_s"] for c in cases]).ravel()
    assert abs(offsets.std() / 5e-3 - 1) < 0.05 and abs(skews.std() / 10e-12 - 1) < 0.05   # 3 sigma clips little
    assert abs(offsets.mean()) < 0.3e-3 and abs(skews.mean()) < 0.6e-12


@pytest.mark.parametrize("args", [(-1, 5e-3, 1e-11), (True, 5e-3, 1e-11), (1.5, 5e-3, 1e-11),
                                  (1, -5e-3, 1e-11), (1, float("nan"), 1e-11), (1, 5e-3, None),
                                  (1, 5e-3, float("inf")), (1, "5e-3", 1e-11), (1, 5e-3, 1e-11, -1.0)])
def test_a_garbled_draw_raises(args):
    with pytest.raises(ts.SweepError):
        ts.draw_case(*args)


def test_a_garbled_case_count_raises():
    for count in (0, -3, 2.0, None):
        with pytest.raises(ts.SweepError):
            ts.draw_cases(1, count, 5e-3, 1e-11)


# ---- the offset run's spread ------------------------------------------------------------------

def offset_run(folder, figures, corner="tt_025C_1v80"):
    """Sample folders C_sample_N with run.log holding the deck's two signed figures."""
    for n, (e, o) in enumerate(figures, start=1):
        sample = folder / f"{corner}_sample_{n}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"Circuit: offset\nofs = 3\noffset_mv = {abs(e)}\noffset_mv = {abs(o)}\n"
                                        f"offset_e_mv = {e}\noffset_o_mv = {o}\n")
    return folder


def test_offset_spread_known_answer(tmp_path):
    # E: 1, 3, 5 (mean 3, sd 2); O: 2, 4, 6 (mean 4, sd 2); pooled 1..6: mean 3.5, sd sqrt(3.5)
    spread = ts.offset_spread(offset_run(tmp_path, [(1, 2), (3, 4), (5, 6)]))
    assert spread["samples"] == 3
    assert spread["e"] == {"mean_mv": 3.0, "sigma_mv": 2.0}
    assert spread["o"] == {"mean_mv": 4.0, "sigma_mv": 2.0}
    assert spread["mean_mv"] == 3.5 and math.isclose(spread["sigma_mv"], math.sqrt(3.5))
    assert spread["worst_abs_mv"] == 6 and spread["worst"] == [3, "o"]


def test_offset_spread_worst_is_the_largest_magnitude_in_both_orders(tmp_path):
    a = ts.offset_spread(offset_run(tmp_path / "a", [(-9.5, 2), (3, 8)]))
    b = ts.offset_spread(offset_run(tmp_path / "b", [(3, 8), (2, -9.5)]))
    assert a["worst_abs_mv"] == b["worst_abs_mv"] == 9.5
    assert a["worst"] == [1, "e"] and b["worst"] == [2, "o"]
    assert math.isclose(a["sigma_mv"], b["sigma_mv"])              # the same four values


def test_offset_spread_sorts_samples_by_number(tmp_path):
    spread = ts.offset_spread(offset_run(tmp_path, [(float(n), 0.0) for n in range(1, 12)]))
    assert [row[0] for row in spread["figures"]] == list(range(1, 12))


@pytest.mark.parametrize("garble", ["no log", "no figure", "twice", "not a number", "nan", "no offset found"])
def test_a_garbled_offset_run_raises(tmp_path, garble):
    offset_run(tmp_path, [(1, 2), (3, 4), (5, 6)])
    log = tmp_path / "tt_025C_1v80_sample_2" / "run.log"
    text = log.read_text()
    if garble == "no log":
        log.unlink()
    elif garble == "no figure":
        log.write_text(text.replace("offset_o_mv = 4\n", ""))
    elif garble == "twice":
        log.write_text(text + "offset_e_mv = 3\n")
    elif garble == "not a number":
        log.write_text(text.replace("offset_e_mv = 3", "offset_e_mv = 3,1"))
    elif garble == "nan":
        log.write_text(text.replace("offset_e_mv = 3", "offset_e_mv = nan"))
    else:
        log.write_text(text.replace("offset_e_mv = 3", "offset_e_mv = 1000"))
    with pytest.raises(ts.SweepError):
        ts.offset_spread(tmp_path)


def test_an_offset_run_without_samples_raises(tmp_path):
    with pytest.raises(ts.SweepError):
        ts.offset_spread(tmp_path / "absent")
    with pytest.raises(ts.SweepError):
        ts.offset_spread(tmp_path)                                   # an empty folder
    offset_run(tmp_path, [(1, 2)], corner="ss_125C_1v71")
    with pytest.raises(ts.SweepError):
        ts.offset_spread(tmp_path)                                   # no sample of tt
    offset_run(tmp_path / "one", [(1, 2)])
    with pytest.raises(ts.SweepError):
        ts.offset_spread(tmp_path / "one")                           # one sample has no spread


# ---- the summary ------------------------------------------------------------------------------

def records_of(results):
    case = {"seed": 0, "offsets_v": [0.0] * 8, "skews_s": [0.0] * 8}
    return [ts.record_of(dict(case, seed=k + 1), r, "ab" * 32, 1.0 + k, 2.0) for k, r in enumerate(results)]


def test_summary_counts_and_worst_in_both_orders():
    results = [result(0.5, 0.5, eye_cut=True), result(2, 0.5), result(15, 3, bits=(2,)), result(1, 1.5, eye_cut=True)]
    for order in (results, results[::-1]):
        summary = ts.summarize(records_of(order), [{"seed": 9, "message": "x"}], {})
        assert summary["counts"] == {"within": 1, "flagged": 1, "wrong": 2, "crashed": 1, "cases": 5,
                                     "eye_cut": 2, "eye_cut_within": 1}
        # the flagged case's 15 steps are not an unflagged worst
        assert summary["worst_unflagged"] == {"delay_error_steps": 2, "vref_error_steps": 1.5}
        assert [r["seed"] for r in summary["records"]] == sorted(r["seed"] for r in summary["records"])


def test_summary_table_lists_every_case_that_is_not_within(tmp_path):
    settings = {"corner": "tt_025C_1v80", "params": "p.json", "params_sha256": "ab" * 32, "first_seed": 1,
                "cases": 3, "offset_sigma_mv": 5.0, "skew_sigma_ps": 10.0, "skew_bound_sigmas": 3.0, "jobs": 3,
                "wall_s": 60.0}
    summary = ts.summarize(records_of([result(), result(2, 0.5), result(0, 0, no_common=True)]),
                           [{"seed": 4, "message": "TrainingError: boom"}], settings)
    ts.write_summary(tmp_path, summary)
    table = (tmp_path / "summary.md").read_text()
    assert "| 1 | 1 | 1 | 1 | 0 (0) |" in table
    assert "- seed 2: wrong: delay 2 steps" in table and "- seed 3: flagged: flagged: no common eye" in table
    assert "- seed 4: crashed: TrainingError: boom" in table and "- seed 1:" not in table
    assert json.loads((tmp_path / "summary.json").read_text())["counts"]["crashed"] == 1


# ---- the sweep: a crash, and one case in Icarus -----------------------------------------------

def settings_for(cases):
    return {"params": str(PARAMS), "corner": "tt_025C_1v80", "cases": cases, "first_seed": 1, "jobs": 1,
            "offset_sigma_mv": 5.0, "skew_sigma_ps": 10.0, "skew_bound_sigmas": 3.0}


def test_a_crashing_case_is_recorded_and_not_flagged(tmp_path):
    # seven offsets: celsi.training.train refuses the case before any Icarus run
    bad = {"seed": 1, "offsets_v": [0.0] * 7, "skews_s": [0.0] * 8}
    summary = ts.sweep(PARAMS, tmp_path, [bad], 1, settings_for(1), log=lambda line: None)
    assert summary["counts"]["crashed"] == 1 and summary["counts"]["flagged"] == 0
    assert "offsets_v" in summary["crashes"][0]["message"]
    assert json.loads((tmp_path / "summary.json").read_text())["counts"]["crashed"] == 1


def test_the_command_exits_1_on_a_crash_after_writing_its_summary(tmp_path, monkeypatch):
    monkeypatch.setattr(ts, "draw_cases", lambda *args: [{"seed": 1, "offsets_v": [0.0] * 7, "skews_s": [0.0] * 8}])
    assert ts.main(["--params", str(PARAMS), "--out", str(tmp_path), "--cases", "1", "--jobs", "1"]) == 1
    assert json.loads((tmp_path / "summary.json").read_text())["counts"] == \
        {"within": 0, "flagged": 0, "wrong": 0, "crashed": 1, "cases": 1, "eye_cut": 0, "eye_cut_within": 0}


def test_one_case_in_icarus_then_reused_from_its_record(tmp_path):
    case = ts.draw_case(1, 5e-3, 10e-12)
    summary = ts.sweep(PARAMS, tmp_path, [case], 1, settings_for(1), log=lambda line: None)
    assert summary["counts"]["crashed"] == 0, summary["crashes"]
    record = summary["records"][0]
    assert record["class"] in ts.CLASSES and record["seed"] == 1
    assert record["offsets_v"] == case["offsets_v"] and len(record["vref_codes"]) == 8
    assert 0 <= record["delay_code"] < 32 and record["word_clocks"] <= 4000
    assert (tmp_path / "cases" / "seed_0001" / "record.json").is_file()
    lines = []
    again = ts.sweep(PARAMS, tmp_path, [case], 1, settings_for(1), log=lines.append)
    assert "1 from earlier records, 0 to run" in lines[0]
    assert again["records"][0] == record
    other = copy.deepcopy(case)
    other["skews_s"][0] += 1e-12
    assert ts.stored_record(tmp_path, other, record["params_sha256"]) is None     # a changed draw is rerun
    assert ts.stored_record(tmp_path, case, "0" * 64) is None                     # so is another parameter file
    assert record["setting"] in range(4) and record["sweep_setting"] in range(4)
    path = tmp_path / "cases" / "seed_0001" / "record.json"
    older = json.loads(path.read_text())
    del older["sweep_setting"]                   # a record from before the setting was judged
    path.write_text(json.dumps(older))
    assert ts.stored_record(tmp_path, case, record["params_sha256"]) is None
