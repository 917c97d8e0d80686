"""Known-answer tests of des8's word load in the byte (celsi.wordload, the bench des)."""

import re

import numpy as np
import pytest

from celsi import wordload
from celsi.prbs import PERIOD
from celsi.waves import MeasurementError

VDD = 1.8
DT = 2e-12             # the synthetic record's grid (s)
EDGE = 40e-12          # 0..100 % edges (s)
LAUNCH = 2.0e-9        # the line's launch (s)
T_E0 = LAUNCH + 1.3e-9 # clk_e's first rise, 0.6 UI into bit 2 (s)
N_CLOCKS = 40          # clk_e periods in the record
STOP = T_E0 + N_CLOCKS * 1e-9
CKE_AFTER = 0.20e-9    # cke rises this after clk_e (s)
CHANGE_AFTER = 0.10e-9 # so*, re* change this after cke; se* this after cko (s)
OFFSET = 37            # the sent bit offset that the decisions and the words are built on
T = np.arange(0.0, STOP + 3e-9, DT)


def wave(times, levels, start=0.0):
    """A waveform on T: `start` until times[i], then a ramp to levels[i] over EDGE, 50 % at times[i]."""
    bt, bv = [0.0], [start]
    value = start
    for when, level in sorted(zip(times, levels)):
        if level == value:
            continue
        bt += [when - EDGE / 2, when + EDGE / 2]
        bv += [value, level]
        value = level
    return np.interp(T, bt, bv)


def clock(rises, high=0.5e-9):
    times, levels = [], []
    for rise in rises:
        times += [rise, rise + high]
        levels += [VDD, 0.0]
    return wave(times, levels)


WCK_LAG = 0.1e-9      # wck rises this after wclk (s)


def make_record(duty=(100e-12, -120e-12), wck_after_change=0.55e-9, flip_decision=None, flip_word_bit=None,
                current=200e-6, dout_after=(0.3e-9,) * 8):
    """A synthetic record of the deck's vectors with known figures.

    clk_e rises at T_E0 + k ns; clk_o duty[0] (first half) or duty[1] (second half) after the half period;
    cke CKE_AFTER after clk_e, so* and re* change CHANGE_AFTER after it, se* CHANGE_AFTER after clk_o's
    own buffered edge (cke + half a period); wck rises wck_after_change after the so*/re* change of the
    clk_e edge that ends a word, wclk WCK_LAG before wck, and dout_b dout_after[b] after wclk holds sent
    bits OFFSET + 8 w + b. The decision of each clock rise t is sent bit
    floor((t - LAUNCH) / UI) + OFFSET."""
    sent = wordload.sent_period()
    bit = lambda n: int(sent[n % PERIOD])
    ke = T_E0 + 1e-9 * np.arange(N_CLOCKS)
    ko = ke + 0.5e-9 + np.where(np.arange(N_CLOCKS) < N_CLOCKS // 2, duty[0], duty[1])
    data = {"time": T, "v(vdd)": np.full(T.size, VDD),
            "v(clk_e)": clock(ke), "v(clk_o)": clock(ko, high=0.45e-9)}
    cke = ke + CKE_AFTER
    data[wordload.DES.format("cke")] = clock(cke)
    for side, rises in (("e", ke), ("o", ko)):
        levels = [bit(int(np.floor((r - LAUNCH) / wordload.UI_S)) + OFFSET) * VDD for r in rises]
        if flip_decision is not None and flip_decision[0] == side:
            k = flip_decision[1]
            levels[k] = VDD - levels[k]
        data[f"v(xdut.q_{side})"] = wave(rises + 0.2e-9, levels)
    rng = np.random.default_rng(5)
    for name in wordload.REGISTERS:
        data[name] = wave(cke + CHANGE_AFTER, rng.integers(0, 2, N_CLOCKS) * VDD)
    for name in wordload.E_REGISTER:
        data[name] = wave(cke + 0.5e-9 + CHANGE_AFTER, rng.integers(0, 2, N_CLOCKS) * VDD)
    wck = cke[4::4] + CHANGE_AFTER + wck_after_change     # after the clk_e edges that end words
    wclk = wck - WCK_LAG
    data["v(wclk)"] = clock(wclk, high=2e-9)
    data[wordload.DES.format("wck")] = clock(wck, high=2e-9)
    words = np.array([[bit(OFFSET + 8 * w + b) for b in range(8)] for w in range(wclk.size)])
    if flip_word_bit is not None:
        words[flip_word_bit] ^= 1
    for b, name in enumerate(wordload.DOUTS):
        data[name] = wave(wclk + dout_after[b], words[:, b] * VDD)
    data["i(vdiv)"] = np.full(T.size, -current)
    return data


def test_a_clean_byte_gives_its_known_figures():
    result = wordload.figures(make_record(), LAUNCH)
    assert result["bit_errors"] == 0 and result["word_errors"] == 0 and result["slicer_errors"] == 0
    assert result["bits_checked"] == 8 * result["words_checked"] and result["words_checked"] >= 6
    assert result["decisions_checked"] >= 2 * 30
    assert result["word_setup_skew_ps"] == pytest.approx(550, abs=1)
    assert result["word_hold_skew_ps"] == pytest.approx(450, abs=1)
    # the E register changes 0.6 ns after cke and 0.4 ns before the next one
    assert result["retime_setup_skew_ps"] == pytest.approx(400, abs=1)
    assert result["retime_hold_skew_ps"] == pytest.approx(600, abs=1)
    # wclk: cke's 200 ps, the change's 100 ps and 550 ps to wck, less wck's 100 ps after wclk
    assert result["tclk_wclk_min_ps"] == pytest.approx(750, abs=1)
    assert result["tclk_wclk_max_ps"] == pytest.approx(750, abs=1)
    assert result["duty_early_ps"] == pytest.approx(100, abs=1)
    assert result["duty_late_ps"] == pytest.approx(-120, abs=1)
    assert result["clk_e_rise_ps"] == pytest.approx(0.8 * EDGE * 1e12, abs=1)
    assert result["i_div_ua"] == pytest.approx(200, rel=1e-6)
    assert result["wclk_dout_min_ps"] == pytest.approx(300, abs=1)
    assert result["wclk_dout_max_ps"] == pytest.approx(300, abs=1)


def test_the_window_is_read_both_ways():
    # wck early in the window: a short setup skew and a long hold skew, and the other way round
    early = wordload.figures(make_record(wck_after_change=0.25e-9), LAUNCH)
    late = wordload.figures(make_record(wck_after_change=0.85e-9), LAUNCH)
    assert early["word_setup_skew_ps"] == pytest.approx(250, abs=1)
    assert early["word_hold_skew_ps"] == pytest.approx(750, abs=1)
    assert late["word_setup_skew_ps"] == pytest.approx(850, abs=1)
    assert late["word_hold_skew_ps"] == pytest.approx(150, abs=1)


def test_a_load_on_a_register_change_shows_as_a_small_skew():
    # wck 5 ps after the change: the hold side has the whole period, the setup side 5 ps
    result = wordload.figures(make_record(wck_after_change=5e-12), LAUNCH)
    assert result["word_setup_skew_ps"] == pytest.approx(5, abs=1)
    assert result["word_hold_skew_ps"] == pytest.approx(995, abs=1)


def test_the_douts_earliest_and_latest_changes_are_read_in_either_order():
    for early, late in ((3, 5), (5, 3)):
        after = [0.33e-9] * 8
        after[early], after[late] = 0.25e-9, 0.42e-9
        result = wordload.figures(make_record(dout_after=after), LAUNCH)
        assert result["wclk_dout_min_ps"] == pytest.approx(250, abs=1)
        assert result["wclk_dout_max_ps"] == pytest.approx(420, abs=1)


def test_one_wrong_bit_in_one_word_is_one_error():
    result = wordload.figures(make_record(flip_word_bit=(3, 5)), LAUNCH)
    assert result["bit_errors"] == 1 and result["word_errors"] == 1 and result["slicer_errors"] == 0


def test_one_wrong_decision_is_one_slicer_error():
    for side in ("e", "o"):
        result = wordload.figures(make_record(flip_decision=(side, 12)), LAUNCH)
        assert result["slicer_errors"] == 1 and result["bit_errors"] == 0


def test_a_duty_error_of_either_sign_is_read_with_its_sign():
    result = wordload.figures(make_record(duty=(-90e-12, 60e-12)), LAUNCH)
    assert result["duty_early_ps"] == pytest.approx(-90, abs=1)
    assert result["duty_late_ps"] == pytest.approx(60, abs=1)


def test_a_missing_vector_fails():
    data = make_record()
    del data[wordload.DES.format("wck")]
    with pytest.raises(MeasurementError, match="wck"):
        wordload.figures(data, LAUNCH)


def test_a_word_clock_out_of_step_fails():
    data = make_record()
    wclk = data["v(wclk)"]
    # a rise lost: wclk held high over one of its low halves
    cut = (T > T_E0 + 14.2e-9) & (T < T_E0 + 17.0e-9)
    wclk[cut] = VDD
    with pytest.raises(MeasurementError, match="word period"):
        wordload.figures(data, LAUNCH)


def test_a_register_that_never_changes_fails():
    data = make_record()
    for name in wordload.REGISTERS:
        data[name] = np.zeros(T.size)
    with pytest.raises(MeasurementError, match="no register change"):
        wordload.figures(data, LAUNCH)


def test_a_dead_supply_and_a_record_too_short_fail():
    data = make_record()
    data["v(vdd)"] = np.zeros(T.size)
    with pytest.raises(MeasurementError, match="no supply"):
        wordload.figures(data, LAUNCH)
    with pytest.raises(MeasurementError, match="too soon"):
        wordload.figures(make_record(), STOP)


def test_the_launch_file_is_read_and_a_garbled_one_fails(tmp_path):
    good = tmp_path / "good"
    good.write_text("tdat = 2.32901E-09\n")
    assert wordload.read_launch(good) == pytest.approx(2.32901e-9)
    for text in ("", "tdat = soon\n", "tdat = 1e-9\ntdat = 2e-9\n"):
        bad = tmp_path / "bad"
        bad.write_text(text)
        with pytest.raises(MeasurementError):
            wordload.read_launch(bad)
    with pytest.raises(MeasurementError, match="not found"):
        wordload.read_launch(tmp_path / "none")


def test_the_sent_period_is_the_decks_line():
    """The deck's line source (benches/des.spice, vdat) carries sent_period() from its bit 0, repeated."""
    deck = (wordload.Path(__file__).resolve().parent.parent / "benches" / "des.spice").read_text()
    body = deck.split("vdat  dat 0 PWL(", 1)[1].split(")", 1)[0]
    points = re.findall(r"([0-9.]+)n (\{vdd\}|0)", body)
    times = np.array([float(t) * 1e-9 for t, _ in points])
    levels = np.array([1 if v == "{vdd}" else 0 for _, v in points])
    sent = wordload.sent_period()
    for n in range(180):
        middle = (n + 0.5) * wordload.UI_S
        level = levels[np.searchsorted(times, middle) - 1]
        assert level == sent[n % PERIOD], f"bit {n}"


def test_the_command_prints_the_figures_and_refuses_without_files(tmp_path, monkeypatch, capsys):
    data = make_record()
    names = ["time"] + list(wordload.WAVE_NAMES)
    table = np.column_stack([data[name] for name in names])
    wave = tmp_path / "des.wave"
    with open(wave, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    launch = tmp_path / "des.launch"
    launch.write_text(f"tdat = {LAUNCH!r}\n")
    assert wordload.main([str(wave), str(launch)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and re.search(r"word_hold_skew_ps = 450\.\d{3}", out)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wordload.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wordload.main([]) == 0
    (tmp_path / "des.wave").write_text("time v(vdd)\n0 1.8\n1e-9 oops\n")
    assert wordload.main([]) == 1
