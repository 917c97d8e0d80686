"""Energy per bit and power by block from supply currents with known means, on uniform and non-uniform
time steps."""

import numpy as np
import pytest

from celsi import waves
from celsi.energy import ammeters_add_up, block_powers, energy_per_bit, vtt_power
from celsi.waves import MeasurementError

LANE_BITRATE = 16e9     # eight bits at 2 Gb/s (bit/s)
# Energies are of the order of 1e-12 J, pytest.approx's default absolute tolerance: every comparison
# here sets abs=0.0, so that only the relative tolerance counts.


def test_currents_read_from_a_wrdata_file_give_the_resistors_power(tmp_path):
    # VDD feeds 1 kohm to ground and 900 ohm into VTT: i(vdd) = -(1.8 / 1k + 0.9 / 900) = -2.8 mA,
    # i(vtt) = +1.0 mA (VTT sinks); rows in ngspice's wrdata layout on a non-uniform time scale
    times_s = np.unique(np.concatenate((np.arange(0.0, 5e-9 + 1e-15, 25e-12), 1e-9 + np.arange(1, 10) * 1e-12)))
    rows = [" time            i(vdd)          i(vtt)         "]
    rows += [f" {t_s:.8e} -2.80000000e-03  1.00000000e-03 " for t_s in times_s]
    path = tmp_path / "supplies.wrdata"
    path.write_text("\n".join(rows) + "\n")
    t, i_vdd, i_vtt = waves.need(waves.read_wrdata(path), ["time", "i(vdd)", "i(vtt)"])
    # P = 1.8 V * 2.8 mA + 0.9 V * |1.0 mA| = 5.94 mW; E = P / 16 Gb/s = 0.37125 pJ
    energy_j = energy_per_bit(t, i_vdd, 1.8, i_vtt, 0.9, t_start=0.5e-9, period=1e-9, bitrate=LANE_BITRATE)
    assert energy_j == pytest.approx(5.94e-3 / LANE_BITRATE, rel=1e-9, abs=0.0)


def test_means_are_weighted_by_time_not_by_sample_count():
    # -1 mA for 1 ns in 1000 samples, then -3 mA for 1 ns in 2 samples: the mean is -2 mA
    t = np.concatenate((np.linspace(0.0, 0.999e-9, 1000), [1.001e-9, 2e-9]))
    i_vdd = np.where(t < 1e-9, -1e-3, -3e-3)
    zero = np.zeros_like(t)
    energy_j = energy_per_bit(t, i_vdd, 1.8, zero, 0.9, t_start=0.0, period=2e-9, bitrate=1e9)
    # E = 1.8 V * 2 mA / 1 Gb/s = 3.6 pJ (a plain average of the samples would give about 1.9 pJ)
    assert energy_j == pytest.approx(3.6e-12, rel=1e-9, abs=0.0)


def test_only_whole_periods_are_counted():
    # -1 mA up to 2 ns, -10 mA after 2.01 ns; a 1 ns period from 0 fits twice in the 2.5 ns record
    t = np.array([0.0, 1e-9, 2e-9, 2.01e-9, 2.5e-9])
    i_vdd = np.array([-1e-3, -1e-3, -1e-3, -10e-3, -10e-3])
    energy_j = energy_per_bit(t, i_vdd, 1.8, np.zeros(5), 0.9, 0.0, 1e-9, 1e9)
    assert energy_j == pytest.approx(1.8e-3 / 1e9, rel=1e-9, abs=0.0)
    # from 0.5 ns, two whole periods end at 2.5 ns and take in the -10 mA
    later_j = energy_per_bit(t, i_vdd, 1.8, np.zeros(5), 0.9, 0.5e-9, 1e-9, 1e9)
    mean_a = (1e-3 * 1.5e-9 + 5.5e-3 * 0.01e-9 + 10e-3 * 0.49e-9) / 2e-9
    assert later_j == pytest.approx(1.8 * mean_a / 1e9, rel=1e-9, abs=0.0)


def test_vtt_counts_what_it_sinks_and_what_it_sources():
    # i_vtt: a line from -1 mA to +1 mA and back over 2 ns: mean |i| = 0.5 mA exactly
    t = np.array([0.0, 1e-9, 2e-9])
    i_vdd = np.full(3, -1e-3)
    i_vtt = np.array([-1e-3, 1e-3, -1e-3])
    energy_j = energy_per_bit(t, i_vdd, 1.8, i_vtt, 0.9, 0.0, 2e-9, 1e9)
    # P = 1.8 V * 1 mA + 0.9 V * 0.5 mA = 2.25 mW (the signed mean of i_vtt, 0, would give 1.8 mW)
    assert energy_j == pytest.approx(2.25e-3 / 1e9, rel=1e-9, abs=0.0)
    # a VTT that only sinks counts as one that only sources
    sink = energy_per_bit(t, i_vdd, 1.8, np.full(3, 1e-3), 0.9, 0.0, 2e-9, 1e9)
    source = energy_per_bit(t, i_vdd, 1.8, np.full(3, -1e-3), 0.9, 0.0, 2e-9, 1e9)
    assert sink == pytest.approx(source, rel=1e-12, abs=0.0)
    assert sink == pytest.approx((1.8e-3 + 0.9e-3) / 1e9, rel=1e-9, abs=0.0)


def test_a_vdd_current_of_the_wrong_sign_raises():
    t = np.linspace(0, 2e-9, 5)
    with pytest.raises(MeasurementError, match="negative"):
        energy_per_bit(t, np.full(5, +1e-3), 1.8, np.zeros(5), 0.9, 0.0, 1e-9, 1e9)


@pytest.mark.parametrize("change", ["short_record", "start_outside", "zero_bitrate", "zero_period",
                                    "short_current", "nan_current", "time_back", "negative_vtt"])
def test_bad_inputs_raise(change):
    t = np.linspace(0, 4e-9, 9)
    args = dict(t=t, i_vdd=np.full(9, -1e-3), vdd=1.8, i_vtt=np.zeros(9), vtt=0.9, t_start=0.0,
                period=1e-9, bitrate=16e9)
    if change == "short_record":
        args["period"] = 5e-9                     # fewer than one whole period
    elif change == "start_outside":
        args["t_start"] = 5e-9
    elif change == "zero_bitrate":
        args["bitrate"] = 0.0
    elif change == "zero_period":
        args["period"] = 0.0
    elif change == "short_current":
        args["i_vtt"] = np.zeros(8)
    elif change == "nan_current":
        args["i_vdd"] = np.where(np.arange(9) == 4, np.nan, -1e-3)
    elif change == "time_back":
        args["t"] = t[::-1]
    elif change == "negative_vtt":
        args["vtt"] = -0.9
    with pytest.raises(MeasurementError):
        energy_per_bit(**args)


# ---- power by block: the ammeters of one supply ----------------------------------------------------------


def test_each_blocks_power_is_its_ammeters_mean_over_whole_periods():
    # block a draws 1 mA, block b 3 mA for the first half of each 1 ns period and 1 mA for the second: a
    # mean of 2 mA; a 10 mA spike after the last whole period is left out
    t = np.array([0.0, 0.5e-9, 0.5001e-9, 1e-9, 1.0001e-9, 1.5e-9, 1.5001e-9, 2e-9, 2.1e-9])
    a = np.full(t.size, 1e-3)
    b = np.array([3e-3, 3e-3, 1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3, 10e-3])
    powers = block_powers(t, {"a": a, "b": b}, 1.8, 0.0, 1e-9)
    assert powers["a"] == pytest.approx(1.8e-3, rel=1e-9, abs=0.0)
    # the ramps of 0.1 ps between the halves move b's mean by 1e-4 of it
    assert powers["b"] == pytest.approx(3.6e-3, rel=1e-3, abs=0.0)
    # the blocks given the other way round: the same powers, each its own
    assert block_powers(t, {"b": b, "a": a}, 1.8, 0.0, 1e-9) == powers


def test_a_blocks_negative_mean_is_its_ammeter_reversed():
    t = np.linspace(0.0, 2e-9, 5)
    with pytest.raises(MeasurementError, match="block b draws a negative mean current"):
        block_powers(t, {"a": np.full(5, 1e-3), "b": np.full(5, -1e-3)}, 1.8, 0.0, 1e-9)
    with pytest.raises(MeasurementError, match="block a draws a negative mean current"):
        block_powers(t, {"a": np.full(5, -1e-3), "b": np.full(5, 1e-3)}, 1.8, 0.0, 1e-9)


@pytest.mark.parametrize("change", ["none", "short", "nan", "no_blocks", "short_record", "zero_supply_v"])
def test_bad_block_inputs_raise(change):
    t = np.linspace(0.0, 2e-9, 5)
    currents, volts, period = {"a": np.full(5, 1e-3)}, 1.8, 1e-9
    if change == "short":
        currents["a"] = np.full(4, 1e-3)
    elif change == "nan":
        currents["a"] = np.where(np.arange(5) == 2, np.nan, 1e-3)
    elif change == "no_blocks":
        currents = {}
    elif change == "short_record":
        period = 3e-9
    elif change == "zero_supply_v":
        volts = 0.0
    if change == "none":
        assert block_powers(t, currents, volts, 0.0, period) == {"a": pytest.approx(1.8e-3, rel=1e-9, abs=0.0)}
        return
    with pytest.raises(MeasurementError):
        block_powers(t, currents, volts, 0.0, period)


def test_ammeters_that_add_up_to_their_supply_pass_and_others_fail():
    # two blocks of 1 and 2 mA that swing; the supply delivers their sum, its current negative
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    swing = np.array([1.0, -0.5, 1.0, 0.2])
    a, b = 1e-3 * swing, 2e-3 * swing
    supply = -(a + b)
    ammeters_add_up(t, {"a": a, "b": b}, supply, "vdd")
    ammeters_add_up(t, {"b": b, "a": a}, supply, "vdd")
    # a block left out, counted twice, or reversed: off by its whole share at some time point
    for currents in ({"a": a}, {"a": a, "b": b, "b2": b}, {"a": -a, "b": b}):
        with pytest.raises(MeasurementError, match="left out, counted twice or reversed"):
            ammeters_add_up(t, currents, supply, "vdd")
    # an error of one part in ten million of the largest current is the solver's, and passes
    ammeters_add_up(t, {"a": a + 3e-10, "b": b}, supply, "vdd")
    with pytest.raises(MeasurementError, match="no block"):
        ammeters_add_up(t, {}, supply, "vdd")
    with pytest.raises(MeasurementError, match="block a's current"):
        ammeters_add_up(t, {"a": a[:3], "b": b}, supply, "vdd")
    with pytest.raises(MeasurementError, match="NaN"):
        ammeters_add_up(t, {"a": a, "b": b}, np.where(np.arange(4) == 1, np.nan, supply), "vdd")
    with pytest.raises(MeasurementError):
        ammeters_add_up(t[::-1], {"a": a, "b": b}, supply, "vdd")


def test_vtt_power_is_the_energys_vtt_part():
    t = np.array([0.0, 1e-9, 2e-9])
    i_vtt = np.array([-1e-3, 1e-3, -1e-3])
    # 0.9 V x mean |i| 0.5 mA = 0.45 mW, the part that energy_per_bit adds to VDD's
    assert vtt_power(t, i_vtt, 0.9, 0.0, 2e-9) == pytest.approx(0.45e-3, rel=1e-9, abs=0.0)
    total = energy_per_bit(t, np.full(3, -1e-3), 1.8, i_vtt, 0.9, 0.0, 2e-9, 1e9) * 1e9
    assert total == pytest.approx(1.8e-3 + vtt_power(t, i_vtt, 0.9, 0.0, 2e-9), rel=1e-12, abs=0.0)
    with pytest.raises(MeasurementError):
        vtt_power(t, i_vtt, -0.9, 0.0, 2e-9)
