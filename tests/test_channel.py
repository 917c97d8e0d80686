"""Tests of celsi.channel: the channel's physics, its loss and pulse measurements, and chan_3mm itself.

Known answers are typed in here. The two ngspice runs of chan_3mm (AC and pulse, one each for the module)
write their folders under pytest's tmp_path on a corner header that the fixture writes itself (.temp and
the supplies only: chan_3mm is the project's own RLGC ladder, with no kit device), so they need ngspice
but neither the kit nor PDK_ROOT; without ngspice they fail, as a check that can't run must.
"""

import math

import numpy as np
import pytest

from celsi import channel

UI = 500e-12                                   # s, one bit at 2 Gb/s
F_GRID = np.arange(1, 4001) * 10e6             # Hz, the AC deck's grid: 10 MHz to 40 GHz


# ---- Physics of the line constants -------------------------------------------------------------

def test_lc_product_of_a_homogeneous_line_is_mu_eps():
    """TEM in one dielectric: L C = mu0 eps0 eps_r times the identity."""
    d = channel.line_constants()
    product = d["l_matrix"] @ d["c_matrix"]
    expected = channel.MU0 * channel.EPS0 * channel.EPS_R_OXIDE * np.eye(3)
    assert np.allclose(product, expected, rtol=1e-9, atol=1e-30)


def test_line_constants_are_physical():
    """R_dc is rho / (w t); the coupling is below 1 and falls with distance; the capacitance matrix has
    positive self terms, negative mutual terms (positive mutual capacitances) and positive row sums; a
    lone lossless line's sqrt(L / C) is the microstrip formula's Z0."""
    d = channel.line_constants()
    assert d["r_dc"] == pytest.approx(channel.RHO_CU / (channel.WIDTH * channel.THICKNESS))
    assert 0 < d["k_far"] < d["k_near"] < 1
    c = d["c_matrix"]
    assert np.all(np.diag(c) > 0) and c[0, 1] < 0 and c[0, 2] < 0 and np.all(c.sum(axis=1) > 0)
    # Z0 = sqrt(L / C) for one line alone, lossless: the microstrip formula's value.
    c_alone = channel.MU0 * channel.EPS0 * channel.EPS_R_OXIDE / d["l_self"]
    assert math.sqrt(d["l_self"] / c_alone) == pytest.approx(d["z0"], rel=1e-9)


def test_skin_impedance_limits():
    """R_dc at DC; (1 + j) r_dc sqrt(f / (2 f_skin)) far above the knee; Re rises with f."""
    r_dc, f_skin = 8.0e3, 0.5e9
    assert channel.skin_impedance(0.0, r_dc, f_skin) == pytest.approx(r_dc)
    z = channel.skin_impedance(1e13, r_dc, f_skin)
    high = r_dc * math.sqrt(1e13 / (2 * f_skin))
    assert z.real == pytest.approx(high, rel=1e-3) and z.imag == pytest.approx(high, rel=1e-3)
    re = channel.skin_impedance(np.geomspace(1e6, 1e11, 50), r_dc, f_skin).real
    assert np.all(np.diff(re) > 0)


def test_skin_ladder_fits_to_10_ghz():
    """The series-arm branches follow the skin impedance within 2 % up to 10 GHz (fit: 1.04 %)."""
    d = channel.design()
    f = np.geomspace(10e6, 10e9, 60)
    z = channel.series_impedance(f, d["r_dc"], 0.0, d["skin_r"], d["skin_l"])
    target = channel.skin_impedance(f, d["r_dc"], d["f_skin"])
    assert np.max(np.abs(z / target - 1)) < 0.02


def test_dielectric_branches_give_g_rising_with_f():
    """G of the victim's shunt arm within 15 % of w C tan_delta from 0.5 to 10 GHz, and rising."""
    d = channel.design()
    f = np.geomspace(0.5e9, 10e9, 40)
    y = channel.shunt_admittance(f, d["c_plain"][1], d["diel_r"][1], d["diel_c"][1])
    target = 2 * math.pi * f * d["c_matrix"][1, 1] * d["tan_delta"]
    assert np.max(np.abs(y.real / target - 1)) < 0.15
    assert np.all(np.diff(y.real) > 0)


def test_netlist_file_is_the_generators_output():
    """channel/chan_3mm.spice is netlist()'s text: no hand edit, no stale values."""
    assert channel.NETLIST.read_text() == channel.netlist()


def test_netlist_has_the_block_lists_ports():
    text = channel.netlist()
    assert ".subckt chan_3mm a_in v_in b_in a_out v_out b_out gnd\n" in text
    assert text.rstrip().endswith(".ends chan_3mm")


# ---- channel_loss_db on known answers ----------------------------------------------------------

def test_loss_of_half_is_6_02_db():
    s21 = 0.5 * np.exp(-2j * math.pi * F_GRID * 20e-12)        # |S21| = 0.5 with a 20 ps delay
    assert channel.channel_loss_db(F_GRID, s21) == pytest.approx(6.0206, abs=1e-3)


def test_loss_catches_a_factor_of_two():
    loss_half = channel.channel_loss_db(F_GRID, np.full(F_GRID.shape, 0.5 + 0j))
    loss_quarter = channel.channel_loss_db(F_GRID, np.full(F_GRID.shape, 0.25 + 0j))
    assert loss_quarter - loss_half == pytest.approx(6.0206, abs=1e-3)


def test_loss_interpolates_at_1_ghz():
    """|S21| from 0.4 at 0.5 GHz to 0.6 at 1.5 GHz: 0.5 at 1 GHz; rising and falling both ways."""
    f = np.array([0.5e9, 1.5e9])
    assert channel.channel_loss_db(f, np.array([0.4, 0.6])) == pytest.approx(6.0206, abs=1e-3)
    assert channel.channel_loss_db(f, np.array([0.6, 0.4])) == pytest.approx(6.0206, abs=1e-3)
    assert channel.channel_loss_db(f, np.array([0.4, 0.6]), at=0.75e9) == pytest.approx(
        -20 * math.log10(0.45), abs=1e-3)


# ---- pulse_from_s21 on known answers -----------------------------------------------------------

def test_pulse_through_a_pure_delay():
    """S21 = exp(-j w tau): the EMF pulse halved (50 ohm divider) and delayed by tau."""
    tau = 50e-12
    t, v = channel.pulse_from_s21(F_GRID, np.exp(-2j * math.pi * F_GRID * tau), UI)
    assert np.max(v) == pytest.approx(0.5, abs=0.01)
    half = t[np.argmax(v > 0.25)]                             # first sample above 50 %
    expected = channel.PULSE_DELAY + channel.PULSE_EDGE / 2 + tau
    assert abs(half - expected) <= 2e-12
    fall = t[np.flatnonzero(v > 0.25)[-1]]
    assert abs(fall - (expected + UI)) <= 2e-12


def test_pulse_through_a_one_pole_low_pass():
    """S21 = a / (1 + j f / fc): the rising edge of a ramp through RC, known in closed form."""
    a, fc = 0.8, 2e9
    tau = 1 / (2 * math.pi * fc)                              # s
    t, v = channel.pulse_from_s21(F_GRID, a / (1 + 1j * F_GRID / fc), UI)
    edge, start = channel.PULSE_EDGE, channel.PULSE_DELAY
    x = t - start                                             # s since the edge began
    ramp = np.where(x < edge, (x - tau * (1 - np.exp(-x / tau))) / edge,
                    1 - tau / edge * (np.exp(edge / tau) - 1) * np.exp(-x / tau))
    expected = a / 2 * np.where(x > 0, ramp, 0.0)             # V, until the falling edge
    window = (t > start - 50e-12) & (t < start + UI - 20e-12)
    assert np.max(np.abs(v[window] - expected[window])) < 0.01 * a / 2


# ---- Bad inputs raise ----------------------------------------------------------------------------

def test_bad_s21_inputs_raise():
    with pytest.raises(ValueError):
        channel.channel_loss_db(F_GRID, np.full(F_GRID.shape, 0.5), at=50e9)     # outside the sweep
    with pytest.raises(ValueError):
        channel.channel_loss_db(F_GRID[::-1], np.full(F_GRID.shape, 0.5))       # decreasing f
    with pytest.raises(ValueError):
        channel.channel_loss_db(F_GRID, np.full(F_GRID.size - 1, 0.5))          # lengths differ
    s21 = np.full(F_GRID.shape, 0.5 + 0j)
    s21[7] = np.nan
    with pytest.raises(ValueError):
        channel.channel_loss_db(F_GRID, s21)                                     # NaN
    with pytest.raises(ValueError):
        channel.pulse_from_s21(F_GRID + 100e6, np.full(F_GRID.shape, 0.5), UI)  # no low frequencies
    with pytest.raises(ValueError):
        channel.pulse_from_s21(F_GRID[:100], np.full(100, 0.5), UI)            # stops at 1 GHz
    with pytest.raises(ValueError):                                              # too coarse a grid
        channel.pulse_from_s21(F_GRID, np.exp(-2j * math.pi * F_GRID * 30e-9), UI)


def test_bad_files_raise(tmp_path):
    with pytest.raises(ValueError):
        channel.read_s21(tmp_path / "absent.s21")
    cases = {
        "empty.s21": "",
        "names_only.s21": " frequency s21_re s21_im\n",
        "wrong_names.s21": " frequency s21 s21\n 1e7 0.9 0.0\n 2e7 0.9 0.0\n",
        "ragged.s21": " frequency s21_re s21_im\n 1e7 0.9 0.0\n 2e7 0.9\n",
        "text.s21": " frequency s21_re s21_im\n 1e7 0.9 0.0\n 2e7 zero 0.0\n",
        "nan.s21": " frequency s21_re s21_im\n 1e7 0.9 0.0\n 2e7 nan 0.0\n",
        "repeat.s21": " frequency s21_re s21_im\n 1e7 0.9 0.0\n 1e7 0.9 0.0\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            channel.read_s21(tmp_path / name)
    with pytest.raises(ValueError):
        channel.read_pulse_response(tmp_path / "absent.wrdata")
    (tmp_path / "other_node.wrdata").write_text(" time v(v_in)\n 0 0\n 1e-12 0.1\n")
    with pytest.raises(ValueError):
        channel.read_pulse_response(tmp_path / "other_node.wrdata")


def test_a_good_s21_file_reads(tmp_path):
    path = tmp_path / "good.s21"
    path.write_text(" frequency s21_re s21_im\n 1e7 0.9 -0.1\n 2e7 0.8 -0.2\n")
    f, s21 = channel.read_s21(path)
    assert np.allclose(f, [1e7, 2e7]) and np.allclose(s21, [0.9 - 0.1j, 0.8 - 0.2j])


# ---- chan_3mm in ngspice -------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One AC run and one pulse run of chan_3mm at the typical corner, in a temporary folder."""
    folder = tmp_path_factory.mktemp("chan_tt")
    # chan_3mm is the project's own RLGC ladder, with no kit device: its decks need only the temperature
    # and the supplies of a corner header, written here for 25 C
    header = folder / "corner.spice"
    header.write_text("* the channel's test corner\n.temp 25\n.param vdd=1.8\n.param vtt=0.9\n")
    f, s21 = channel.run_s21(folder, header)
    t, v = channel.run_pulse(folder, header)
    return {"f": f, "s21": s21, "t": t, "v": v, "folder": folder}


def test_chan_3mm_is_passive_and_its_loss_grows_with_frequency(runs):
    """|S21| <= 1 everywhere, and the loss at 1 GHz is above the loss at 100 MHz and below that at 4 GHz
    (skin effect and dielectric loss both grow with frequency). The specification's 2 dB is the blocks
    bench's row (channel_loss_db), not judged here."""
    assert np.all(np.abs(runs["s21"]) <= 1.0 + 1e-9)
    loss = [channel.channel_loss_db(runs["f"], runs["s21"], at=f) for f in (100e6, 1e9, 4e9)]
    assert 0.0 < loss[0] < loss[1] < loss[2]


def test_transient_pulse_agrees_with_the_fft_of_s21(runs):
    """Peak within 1 % and every point within 1 % of the peak over 3 ns; peak time within 5 ps."""
    t_fft, v_fft = channel.pulse_from_s21(runs["f"], runs["s21"], UI)
    agreement = channel.pulse_agreement(runs["t"], runs["v"], t_fft, v_fft, span=3e-9)
    assert abs(agreement["peak_error"]) < 0.01
    assert agreement["shape_error"] < 0.01
    assert abs(agreement["peak_time_error"]) <= 5e-12


def test_plot_channel_loss_writes_a_png(runs, tmp_path):
    png = channel.plot_channel_loss(runs["f"], runs["s21"], tmp_path / "channel_loss.png")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_run_without_a_corner_header_fails(tmp_path):
    with pytest.raises(channel.MeasurementError):
        channel.run_s21(tmp_path / "run", tmp_path / "missing.spice")
    no_temp = tmp_path / "no_temp.spice"
    no_temp.write_text(".param vdd=1.8\n")
    with pytest.raises(channel.MeasurementError):
        channel.run_pulse(tmp_path / "run", no_temp)


def test_a_folder_in_the_corner_headers_place_is_said_to_be_a_folder(tmp_path):
    (tmp_path / "headers").mkdir()
    with pytest.raises(channel.MeasurementError, match="headers is a folder, not a file"):
        channel.run_s21(tmp_path / "run", tmp_path / "headers")
    (tmp_path / "binary.spice").write_bytes(b".temp 25\n\x00\x01\x02")
    with pytest.raises(channel.MeasurementError, match="not a text file"):
        channel.run_pulse(tmp_path / "run", tmp_path / "binary.spice")
    assert not (tmp_path / "run").exists()
