"""Known-answer tests of celsi.blockruns' readers and fits, on records written here from closed forms."""

import math
from pathlib import Path

import numpy as np
import pytest

from celsi import blockruns, waves
from aperture_records import ANCHOR, gaussian, record

VDD = 1.8
DT = 1e-12


def ramp(t, start, edge, low, high):
    """low until start, a linear edge of `edge`, then high."""
    return low + (high - low) * np.clip((t - start) / edge, 0.0, 1.0)


def test_echoed_and_result_read_the_last_value():
    log = "pa_gain_db = 13.4\nnoise\npa_gain_db = 13.5\nRESULT z_high_ohm 300.8\n"
    assert blockruns.echoed(log, "pa_gain_db") == 13.5
    assert blockruns.result(log, "z_high_ohm") == 300.8
    with pytest.raises(blockruns.BlockRunError):
        blockruns.echoed(log, "pa_f3db_hz")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.echoed("x = nan\n", "x")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.echoed("x = abc\n", "x")


def line_record(delay_s=0.34e-9, low=0.69, high=1.11, lag_s=16e-12):
    """A link_steps record: ph0 rises at 3 ns + lag, ph180 at 8 ns + lag; the pad ramps 100 ps from delay after."""
    t = np.arange(0, 12.6e-9, DT)
    rise_at, fall_at = blockruns.RISE_EDGE_S + lag_s, blockruns.FALL_EDGE_S + lag_s
    ph0 = sum(ramp(t, blockruns.T0_S + 2e-9 * k + lag_s - 15e-12, 30e-12, 0, VDD)
              - ramp(t, blockruns.T0_S + 2e-9 * k + 1e-9 + lag_s - 15e-12, 30e-12, 0, VDD) for k in range(6))
    ph180 = sum(ramp(t, blockruns.T0_S + 1e-9 + 2e-9 * k + lag_s - 15e-12, 30e-12, 0, VDD)
                - ramp(t, blockruns.T0_S + 2e-9 + 2e-9 * k + lag_s - 15e-12, 30e-12, 0, VDD) for k in range(6))
    rx = ramp(t, rise_at + delay_s - 50e-12, 100e-12, low, high) - ramp(t, fall_at + delay_s - 50e-12, 100e-12, 0, high - low)
    return {"time": t, "v(ph0)": ph0, "v(ph180)": ph180, "v(rx)": rx}


def test_line_steps_are_taken_from_the_phase_crossings():
    lag, low, high, rise, fall = blockruns.line_steps(line_record(), VDD)
    assert lag == pytest.approx(16e-12, abs=0.5e-12)
    assert (low, high) == (pytest.approx(0.69), pytest.approx(1.11))
    k = int(round(0.34e-9 / blockruns.STEP_DT_S))                    # the ramp's middle, 340 ps after the crossing
    assert rise[k] == pytest.approx(0.21, abs=0.01) and fall[k] == pytest.approx(0.21, abs=0.01)
    assert rise[0] == pytest.approx(0.0, abs=1e-9) and rise[-1] == pytest.approx(0.42)
    # a later line shows in the steps, not in the lag
    _, _, _, late, _ = blockruns.line_steps(line_record(delay_s=0.44e-9), VDD)
    assert late[k] == pytest.approx(0.0, abs=1e-9)


def test_a_record_without_its_edge_raises():
    data = line_record()
    data["v(ph180)"] = np.zeros_like(data["time"])
    with pytest.raises(blockruns.BlockRunError):
        blockruns.line_steps(data, VDD)


def test_crosstalk_is_taken_from_each_ramp_start_on_its_own_baseline():
    t = np.arange(0, 21.3e-9, DT)
    rx = np.full(t.size, 0.689)
    for name, start in blockruns.XTALK_STARTS_S.items():
        sign = 1.0 if name.endswith("rise") else -1.0
        size = 0.017 if name.startswith("a") else 0.012
        rx += sign * size * ((t >= start + 100e-12) & (t < start + 200e-12))
    found = blockruns.crosstalk({"time": t, "v(rx)": rx})
    k = int(round(150e-12 / blockruns.STEP_DT_S))
    assert found["a_rise"][k] == pytest.approx(0.017) and found["a_fall"][k] == pytest.approx(-0.017)
    assert found["b_rise"][k] == pytest.approx(0.012) and found["b_fall"][k] == pytest.approx(-0.012)
    assert found["a_rise"][0] == 0.0 and found["b_fall"][-1] == pytest.approx(0.0)


def preamp_stimulus():
    """The preamp fit's pad record: 22 bits at 2 Gb/s from 1 ns, +-225 mV for the first 11 and +-30 mV
    after, linear edges of one UI: (t, vin) on a 2 ps grid."""
    t = np.arange(0, 12e-9, 2e-12)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0])
    amplitude = np.where(np.arange(bits.size) < 11, 0.225, 0.03)
    level = np.where(bits == 1, amplitude, -amplitude)
    edges = 1e-9 + np.arange(bits.size) * 0.5e-9
    return t, np.interp(t, np.repeat(edges, 2)[1:], np.repeat(level, 2)[:-1])


def test_the_preamp_fit_recovers_known_parameters():
    t, vin = preamp_stimulus()
    out = blockruns.preamp_model(t, vin, 4.7, 0.8, 2.5e9, 25e-12, 0.002)
    data = {"time": t, "v(pad)": vin + 0.9, "v(vref)": np.full(t.size, 0.9), "v(xfe.pa_p)": out + 1.4,
            "v(xfe.pa_n)": np.full(t.size, 1.4)}
    gain, limit, f3db, delay, rms = blockruns.fit_preamp(data, 0.002, 4.0)
    assert gain == pytest.approx(4.7, rel=0.02) and limit == pytest.approx(0.8, rel=0.02)
    assert f3db == pytest.approx(2.5e9, rel=0.03) and delay == pytest.approx(25e-12, abs=2e-12)
    assert rms < 1e-3
    # a swapped output (pa_n - pa_p) cannot be fitted with a positive gain
    data["v(xfe.pa_p)"], data["v(xfe.pa_n)"] = data["v(xfe.pa_n)"], data["v(xfe.pa_p)"]
    assert blockruns.fit_preamp(data, 0.002, 4.0)[4] > 0.3


def strobe_record(d_e, d_o, extra_rise=False):
    """ph0 / ph180 edges (50 % at 1, 2, 3 .. ns), clk_e rising d_e after each strobe rise (from 2 ns on),
    clk_o rising d_o after the same rise (its fall launched 0.5 ns later), 50 % duty."""
    t = np.arange(0, 14e-9, DT)
    square = lambda starts, width: sum(((t >= s) & (t < s + width)).astype(float) for s in starts) * VDD
    launches = 2e-9 + np.arange(10) * 1e-9
    ph0 = square(1e-9 + np.arange(7) * 2e-9, 1e-9)
    ph180 = square(2e-9 + np.arange(7) * 2e-9, 1e-9)
    clk_e = square(launches + np.asarray(d_e), 0.5e-9)
    clk_o = VDD - square(launches + np.asarray(d_o) - 0.5e-9, 0.5e-9)
    if extra_rise:
        clk_e = clk_e + square([2.2e-9], 0.05e-9)
    return {"time": t, "v(ph0)": ph0, "v(ph180)": ph180, "v(clk_e)": clk_e, "v(clk_o)": clk_o}


def test_strobe_delays_count_the_edges_from_the_start():
    d_e = 0.95e-9 + 20e-12 * np.arange(10)                           # a different delay after each launch
    d_o = d_e + 0.53e-9
    e, o = blockruns.strobe_delays(strobe_record(d_e, d_o), VDD, count=4)
    index = 1 + 2 * np.arange(4)                                      # rises 1, 3, 5, 7: launches at 3, 5, 7, 9 ns
    assert e == pytest.approx(d_e[index], abs=2e-12) and o == pytest.approx(d_o[index], abs=2e-12)
    # a delay above 1 ns is counted to its own launch, not to the one after
    e_late, _ = blockruns.strobe_delays(strobe_record(np.full(10, 1.3e-9), np.full(10, 1.8e-9)), VDD, count=2)
    assert e_late == pytest.approx([1.3e-9, 1.3e-9], abs=2e-12)


def test_strobe_delays_refuse_a_glitch_and_swapped_clocks():
    d_e = np.full(10, 0.95e-9)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.strobe_delays(strobe_record(d_e, d_e + 0.5e-9, extra_rise=True), VDD, count=4)
    swapped = strobe_record(d_e, d_e + 0.5e-9)
    swapped["v(clk_e)"], swapped["v(clk_o)"] = swapped["v(clk_o)"], swapped["v(clk_e)"]
    with pytest.raises(blockruns.BlockRunError):
        blockruns.strobe_delays(swapped, VDD, count=4)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.strobe_delays(strobe_record(d_e, d_e + 0.5e-9), VDD, count=9)    # more codes than rises


def test_a_missing_run_raises(tmp_path):
    with pytest.raises(Exception):
        blockruns.read_dat(tmp_path, "link_steps")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.run_one("link_steps", tmp_path, tmp_path / "no_header.spice", tmp_path / "no_cells.spice")


def test_the_bench_figures_of_a_parameter_document():
    """blocks.derived: the DAC's span about vtt and its reversals, the strobe's duty error and trim range."""
    from test_params import synthetic_document

    from celsi import blocks
    doc = synthetic_document()
    for name, value, unit in (("drv_source_up_ohm", 300.0, "ohm"), ("drv_source_down_ohm", 302.0, "ohm"),
                              ("term_at_high_ohm", 100.0, "ohm"), ("term_at_low_ohm", 100.0, "ohm"),
                              ("pad_c_f", 120e-15, "F")):
        doc["parameters"][name] = {"value": value, "unit": unit, "run": "known answer"}
    doc["parameters"]["stb_clk_o_s"]["value"][3] += 20e-12            # one code's clk_o 20 ps late
    figures = blocks.derived(doc, 0.9)
    assert figures["vref_below_vtt_mv"] == pytest.approx(120.0) and figures["vref_above_vtt_mv"] == pytest.approx(120.0)
    assert figures["vref_reversals"] == 0
    assert figures["strobe_duty_error_ps"] == pytest.approx(20.0)
    assert figures["strobe_trim_range_ps"] == pytest.approx(31 * 15.0)
    summary = blocks.figures_of(doc)
    assert summary["dac_vref_v_first"] == pytest.approx(0.78) and summary["dac_vref_v_max"] == pytest.approx(1.02)
    assert summary["pa_gain"] == 5.0


def test_trim_sources_step_the_code_bits_at_their_times():
    # codes 20 .. 23 (10100, 10101, 10110, 10111): t2 and t4 high throughout, t3 low; t0 steps 0 1 0 1
    # at 5.25, 7.25 and 9.25 ns, t1 rises once at 7.25 ns; each edge 50 ps
    lines = blockruns.trim_sources([20, 21, 22, 23], 0).splitlines()
    # (times in fs: 5.25 ns = 5250000f)
    assert lines == [
        "Vtrim0 strim0 0 PWL(0f {vdd*0} 5250000f {vdd*0} 5300000f {vdd*1} 7250000f {vdd*1} 7300000f {vdd*0} "
        "9250000f {vdd*0} 9300000f {vdd*1})",
        "Vtrim1 strim1 0 PWL(0f {vdd*0} 7250000f {vdd*0} 7300000f {vdd*1})",
        "Vtrim2 strim2 0 PWL(0f {vdd*1})",
        "Vtrim3 strim3 0 PWL(0f {vdd*0})",
        "Vtrim4 strim4 0 PWL(0f {vdd*1})",
        "Vset0 sset0 0 0", "Vset1 sset1 0 0"]
    # the carry from 15 to 16 inside one run: every code bit changes at 5.25 ns
    assert all("5250000f" in line for line in blockruns.trim_sources([15, 16, 16, 16], 0).splitlines() if line.startswith("Vtrim"))


def test_trim_sources_refuse_codes_past_the_trim():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.trim_sources([29, 30, 31, 32], 0)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.trim_sources([-1, 0, 1, 2], 0)


def test_every_strobe_run_gets_its_own_four_codes(tmp_path):
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    seen = {}
    original = blockruns.ngspice.run
    try:
        blockruns.ngspice.run = lambda deck, folder, idle=False: seen.setdefault(Path(folder).name, Path(deck).name) or ""
        for name in blockruns.STB_RUNS:
            blockruns.run_one(name, tmp_path, header, cells)
    finally:
        blockruns.ngspice.run = original
    assert set(seen.values()) == {"stb_codes.spice"}
    firsts = [(tmp_path / name / "stb_codes_trim.spice").read_text().splitlines()[0] for name in blockruns.STB_RUNS]
    assert firsts[0].endswith("setting 0, trim codes 0, 1, 3, 7 (celsi.blockruns.trim_sources)")
    assert firsts[7].endswith("setting 3, trim codes 16, 24, 25, 27 (celsi.blockruns.trim_sources)")
    assert (tmp_path / "stb_codes_5" / "stb_codes_trim.spice").read_text().splitlines()[-2:] == [
        "Vset0 sset0 0 0", "Vset1 sset1 0 vdd"]


class FakeTime:
    """A clock that the fake sleep moves on; `on_sleep` may act on each sleep (count, release a run)."""

    def __init__(self):
        self.now, self.sleeps, self.on_sleep = 100.0, 0, None

    def clock(self):
        return self.now

    def sleep(self, seconds):
        self.now += seconds
        self.sleeps += 1
        if self.on_sleep:
            self.on_sleep(self.sleeps)


def test_a_run_starts_at_once_when_none_is_going_whatever_the_memory():
    fake = FakeTime()
    admission = blockruns.Admission(free_bytes=7e9, mem_available=lambda: 0, clock=fake.clock, sleep=fake.sleep)
    admission.enter()
    assert admission.going == 1 and fake.sleeps == 0


def test_a_second_run_waits_for_the_first_while_memory_is_short():
    fake = FakeTime()
    admission = blockruns.Admission(free_bytes=7e9, mem_available=lambda: 6.9e9, clock=fake.clock, sleep=fake.sleep)
    admission.enter()
    fake.on_sleep = lambda count: admission.leave() if count == 3 else None
    admission.enter()
    assert fake.sleeps == 3 and admission.going == 1


def test_a_second_run_starts_beside_the_first_with_memory_after_the_settling_time():
    fake = FakeTime()
    admission = blockruns.Admission(free_bytes=7e9, mem_available=lambda: 7.1e9, poll_s=2.0, settle_s=10.0,
                                    clock=fake.clock, sleep=fake.sleep)
    admission.enter()
    admission.enter()
    assert admission.going == 2 and fake.sleeps == 5      # 5 polls of 2 s: 10 s after the first start


def test_free_memory_is_read_from_meminfo_and_zero_when_unreadable(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24682000 kB\nMemFree:  100 kB\nMemAvailable:    6543210 kB\n")
    assert blockruns.mem_available_bytes(meminfo) == 6543210 * 1024
    meminfo.write_text("MemAvailable:    many kB\n")
    assert blockruns.mem_available_bytes(meminfo) == 0
    assert blockruns.mem_available_bytes(tmp_path / "none") == 0


def test_run_all_goes_one_at_a_time_without_free_memory(monkeypatch, tmp_path):
    import threading
    import time as real_time
    going, most, lock = [0], [0], threading.Lock()

    def fake_run_one(name, folder, header, cells, idle=False):
        with lock:
            going[0] += 1
            most[0] = max(most[0], going[0])
        real_time.sleep(0.05)
        with lock:
            going[0] -= 1
        return f"{name} log"
    monkeypatch.setattr(blockruns, "run_one", fake_run_one)
    short = blockruns.Admission(mem_available=lambda: 0, poll_s=0.001)
    logs = blockruns.run_all(tmp_path, tmp_path / "h", tmp_path / "c", workers=3, names=blockruns.ORDER[:5],
                             admission=short)
    assert sorted(logs) == sorted(blockruns.ORDER[:5]) and most[0] == 1
    roomy = blockruns.Admission(mem_available=lambda: 1e12, poll_s=0.001, settle_s=0.0)
    going[0], most[0] = 0, 0
    blockruns.run_all(tmp_path, tmp_path / "h", tmp_path / "c", workers=3, names=blockruns.ORDER[:6], admission=roomy)
    assert most[0] == 3


def test_run_all_keeps_its_workers_at_ngspices_priority_and_the_idle_ones_beside(monkeypatch, tmp_path):
    """Two workers and two idle places over six runs: at most two runs at ngspice's priority and two at the
    idle priority at once, all four places used, every run made once; without idle places none is idle."""
    import threading
    import time as real_time
    going, most, seen, lock = {False: 0, True: 0}, {False: 0, True: 0}, [], threading.Lock()

    def fake_run_one(name, folder, header, cells, idle=False):
        with lock:
            going[idle] += 1
            most[idle] = max(most[idle], going[idle])
            seen.append((name, idle))
        real_time.sleep(0.05)
        with lock:
            going[idle] -= 1
        return f"{name} log"
    monkeypatch.setattr(blockruns, "run_one", fake_run_one)
    roomy = blockruns.Admission(mem_available=lambda: 1e12, poll_s=0.001, settle_s=0.0)
    names = blockruns.ORDER[:6]
    logs = blockruns.run_all(tmp_path, tmp_path / "h", tmp_path / "c", workers=2, names=names, admission=roomy,
                             idle_workers=2)
    assert sorted(logs) == sorted(names) and sorted(name for name, _ in seen) == sorted(names)
    assert most == {False: 2, True: 2}
    seen.clear()
    blockruns.run_all(tmp_path, tmp_path / "h", tmp_path / "c", workers=3, names=names, admission=roomy)
    assert not any(idle for _, idle in seen) and len(seen) == 6


@pytest.mark.parametrize("text, count", [("", blockruns.IDLE_WORKERS), ("0", 0), ("2", 2), (" 3 ", 3)])
def test_block_idle_workers_from_the_environment(text, count):
    assert blockruns.block_idle_workers({"CELSI_BLOCK_IDLE_WORKERS": text}) == count


@pytest.mark.parametrize("text", ["-1", "two", "1.5"])
def test_block_idle_workers_refuses_what_is_no_count(text):
    with pytest.raises(blockruns.BlockRunError, match="from 0 up"):
        blockruns.block_idle_workers({"CELSI_BLOCK_IDLE_WORKERS": text})


# ---- measure: every block run's record and log of known answer, the parameters that come out ----

def write_dat(path, data):
    """A wrdata file (wr_singlescale, wr_vecnames) of the record `data`, time first."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table) + "\n")


GAIN, LIMIT, F3DB, PA_DELAY, PA_OFFSET = 4.7, 0.8, 2.5e9, 25e-12, 0.002   # the preamp of the fit's record
STB_CODE_STEP = 15e-12                     # s: clk_e 500 ps + 15 ps a code after the strobe's launch
STB_SETTING_STEP = 10e-12                  # s: and 10 ps more a setting
SUPPLY_DELAYS = (620e-12, 600e-12)         # s: clk_e at code 16, vdd_rx 20 mV below and above vdd


def block_runs(folder):
    """Every block run's record and log in folder/<run>, with known answers; returns the logs."""
    write_dat(folder / "link_steps" / "link_steps.dat", line_record())
    t = np.arange(0, 21.3e-9, DT)
    rx = np.full(t.size, 0.689)
    for name, start in blockruns.XTALK_STARTS_S.items():
        size = {"a_rise": 0.017, "a_fall": -0.015, "b_rise": 0.012, "b_fall": -0.010}[name]
        rx += size * ((t >= start + 100e-12) & (t < start + 200e-12))
    write_dat(folder / "link_xtalk" / "link_xtalk.dat", {"time": t, "v(rx)": rx})
    # the preamp: the record of test_the_preamp_fit_recovers_known_parameters
    t, vin = preamp_stimulus()
    out = blockruns.preamp_model(t, vin, GAIN, LIMIT, F3DB, PA_DELAY, PA_OFFSET)
    write_dat(folder / "pa_fit" / "pa_fit.dat", {"time": t, "v(pad)": vin + 0.9, "v(vref)": np.full(t.size, 0.9),
                                                 "v(xfe.pa_p)": out + 1.4, "v(xfe.pa_n)": np.full(t.size, 1.4)})
    # the strobe: run k carries its setting's codes (blockruns.stb_run) on its launches 1, 3, 5, 7,
    # 10 ps later a setting; clk_o 530 ps after clk_e
    for k, name in enumerate(blockruns.STB_RUNS):
        setting, codes = blockruns.stb_run(name)
        code = np.asarray(codes)[np.clip((np.arange(10) - 1) // 2, 0, 3)]
        d_e = 500e-12 + STB_CODE_STEP * code + STB_SETTING_STEP * setting
        write_dat(folder / name / "stb_codes.dat", strobe_record(d_e, d_e + 530e-12))
    # stb_supply: launches 1 and 4 (3 ns apart), the first at vdd - 20 mV
    d_e = np.where(np.arange(10) < 4, SUPPLY_DELAYS[0], SUPPLY_DELAYS[1])
    write_dat(folder / "stb_supply" / "stb_supply.dat", strobe_record(d_e, d_e + 530e-12))
    # the slicers: sensitivities centred 40 ps (E) and 25 ps (O) after their clocks' 50 % points
    for part, name in enumerate(blockruns.APERTURE_RUNS):
        write_dat(folder / name / "sa_aperture.dat", record({"e": gaussian(40e-12, 15e-12),
                                                             "o": gaussian(25e-12, 15e-12)}, part))
    (folder / "chan_ac").mkdir()
    f = np.linspace(1e8, 4e9, 40)
    s21 = 10 ** (-(1.0 + f / 1e9 * 1.5) / 20) * np.exp(-1j * f / 1e9)        # 2.5 dB at 1 GHz
    (folder / "chan_ac" / "chan_ac.s21").write_text(
        "frequency s21_re s21_im\n" + "".join(f"{x:.9e} {s.real:.9e} {s.imag:.9e}\n" for x, s in zip(f, s21)))
    dac = "dac_vdd_v 1.8 dac_vtt_v 0.9\n" + "".join(f"dac_code {code} vref_v {0.76 + 0.28 * code / 63:.9g}\n"
                                                      for code in range(64))
    return {"pa_ac": f"pa_gain_db = {20 * math.log10(GAIN):.9g}\npa_out_diff_v = {-PA_OFFSET * GAIN:.9g}\n"
                     f"pa_onoise_total_v = {0.0047 * GAIN:.9g}\npa_f3db_hz = 2.4e9\npa_tail_a = 0.0004\n"
                     "pa_out_cm_v = 1.4\npa_nbias_v = 0.6\npa_tail_node_v = 0.2\n",
            "sa_offset": "sa_offset_e_v = 0.0052\nsa_offset_o_v = -0.0031\n",
            **{name: f"sa_part = {part}\nsa_anchor_e_s = {ANCHOR['e']:.9g}\nsa_anchor_o_s = {ANCHOR['o']:.9g}\n"
               for part, name in enumerate(blockruns.APERTURE_RUNS)},
            "dac_codes": dac,
            "drv_static": "RESULT z_high_ohm 300.8\nRESULT z_low_ohm 296.1\nRESULT r_term_at_high_ohm 99.0\n"
                          "RESULT r_term_at_low_ohm 101.5\nRESULT c_pad_f 1.2e-13\nRESULT c_in_effective_f 9e-15\n"}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    logs = block_runs(folder)
    entries = blockruns.measure(folder, logs, "tt_025C_1v80", VDD, 0.9, folder / "header.spice")
    from celsi import params
    params.document(blockruns.corner_fields("tt_025C_1v80", VDD, 0.9), "tests", entries)   # a whole document
    return {name: entry["value"] for name, entry in entries.items()}, entries


def test_measure_takes_the_line_and_the_crosstalk(measured):
    p, _ = measured
    assert p["phase_edge_lag_s"] == pytest.approx(16e-12, abs=0.5e-12)
    assert (p["pad_low_v"], p["pad_high_v"]) == (pytest.approx(0.69), pytest.approx(1.11))
    assert p["line_rise_step_v"][-1] == pytest.approx(0.42) and p["line_fall_step_v"][-1] == pytest.approx(0.42)
    k = int(round(150e-12 / blockruns.STEP_DT_S))
    assert [p[f"xtalk_{name}_v"][k] for name in ("a_rise", "a_fall", "b_rise", "b_fall")] == \
        pytest.approx([0.017, -0.015, 0.012, -0.010])


def test_measure_refers_the_preamps_offset_and_noise_to_its_input(measured):
    """pa_ac's output offset -9.4 mV at a gain of 4.7 (13.44 dB) is +2 mV at the input; its output noise
    22.1 mV rms is 4.7 mV at the input; the slicers' offsets (5.2 and -3.1 mV, front end's) less the
    preamp's 2 mV: 3.2 and -5.1 mV. The fit finds the record's preamp."""
    p, _ = measured
    assert p["pa_offset_v"] == pytest.approx(PA_OFFSET, rel=1e-6)
    assert p["noise_in_rms_v"] == pytest.approx(0.0047, rel=1e-6)
    assert p["sa_offset_e_v"] == pytest.approx(0.0032, rel=1e-6)
    assert p["sa_offset_o_v"] == pytest.approx(-0.0051, rel=1e-6)
    # each slicer's lag, the centroid of its own sensitivity (not the other's)
    assert p["sa_aperture_e_s"] == pytest.approx(40e-12, abs=0.3e-12)
    assert p["sa_aperture_o_s"] == pytest.approx(25e-12, abs=0.3e-12)
    assert p["pa_gain"] == pytest.approx(GAIN, rel=0.02) and p["pa_limit_v"] == pytest.approx(LIMIT, rel=0.02)
    assert p["pa_f3db_hz"] == pytest.approx(F3DB, rel=0.03) and p["pa_delay_s"] == pytest.approx(PA_DELAY, abs=2e-12)
    assert p["pa_ac_gain_db"] == pytest.approx(20 * math.log10(GAIN))


def test_measure_takes_each_strobe_code_and_the_supply_sensitivity(measured):
    """clk_e 500 ps + 15 ps a code, clk_o 530 ps after; stb_supply's clk_e is 620 ps at vdd - 20 mV and
    600 ps at vdd + 20 mV: -20 ps / 40 mV = -0.5 ns/V (faster at the higher supply), and a jitter of
    |-0.5 ns/V| x 5 mV = 2.5 ps rms."""
    p, _ = measured
    expected = np.concatenate([500e-12 + STB_CODE_STEP * np.arange(32) + STB_SETTING_STEP * s for s in range(4)])
    # within 3 ps: the records' 2 ps grid (DT), which the fit of eight codes carries to the others
    assert p["stb_clk_e_s"] == pytest.approx(expected, abs=3e-12)
    # clk_o within 4 ps: the record's clk_o pulses (strobe_record) overlap by a picosecond where the code
    # jumps by 16 codes between two launches, which the fit spreads over the codes
    assert np.asarray(p["stb_clk_o_s"]) - np.asarray(p["stb_clk_e_s"]) == pytest.approx(np.full(128, 530e-12), abs=4e-12)
    assert p["stb_lost"] == [0.0] * 128
    assert max(p["stb_fit_rms_s"]) < 2e-12
    assert p["stb_fit_e_s"][6:12] == pytest.approx([510e-12] + [STB_CODE_STEP * 2 ** b for b in range(5)], abs=2e-12)
    assert p["stb_supply_sens_s_per_v"] == pytest.approx(-0.5e-9, rel=0.02)
    assert p["supply_noise_rms_v"] == pytest.approx(blockruns.SUPPLY_NOISE_RMS_V)
    assert p["jitter_rms_s"] == pytest.approx(2.5e-12, rel=0.02)


def test_measure_takes_the_dac_the_driver_and_the_channel(measured):
    p, entries = measured
    assert p["dac_vref_v"][0] == pytest.approx(0.76) and p["dac_vref_v"][63] == pytest.approx(1.04)
    assert (p["drv_source_up_ohm"], p["drv_source_down_ohm"]) == (300.8, 296.1)
    assert (p["term_at_high_ohm"], p["term_at_low_ohm"]) == (99.0, 101.5)
    assert p["pad_c_f"] == pytest.approx(120e-15) and p["drv_in_c_f"] == pytest.approx(9e-15)
    assert p["channel_loss_db"] == pytest.approx(2.5, abs=0.01)
    assert entries["stb_supply_sens_s_per_v"]["unit"] == "s/V" and "at tt_025C_1v80" in entries["pa_gain"]["run"]


def test_measure_fails_on_a_missing_figure_or_run(measured, tmp_path):
    logs = block_runs(tmp_path)
    spoiled = dict(logs, pa_ac=logs["pa_ac"].replace("pa_gain_db = ", "pa_gain_db = x"))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.measure(tmp_path, spoiled, "tt_025C_1v80", VDD, 0.9, tmp_path / "header.spice")
    (tmp_path / "link_xtalk" / "link_xtalk.dat").unlink()
    with pytest.raises(waves.MeasurementError):
        blockruns.measure(tmp_path, logs, "tt_025C_1v80", VDD, 0.9, tmp_path / "header.spice")


def test_strobe_codes_take_a_code_whose_clock_rises_are_irregular_for_lost():
    """A glitch rise at 7.5 ns (clk_e low), while clk_e still toggles, breaks the one-rise-a-period count at the
    third code (measured on the rise after the 7 ns launch): the first two codes are measured, the third
    is lost and the fourth is not measured; without the glitch all four are measured."""
    d_e = np.full(10, 0.95e-9)
    e, o, lost = blockruns.strobe_codes(strobe_record(d_e, d_e + 0.5e-9), VDD)
    assert e == pytest.approx(np.full(4, 0.95e-9), abs=2e-12) and not lost.any()
    record = strobe_record(d_e, d_e + 0.5e-9)
    t = record["time"]
    record["v(clk_e)"] = record["v(clk_e)"] + VDD * ((t >= 7.5e-9) & (t < 7.52e-9))
    e, o, lost = blockruns.strobe_codes(record, VDD)
    assert e[:2] == pytest.approx([0.95e-9, 0.95e-9], abs=2e-12) and np.isnan(e[2:]).all()
    assert lost.tolist() == [False, False, True, False]
    # a record whose strobe never launches is refused, not read as every code lost
    record["v(ph180)"] = np.zeros(t.size)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.strobe_codes(record, VDD)
