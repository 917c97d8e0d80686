"""celsi.aperture: each slicer's lag from a sa_aperture record, on synthetic records of known answer."""

import numpy as np
import pytest

from celsi import aperture
from aperture_records import ANCHOR, READOUT_S, VDD, gaussian, record, records, skewed

def expected_centroid(sens, shift=0.4e-12):
    """The trapezoid centroid of sens sampled at the offsets less shift (the clock 0.4 ps late, so the
    pulses stand 0.4 ps earlier against it)."""
    tau = np.array(aperture.OFFSETS_S) - shift
    s = sens(tau)
    return float(np.trapezoid(tau * s, tau) / np.trapezoid(s, tau))


def test_a_symmetric_sensitivity_gives_its_centre():
    found = aperture.lags(records(gaussian(35e-12, 15e-12)), VDD)
    for slicer in "eo":
        lag, readout = found[slicer][0], found[slicer][1]
        assert lag == pytest.approx(35e-12, abs=0.2e-12)
        assert readout == pytest.approx(READOUT_S, abs=0.1e-12)


def test_an_asymmetric_sensitivity_gives_its_centroid_not_its_peak():
    lag = aperture.lags(records(skewed), VDD)["e"][0]
    assert lag == pytest.approx(expected_centroid(skewed), abs=0.1e-12)
    # the peak is at 10 ps; the centroid near 30 ps
    assert 25e-12 < lag < 32e-12


def test_a_factor_of_two_in_the_lag_is_seen():
    short = aperture.lags(records(gaussian(20e-12, 12e-12)), VDD)["e"][0]
    long = aperture.lags(records(gaussian(40e-12, 12e-12)), VDD)["e"][0]
    assert long - short == pytest.approx(20e-12, abs=0.3e-12)
    assert long / short == pytest.approx(40.0 / 20.0, rel=0.05)


def test_the_lag_does_not_depend_on_the_sensitivitys_scale():
    one = aperture.lags(records(gaussian(35e-12, 15e-12), scale=1e6), VDD)["o"][0]
    two = aperture.lags(records(gaussian(35e-12, 15e-12), scale=2e6), VDD)["o"][0]
    assert one == pytest.approx(two, abs=1e-15)


def test_a_swapped_sign_fails():
    with pytest.raises(aperture.ApertureError, match="not positive"):
        aperture.lags(records(gaussian(35e-12, 15e-12), sign=-1.0), VDD)


def test_a_swapped_edge_fails():
    """Pulses placed on the clock's falling edge (the clock's rise half a period away) find no rise near
    their anchor."""
    late = [(data, {slicer: value + aperture.PERIOD_S / 2 for slicer, value in anchors.items()})
            for data, anchors in records(gaussian(35e-12, 15e-12))]
    with pytest.raises(aperture.ApertureError, match="no clock rise"):
        aperture.lags(late, VDD)


def test_each_part_takes_its_own_offsets():
    """Each run prints its part; runs in another order, or a part missing, fail."""
    aperture.check_parts([0.0, 1.0])
    for printed in ([1, 0], [0], [0, 0], [0, 1, 2]):
        with pytest.raises(aperture.ApertureError, match="printed parts"):
            aperture.check_parts(printed)
    parts = records(skewed)
    assert aperture.lags(parts, VDD)["e"][0] == pytest.approx(expected_centroid(skewed), abs=0.1e-12)
    with pytest.raises(aperture.ApertureError, match="2 parts"):
        aperture.lags(parts[:1], VDD)
    with pytest.raises(aperture.ApertureError, match="no part"):
        aperture.schedule(2)


def test_a_window_that_cuts_the_sensitivity_fails():
    with pytest.raises(aperture.ApertureError, match="window cuts"):
        aperture.lags(records(gaussian(150e-12, 20e-12)), VDD)


def test_a_spreading_baseline_fails():
    with pytest.raises(aperture.ApertureError, match="spread"):
        aperture.lags(records(gaussian(35e-12, 15e-12), spread=2e-3), VDD)


def test_a_decision_that_flips_or_leaves_the_linear_region_fails():
    with pytest.raises(aperture.ApertureError, match="same way"):
        aperture.lags(records(gaussian(35e-12, 15e-12), scale=3e12), VDD)
    with pytest.raises(aperture.ApertureError, match="linear"):
        aperture.lags(records(gaussian(35e-12, 15e-12), base=-0.25), VDD)
    # a pulse that moves Y by most of the baseline, the same way and in the linear region, is read
    lag = aperture.lags(records(gaussian(35e-12, 15e-12), scale=0.03 / (aperture.PULSE_V * aperture.pulse_width_s())), VDD)["e"][0]
    assert lag == pytest.approx(35e-12, abs=0.2e-12)


def test_a_missing_vector_or_anchor_fails():
    parts = records(gaussian(35e-12, 15e-12))
    short = [(record(gaussian(35e-12, 15e-12), 0, slicers=("e",)), dict(ANCHOR)), parts[1]]
    with pytest.raises(aperture.ApertureError, match="part 0: the record lacks"):
        aperture.lags(short, VDD)
    with pytest.raises(aperture.ApertureError, match="part 1: no anchor"):
        aperture.lags([parts[0], (parts[1][0], {"e": ANCHOR["e"]})], VDD)


def test_a_garbled_record_fails():
    parts = records(gaussian(35e-12, 15e-12))
    parts[0][0]["v(sa_xp_e)"] = parts[0][0]["v(sa_xp_e)"][:-5]
    with pytest.raises(aperture.ApertureError, match="unequal"):
        aperture.lags(parts, VDD)
    parts = records(gaussian(35e-12, 15e-12))
    parts[1][0]["v(sa_xn_o)"][100] = np.nan
    with pytest.raises(aperture.ApertureError, match="non-finite"):
        aperture.lags(parts, VDD)


@pytest.mark.parametrize("taus, values, match", [
    ([0, 1, 2, 3], [0, 1, 1, 0], "five"),
    ([0, 1, 2, 3, 3], [0, 1, 2, 1, 0], "rise"),
    ([0, 1, 2, 3, 4], [0, 1, np.inf, 1, 0], "finite"),
    ([0, 1, 2, 3, 4], [0.5, 1, 2, 1, 0], "window"),
])
def test_centroid_refuses_a_bad_sensitivity(taus, values, match):
    with pytest.raises(aperture.ApertureError, match=match):
        aperture.centroid(taus, values)


def test_centroid_known_answer():
    taus = np.arange(0, 11.0)
    values = np.array([0, 0, 1, 2, 3, 2, 1, 0, 0, 0, 0], float)
    assert aperture.centroid(taus, values) == pytest.approx(4.0)
    skew = np.array([0, 0, 4, 2, 1, 0, 0, 0, 0, 0, 0], float)
    assert aperture.centroid(taus, skew) == pytest.approx((2 * 4 + 3 * 2 + 4 * 1) / 7.0)


def test_the_sources_place_one_pulse_a_pulsed_cycle_on_each_anchor():
    every = []
    for part in range(aperture.PARTS):
        text = aperture.sources_text(part)
        assert text.count("vpe pe 0 PWL(") == 1 and text.count("vpo po 0 PWL(") == 1
        assert f".csparam sa_part={part}\n" in text
        pulsed = [entry for entry in aperture.schedule(part) if entry != "base"]
        every += pulsed
        corners = aperture.pulse_corners("e", part)
        assert len(corners) == 1 + 4 * len(pulsed)
        assert all(at.startswith("{t_o+") for at, _ in aperture.pulse_corners("o", part)[1:])
    # the parts together take every offset once
    assert sorted(every) == list(range(len(aperture.OFFSETS_S))) and len(aperture.OFFSETS_S) == 16
    # part 1's first pulse: cycle 3 (after two baselines), offset -45 ps, 15 ps wide at half height
    first = [float(at.strip("{}").split("+")[1]) for at, _ in aperture.pulse_corners("e", 1)[1:5]]
    assert first[0] == pytest.approx(3e-9 - 45e-12 - 10e-12)
    assert (first[1] + first[2]) / 2 - (first[0] + first[3]) / 2 == pytest.approx(0, abs=1e-18)
    assert (first[2] + first[3]) / 2 - (first[0] + first[1]) / 2 == pytest.approx(aperture.pulse_width_s())


def test_the_probes_follow_the_cells_netlist():
    assert "v(xdut.xsa_e_xp)" in aperture.probes_text(True)
    assert "v(xdut.xsa_o.xn)" in aperture.probes_text(False)
    assert aperture.is_extracted(".subckt rx_fe a b\nX1 xsa_e_xp a b\n.ends\n")
    assert not aperture.is_extracted(".subckt rx_fe a b\nxsa_e a b rx_sa\n.ends\n")
    with pytest.raises(aperture.ApertureError, match="no rx_fe"):
        aperture.is_extracted(".subckt rx_sa a b\n.ends\n")


def test_effective_offsets_add_each_slicers_own_lag():
    clock = {(0, "e"): -30e-12, (0, "o"): -10e-12, (1, "e"): 5e-12, (1, "o"): -45e-12}
    lags = {"e": 40e-12, "o": 20e-12}
    found = aperture.effective_offsets(clock, lags)
    assert found == {(0, "e"): pytest.approx(10e-12), (0, "o"): pytest.approx(10e-12),
                     (1, "e"): pytest.approx(45e-12), (1, "o"): pytest.approx(-25e-12)}
    # swapping the slicers' lags changes the answer: each slicer takes its own
    swapped = aperture.effective_offsets(clock, {"e": 20e-12, "o": 40e-12})
    assert swapped[(1, "e")] == pytest.approx(25e-12)
    with pytest.raises(aperture.ApertureError, match="no lag"):
        aperture.effective_offsets(clock, {"e": 40e-12})
    with pytest.raises(aperture.ApertureError, match="not finite"):
        aperture.effective_offsets({(0, "e"): float("nan")}, lags)


@pytest.mark.parametrize("offsets, answer", [
    ({(0, "e"): 10e-12, (3, "o"): -30e-12}, (30e-12, 3, "o")),
    ({(3, "o"): -30e-12, (0, "e"): 10e-12}, (30e-12, 3, "o")),
    ({(2, "o"): 25e-12, (5, "e"): -7e-12}, (25e-12, 2, "o")),
    ({(5, "e"): -7e-12, (2, "o"): 25e-12}, (25e-12, 2, "o")),
])
def test_worst_picks_the_largest_magnitude_in_either_order(offsets, answer):
    value, bit, slicer = aperture.worst(offsets)
    assert (value, bit, slicer) == (pytest.approx(answer[0]), answer[1], answer[2])


def test_worst_of_nothing_fails():
    with pytest.raises(aperture.ApertureError):
        aperture.worst({})


def test_the_deck_runs_the_whole_schedule():
    deck = (aperture.ROOT / "benches" / "model" / "sa_aperture.spice").read_text()
    assert f"let tend = te + {aperture.RUN_S * 1e9:.1f}e-9" in deck
    assert ".include sa_aperture_pulses.spice" in deck and ".include sa_aperture_probes.spice" in deck
