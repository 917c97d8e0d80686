"""Known-answer tests of celsi.margins: the bathtub against closed forms, the opening, the worst bit and
the margin counts in both orders, the lane points' records, and missing or garbled inputs (which raise).

Closed forms: a two-level slicer input +-A with Gaussian noise sigma errs with Q(A / sigma) at every
phase; a ramp a phi through the threshold with noise sigma_n and Gaussian jitter sigma_j errs with
Q(a phi / sqrt(sigma_n^2 + a^2 sigma_j^2)) (the jitter maps through the ramp into a second Gaussian).
"""

import json
import math

import numpy as np
import pytest
from scipy.special import log_ndtr
from test_commands import command, listing, refused
from test_params import synthetic_document

from celsi import margins, model, params, training

LOG10 = math.log(10.0)


def log10_q(x):
    return log_ndtr(-np.asarray(x, dtype=float)) / LOG10


def two_level(n=40, a=0.1):
    sent = np.array([k % 2 for k in range(n)], dtype=np.uint8)
    samples = np.where(sent[:, None] == 1, a, -a) * np.ones((n, 30))
    return samples, sent


# ---- the bathtub -----------------------------------------------------------------------------------

def test_a_clean_two_level_signal_with_noise_gives_q_of_a_over_sigma_at_every_phase():
    samples, sent = two_level(a=0.1)
    rate = margins.bathtub(samples, sent, 0.0, 0.02, 0.0, 1e-12)
    assert rate == pytest.approx(np.full(30, log10_q(5.0)), rel=1e-9)       # Q(5) = 2.87e-7
    assert 10 ** rate[0] == pytest.approx(2.8665e-7, rel=1e-3)


def test_a_factor_of_two_in_noise_is_caught():
    samples, sent = two_level(a=0.1)
    double = margins.bathtub(samples, sent, 0.0, 0.04, 0.0, 1e-12)
    assert double == pytest.approx(np.full(30, log10_q(2.5)), rel=1e-9)
    assert abs(double[0] - log10_q(5.0)) > 1.0


def test_the_threshold_moves_each_level_by_its_sign():
    """theta = +20 mV: a sent 1 at +100 mV is 80 mV from it, a sent 0 at -100 mV 120 mV."""
    samples, sent = two_level(a=0.1)
    rate = margins.bathtub(samples, sent, 0.02, 0.02, 0.0, 1e-12)
    expected = math.log10(0.5 * (10 ** log10_q(4.0) + 10 ** log10_q(6.0)))
    assert rate[0] == pytest.approx(expected, rel=1e-9)
    flipped = margins.bathtub(samples, sent, -0.02, 0.02, 0.0, 1e-12)
    assert flipped[0] == pytest.approx(expected, rel=1e-9)                   # symmetric pattern
    ones = sent == 1
    up = margins.bathtub(samples[ones], sent[ones], 0.02, 0.02, 0.0, 1e-12)[0]
    down = margins.bathtub(samples[ones], sent[ones], -0.02, 0.02, 0.0, 1e-12)[0]
    assert up == pytest.approx(log10_q(4.0), rel=1e-9) and down == pytest.approx(log10_q(6.0), rel=1e-9)


def test_a_swapped_sign_errs_almost_always():
    samples, sent = two_level(a=0.1)
    rate = margins.bathtub(samples, 1 - sent, 0.0, 0.02, 0.0, 1e-12)
    assert 10 ** rate == pytest.approx(np.full(30, 1.0 - 10 ** log10_q(5.0)), rel=1e-9)


@pytest.mark.parametrize("sigma_j", [3e-12, 6e-12])
def test_a_ramp_with_noise_and_jitter_gives_the_combined_gaussian(sigma_j):
    """x = +-a phi (a sent 1 rising, a sent 0 falling through 0 at phi = 0), a = 5 mV/ps, sigma_n = 5 mV."""
    step = 0.5e-12
    phi = np.arange(-120e-12, 120e-12 + step / 2, step)
    a, sigma_n = 5e-3 / 1e-12, 5e-3
    sent = np.array([1, 0, 1, 1, 0], dtype=np.uint8)
    samples = np.where(sent[:, None] == 1, 1.0, -1.0) * a * phi[None, :]
    rate = margins.bathtub(samples, sent, 0.0, sigma_n, sigma_j, step)
    inside = np.abs(phi) <= 20e-12
    sigma = math.hypot(sigma_n, a * sigma_j)
    assert rate[inside] == pytest.approx(log10_q(a * phi[inside] / sigma), rel=2e-3, abs=1e-4)
    other = math.hypot(sigma_n, a * sigma_j * (2.0 if sigma_j < 5e-12 else 0.5))
    at = np.argmin(np.abs(phi - 15e-12))
    assert abs(rate[at] - log10_q(a * phi[at] / other)) > 1.0               # a factor of 2 in jitter shows


@pytest.mark.parametrize("change, what", [
    (dict(samples=None), "samples"),
    (dict(samples=np.array([[0.1, np.nan]])), "samples"),
    (dict(samples=np.ones(4)), "samples"),
    (dict(sent=np.array([1, 2])), "sent"),
    (dict(sent=np.array([1])), "sent"),
    (dict(sent=np.array([0.5, 1.0])), "sent"),
    (dict(threshold=np.array([0.0, 0.0, 0.0])), "threshold"),
    (dict(threshold=np.nan), "threshold"),
    (dict(noise=0.0), "noise"),
    (dict(noise=-1e-3), "noise"),
    (dict(jitter=-1e-12), "jitter"),
    (dict(jitter=float("nan")), "jitter"),
    (dict(step=0.0), "step"),
])
def test_a_missing_or_garbled_bathtub_input_raises(change, what):
    inputs = dict(samples=np.array([[0.1, 0.1], [-0.1, -0.1]]), sent=np.array([1, 0]), threshold=0.0,
                  noise=0.01, jitter=1e-12, step=1e-12) | change
    with pytest.raises(margins.MarginError, match=what):
        margins.bathtub(inputs["samples"], inputs["sent"], inputs["threshold"], inputs["noise"],
                        inputs["jitter"], inputs["step"])


# ---- the opening and the worst bit ---------------------------------------------------------------

PHI = np.arange(-200, 201) * 1e-12


def v_shape(left_slope, right_slope):
    """log10 rate = -24 + slope |phi| / ps on each side: crosses -12 at 12 / slope ps."""
    ps = PHI * 1e12
    return np.where(ps < 0, -24.0 - left_slope * ps, -24.0 + right_slope * ps)


def test_the_opening_of_a_v_shaped_bathtub_is_read_where_it_crosses_the_target():
    left, right = margins.opening(PHI, v_shape(0.1, 0.2), 10e-12)
    assert left == pytest.approx(-120e-12, abs=1e-15) and right == pytest.approx(60e-12, abs=1e-15)
    left, right = margins.opening(PHI, v_shape(0.2, 0.1), -10e-12, target_log10=-18.0)
    assert left == pytest.approx(-30e-12, abs=1e-15) and right == pytest.approx(60e-12, abs=1e-15)


def test_an_opening_that_is_closed_or_reaches_the_grid_raises():
    with pytest.raises(margins.MarginError, match="not below"):
        margins.opening(PHI, v_shape(0.1, 0.1), 150e-12)
    with pytest.raises(margins.MarginError, match="end of the phases"):
        margins.opening(PHI, v_shape(0.01, 0.1), 0.0)
    with pytest.raises(margins.MarginError, match="outside"):
        margins.opening(PHI, v_shape(0.1, 0.1), 300e-12)
    with pytest.raises(margins.MarginError):
        margins.opening(PHI[::-1], v_shape(0.1, 0.1), 0.0)
    with pytest.raises(margins.MarginError):
        margins.opening(PHI, v_shape(0.1, 0.1)[:-1], 0.0)


def test_the_worst_is_the_narrowest_opening_in_either_order():
    wide, narrow = (-120e-12, 120e-12), (-100e-12, 90e-12)
    assert margins.worst([wide, narrow]) == 1
    assert margins.worst([narrow, wide]) == 0
    assert margins.worst([wide, narrow, wide]) == 1


@pytest.mark.parametrize("openings", [[], None, [(0.0, 1e-12), None], [(1e-12, 0.0)], [(0.0, float("nan"))],
                                      [(0.0,)]])
def test_garbled_openings_raise(openings):
    with pytest.raises(margins.MarginError):
        margins.worst(openings)


# ---- the margin scan ---------------------------------------------------------------------------------

def sweep_with(*failures):
    s = np.zeros((64, 32), dtype=int)
    for v, d, count in failures:
        s[v, d] = count
    return s


def test_failing_bits_and_worst_errors_count_each_point_in_either_order():
    a, b = sweep_with((1, 2, 3)), sweep_with((1, 2, 5), (4, 4, 1))
    for sweeps in ([a, b], [b, a]):
        failing, worst = margins.failing_bits(sweeps), margins.worst_errors(sweeps)
        assert failing[1, 2] == 2 and failing[4, 4] == 1 and failing.sum() == 3
        assert worst[1, 2] == 5 and worst[4, 4] == 1 and worst.sum() == 6


@pytest.mark.parametrize("sweeps", [None, [], [np.zeros((64, 31))], [sweep_with((0, 0, -1))],
                                    [np.full((64, 32), np.nan)], [np.full((64, 32), 0.5)]])
def test_garbled_sweeps_raise(sweeps):
    with pytest.raises(margins.MarginError):
        margins.failing_bits(sweeps)
    with pytest.raises(margins.MarginError):
        margins.worst_errors(sweeps)


def test_edge_points_walk_from_the_trained_point_to_the_first_failure():
    s = sweep_with(*[(31, d, 2) for d in range(0, 3)], *[(0, d, 9) for d in range(0, 7)],
                   *[(63, d, 4) for d in range(25, 32)])
    s[63, :25] = 0
    s[63, 0:3] = 0
    assert margins.edge_points(s, 20, 31) == [("trained", 20, 31), ("edge", 3, 31), ("outside", 2, 31),
                                              ("inside", 5, 31), ("inside", 7, 31),
                                              ("edge", 7, 0), ("outside", 6, 0), ("edge", 24, 63),
                                              ("outside", 25, 63)]


def test_inside_points_stop_short_of_the_trained_point_on_either_side():
    """Failures below delay 16 at Vref 31: edge 16, inside 18 only (20 is the trained code). Failures
    above 23 at Vref 40: the walk goes up from 20 (none below), edge 23, inside 21 only."""
    low = sweep_with(*[(31, d, 1) for d in range(16)])
    low[0, :] = 1
    low[63, :] = 1
    assert margins.edge_points(low, 20, 31) == [("trained", 20, 31), ("edge", 16, 31), ("outside", 15, 31),
                                                ("inside", 18, 31)]
    high = sweep_with(*[(40, d, 1) for d in range(24, 32)])
    high[0, :] = 1
    high[63, :] = 1
    assert margins.edge_points(high, 20, 40) == [("trained", 20, 40), ("edge", 23, 40), ("outside", 24, 40),
                                                 ("inside", 21, 40)]


def test_edge_points_refuse_a_failing_trained_point_or_a_code_out_of_range():
    s = sweep_with((31, 20, 1))
    with pytest.raises(margins.MarginError, match="fails"):
        margins.edge_points(s, 20, 31)
    for delay, vref in ((32, 31), (20, 64), (-1, 31), (20.0, 31), (True, 31)):
        with pytest.raises(margins.MarginError):
            margins.edge_points(s, delay, vref)


# ---- the bathtub of the model ------------------------------------------------------------------

def test_the_models_bathtub_opens_between_the_eyes_edges_of_a_pure_delay_line():
    """The synthetic line steps 300 ps after each launch; with a 20 GHz preamp the slicer input crosses 0
    at the model's crossing_s: the bathtub's walls sit there and one UI later (1 ps of noise a side), and
    the trained instants are the model's own."""
    doc = synthetic_document()
    doc["parameters"]["noise_in_rms_v"]["value"] = 1e-3
    doc["parameters"]["jitter_rms_s"]["value"] = 1e-12
    m = model.LinkModel(params.Params(doc))
    phases = np.arange(m.crossing_s - 100e-12, m.crossing_s + 600e-12, 0.5e-12)
    rate, instants = margins.model_bathtub(m, 0, 32, 10, phases)
    left, right = margins.opening(phases, rate, instants["e"])
    assert left == pytest.approx(m.crossing_s, abs=8e-12)
    assert right - left == pytest.approx(500e-12, abs=16e-12)
    assert instants["e"] == pytest.approx(m.sampling_instant_s(0, "e", 10), abs=1e-15)
    assert instants["o"] == pytest.approx(m.sampling_instant_s(0, "o", 10), abs=1e-15)
    mid = np.argmin(np.abs(phases - (left + right) / 2))
    assert rate[mid] < -30


def test_the_models_bathtub_refuses_an_uneven_grid():
    m = model.LinkModel(params.Params(synthetic_document()))
    with pytest.raises(margins.MarginError):
        margins.model_bathtub(m, 0, 32, 10, np.array([0.0, 1e-12, 3e-12]))


# ---- the lane points' records -----------------------------------------------------------------------

def write_point(folder, **change):
    folder.mkdir(parents=True, exist_ok=True)
    record = {"bit": 0, "delay_code": 1, "vref_code": 31, "bit_errors": 2, "bits_checked": 128,
              "bits_simulated": 152} | change
    (folder / margins.POINT_FILE).write_text(json.dumps(record))
    return record


def test_a_point_reads_back_its_counts(tmp_path):
    record = write_point(tmp_path / "p")
    assert margins.read_point(tmp_path / "p") == record


@pytest.mark.parametrize("change", [dict(bit_errors=200), dict(bits_checked=0), dict(bit_errors=-1),
                                    dict(bit_errors=1.5), dict(delay_code=32), dict(vref_code=64),
                                    dict(bit_errors=True), dict(bits_checked=None)])
def test_a_garbled_point_raises(tmp_path, change):
    write_point(tmp_path / "p", **change)
    with pytest.raises(margins.MarginError):
        margins.read_point(tmp_path / "p")


def test_a_missing_or_unreadable_point_raises(tmp_path):
    with pytest.raises(margins.MarginError, match="did not run"):
        margins.read_point(tmp_path / "absent")
    (tmp_path / "p").mkdir()
    (tmp_path / "p" / margins.POINT_FILE).write_text("{not json")
    with pytest.raises(margins.MarginError, match="garbled"):
        margins.read_point(tmp_path / "p")


# ---- the command -----------------------------------------------------------------------------------

# a blocks run as make margins names it, by its command and commit
RUN = ["--run", "signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80 at commit 0123456789ab"]


def test_the_command_refuses_a_missing_or_incomplete_blocks_run_and_writes_nothing(tmp_path):
    out = tmp_path / "img"
    refused(command("margins", "plot", "--blocks", tmp_path / "absent", "--out", out, *RUN), "no parameter file")
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "params.json").write_text(json.dumps(synthetic_document()))
    refused(command("margins", "plot", "--blocks", blocks, "--out", out, *RUN), "training.json")
    (blocks / "training.json").write_text(json.dumps({"delay_code": 10}))
    refused(command("margins", "points", "--blocks", blocks, "--out", tmp_path / "points"), "garbled")
    assert listing(out) is None and listing(tmp_path / "points") is None


def test_the_command_refuses_a_plot_whose_lane_points_did_not_run(tmp_path):
    """A blocks run of the synthetic model with its own sweep's codes, but no lane point: refused."""
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    doc = synthetic_document()
    doc["parameters"]["noise_in_rms_v"]["value"] = 1e-3
    (blocks / "params.json").write_text(json.dumps(doc))
    sweeps = training.model_sweeps(model.LinkModel(params.Params(doc)))
    centre, _, _ = training.delay_centre(sweeps)
    delay = int(centre)
    vrefs = [int(training.vref_centre(s, delay)) for s in sweeps]
    trained = training.training_errors(delay, vrefs, sweeps)
    (blocks / "training.json").write_text(json.dumps({"delay_code": delay, "vref_codes": vrefs,
                                                      "delay_centre": trained["delay_centre"],
                                                      "vref_centres": trained["vref_centres"]}))
    out = tmp_path / "img"
    refused(command("margins", "plot", "--blocks", blocks, "--points", tmp_path / "points", "--out", out, *RUN),
            "did not run")
    assert listing(out) is None


def synthetic_blocks(folder):
    """A blocks run of the synthetic model at tt_025C_1v80, trained on its own sweep's centres, with the
    header and cells that the points read (a nokit cell: no point runs here)."""
    from test_commands import header_text
    folder.mkdir(parents=True)
    doc = synthetic_document()
    doc["parameters"]["noise_in_rms_v"]["value"] = 1e-3
    (folder / "params.json").write_text(json.dumps(doc))
    sweeps = training.model_sweeps(model.LinkModel(params.Params(doc)))
    delay = int(training.delay_centre(sweeps)[0])
    vrefs = [int(training.vref_centre(s, delay)) for s in sweeps]
    trained = training.training_errors(delay, vrefs, sweeps)
    (folder / "training.json").write_text(json.dumps({"delay_code": delay, "vref_codes": vrefs,
                                                      "delay_centre": trained["delay_centre"],
                                                      "vref_centres": trained["vref_centres"]}))
    (folder / "header.spice").write_text(header_text("tt_025C_1v80", named=True))
    (folder / "cells.spice").write_text(".subckt nokit_cell a b\nr1 a b 1k\n.ends nokit_cell\n")
    return folder


@pytest.mark.parametrize("action", ["points", "plot"])
@pytest.mark.parametrize("where", ["the folder", "its parent"])
def test_the_command_refuses_an_out_that_is_a_file_in_one_line(action, where, tmp_path):
    """--out naming a file (or a folder under a file): refused in one line that says so, not the system's
    errno, before any point runs; the file is left as it was."""
    blocks = synthetic_blocks(tmp_path / "blocks")
    stray = tmp_path / "a_file"
    stray.write_text("a file in place of the folder\n")
    out = stray if where == "the folder" else stray / "margins"
    more = RUN if action == "plot" else []
    line = refused(command("margins", action, "--blocks", blocks, "--points", tmp_path / "points", "--out", out,
                           *more), "margins:", f"--out {out}", "is a file, not a folder")
    assert "Errno" not in line and (f"its parent {stray}" in line) == (where == "its parent")
    assert stray.read_text() == "a file in place of the folder\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a_file", "blocks"]


def test_need_folder_takes_a_folder_or_a_path_not_there_yet(tmp_path):
    assert margins.need_folder(tmp_path, "--out") == tmp_path
    assert margins.need_folder(tmp_path / "new" / "deeper", "--out") == tmp_path / "new" / "deeper"
    (tmp_path / "f").write_text("x")
    with pytest.raises(margins.MarginError, match="is a file, not a folder"):
        margins.need_folder(tmp_path / "f" / "deeper", "--out")
