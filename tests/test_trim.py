"""Known-answer tests of the strobe trim figures (celsi.trim)."""

import math

import pytest

from celsi import trim

BASE_PS = 250.0  # code-0 delay of the test ramps, ps
STEP_PS = 14.0   # step of the linear test ramp, ps


def ramp(step=STEP_PS, base=BASE_PS):
    """A linear trim: d[k] = base + k * step."""
    return [base + k * step for k in range(trim.CODES)]


def test_linear_ramp_known_figures():
    d = ramp()
    assert trim.step_max_ps(d) == pytest.approx(STEP_PS)
    assert trim.range_ps(d) == pytest.approx(31 * STEP_PS)  # 434 ps
    assert trim.reversals(d) == 0
    assert trim.steps_ps(d) == pytest.approx([STEP_PS] * 31)


def test_factor_of_two_is_caught():
    # A ramp of twice the step must give twice the step and range, not the same figures.
    single, double = ramp(STEP_PS), ramp(2 * STEP_PS)
    assert trim.step_max_ps(double) == pytest.approx(2 * trim.step_max_ps(single))
    assert trim.range_ps(double) == pytest.approx(62 * STEP_PS)
    assert trim.step_max_ps(single) != pytest.approx(2 * STEP_PS)
    assert trim.range_ps(single) != pytest.approx(62 * STEP_PS)


def test_one_planted_reversal_found():
    d = ramp()
    d[17] = d[16] - 3.0  # code 17 below code 16: one reversal (code 18 still above 17)
    assert trim.reversals(d) == 1
    # the step into code 18 is now 2*14 + 3 = 31 ps, the largest
    assert trim.step_max_ps(d) == pytest.approx(2 * STEP_PS + 3.0)


def test_equal_neighbours_count_as_a_reversal():
    d = ramp()
    d[5] = d[4]  # not above the previous code
    assert trim.reversals(d) == 1


def test_backwards_trim_is_all_reversals_and_negative_range():
    d = ramp()[::-1]
    assert trim.reversals(d) == 31
    assert trim.range_ps(d) == pytest.approx(-31 * STEP_PS)


@pytest.mark.parametrize("where", [1, 16, 31])
def test_largest_step_found_wherever_it_is(where):
    # Unequal steps: one step of 19 ps among 14 ps ones, at the start, the middle carry and the end.
    steps = [STEP_PS] * 31
    steps[where - 1] = 19.0
    d = [BASE_PS]
    for step in steps:
        d.append(d[-1] + step)
    assert trim.step_max_ps(d) == pytest.approx(19.0)
    assert trim.range_ps(d) == pytest.approx(30 * STEP_PS + 19.0)


def test_unequal_steps_in_both_orders():
    # Two different large steps; the worst must be found whichever comes first.
    steps = [10.0] * 31
    steps[3], steps[20] = 18.0, 12.0
    forward = [BASE_PS]
    for step in steps:
        forward.append(forward[-1] + step)
    backward_steps = steps[::-1]
    backward = [BASE_PS]
    for step in backward_steps:
        backward.append(backward[-1] + step)
    assert trim.step_max_ps(forward) == pytest.approx(18.0)
    assert trim.step_max_ps(backward) == pytest.approx(18.0)
    assert trim.range_ps(forward) == pytest.approx(trim.range_ps(backward))


def test_a_large_negative_step_is_a_step_too():
    d = ramp()
    d[10] = d[9] - 40.0
    assert trim.step_max_ps(d) == pytest.approx(40.0 + 2 * STEP_PS)  # back up into code 11
    assert trim.reversals(d) == 1


def test_figures_dict():
    assert trim.figures(ramp()) == {"step_max_ps": pytest.approx(STEP_PS),
                                    "range_ps": pytest.approx(31 * STEP_PS), "reversals": 0}


@pytest.mark.parametrize("bad", [
    None, "", "1 2 3", ramp()[:31], ramp() + [700.0], [], 42,
    ramp()[:5] + [None] + ramp()[6:], ramp()[:5] + ["300"] + ramp()[6:],
    ramp()[:5] + [math.nan] + ramp()[6:], ramp()[:5] + [math.inf] + ramp()[6:],
    ramp()[:5] + [True] + ramp()[6:],
])
def test_missing_or_garbled_delays_raise(bad):
    for function in (trim.step_max_ps, trim.range_ps, trim.reversals, trim.figures):
        with pytest.raises(ValueError):
            function(bad)


def log_text(delays):
    lines = ["ngspice banner", "No. of Data Rows : 5001"]
    lines += [f"trim_code {code} delay_ps {delay:.3f}" for code, delay in enumerate(delays)]
    return "\n".join(lines) + "\n"


def test_parse_log_round_trip():
    d = ramp()
    assert trim.parse_log(log_text(d)) == pytest.approx(d)


def test_parse_log_out_of_order_lines():
    d = ramp()
    lines = log_text(d).splitlines()
    lines[2:] = lines[2:][::-1]
    assert trim.parse_log("\n".join(lines)) == pytest.approx(d)


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("trim_code 7 delay_ps", "trim_code 7 delay_ns"),
    lambda t: t.replace("trim_code 12 delay_ps 418.000", "trim_code 12 delay_ps abc"),
    lambda t: t.replace("trim_code 3 delay_ps 292.000\n", ""),
    lambda t: t + "trim_code 3 delay_ps 292.000\n",
    lambda t: t + "trim_code 32 delay_ps 900.000\n",
    lambda t: t.replace("trim_code 9 delay_ps 376.000", "trim_code 9"),
    lambda t: "",
])
def test_parse_log_garbled_or_missing_raises(mangle):
    with pytest.raises(ValueError):
        trim.parse_log(mangle(log_text(ramp())))


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "trim.log"
    path.write_text(log_text(ramp()))
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["step_max_ps = 14.000", "range_ps = 434.000", "reversals = 0"]


def test_main_fails_on_missing_file(tmp_path):
    assert trim.main([str(tmp_path / "absent.log")]) != 0


# ---- the strobe path's figures (parse_path_log, supply_ps_per_mv, path_figures) ----------------------

PATH_BASE_PS = 430.0    # path_e at code 0 of the test log, ps
PATH_STEP_PS = 12.0     # path_e step a code, ps


def path_line(code, path_e, duty):
    values = dict(pre_rise_ps=50.0, pre_fall_ps=76.0, buf_rise_ps=84.0, buf_fall_ps=72.0,
                  trim_rise_ps=240.0 + code * 11.0, trim_fall_ps=232.0 + code * 11.0,
                  path_e_ps=path_e, path_o_ps=path_e - 20.0, duty_ps=duty)
    return f"path_code {code} " + " ".join(f"{name} {values[name]:.3f}" for name in trim.PATH_FIELDS)


def path_log(duties=None, supplies=((0, 20.0, 450.0, 430.0), (16, 20.0, 640.0, 610.0))):
    duties = duties or [-6.0 + 0.1 * k for k in range(trim.CODES)]
    lines = ["ngspice banner"]
    lines += [path_line(k, PATH_BASE_PS + k * PATH_STEP_PS, duties[k]) for k in range(trim.CODES)]
    lines += [f"supply_code {code} dv_mv {dv:.1f} path_low_ps {low:.3f} path_high_ps {high:.3f}"
              for code, dv, low, high in supplies]
    return "\n".join(lines) + "\n"


def test_supply_sensitivity_known_answer_and_sign():
    # 20 ps slower 20 mV below than 20 mV above: 0.5 ps/mV; faster at low vdd gives a negative figure
    assert trim.supply_ps_per_mv(510.0, 490.0, 20.0) == pytest.approx(0.5)
    assert trim.supply_ps_per_mv(490.0, 510.0, 20.0) == pytest.approx(-0.5)
    # the step is the half-width: twice the step halves the figure (a factor of 2 is caught)
    assert trim.supply_ps_per_mv(510.0, 490.0, 10.0) == pytest.approx(1.0)


@pytest.mark.parametrize("dv", [0.0, -20.0, math.nan, math.inf])
def test_supply_sensitivity_bad_step_raises(dv):
    with pytest.raises(ValueError):
        trim.supply_ps_per_mv(510.0, 490.0, dv)


def test_supply_sensitivity_bad_delay_raises():
    with pytest.raises(ValueError):
        trim.supply_ps_per_mv(math.nan, 490.0, 20.0)


def test_path_figures_known_answers():
    paths, supplies = trim.parse_path_log(path_log())
    assert len(paths) == trim.CODES and sorted(supplies) == [0, 16]
    assert paths[5]["path_e_ps"] == pytest.approx(PATH_BASE_PS + 5 * PATH_STEP_PS)
    f = trim.path_figures(paths, supplies)
    assert f["path_e_code0_ps"] == pytest.approx(PATH_BASE_PS)
    assert f["path_e_code31_ps"] == pytest.approx(PATH_BASE_PS + 31 * PATH_STEP_PS)
    assert f["path_range_ps"] == pytest.approx(31 * PATH_STEP_PS)
    assert f["path_step_max_ps"] == pytest.approx(PATH_STEP_PS)
    assert f["duty_min_ps"] == pytest.approx(-6.0)
    assert f["duty_max_ps"] == pytest.approx(-6.0 + 3.1)
    assert f["supply_ps_per_mv_code0"] == pytest.approx(0.5)
    assert f["supply_ps_per_mv_code16"] == pytest.approx(0.75)
    assert f["supply_ps_per_mv"] == pytest.approx(0.75)


@pytest.mark.parametrize("order", [1, -1])
def test_path_figures_worst_supply_in_both_orders(order):
    supplies = [(0, 20.0, 460.0, 430.0), (31, 20.0, 820.0, 800.0)][::order]   # 0.75 and 0.5 ps/mV
    f = trim.path_figures(*trim.parse_path_log(path_log(supplies=supplies)))
    assert f["supply_ps_per_mv"] == pytest.approx(0.75)


def test_path_figures_worst_duty_in_both_orders():
    duties = [0.0] * trim.CODES
    duties[3], duties[27] = 14.0, -9.0
    for order in (duties, duties[::-1]):
        f = trim.path_figures(*trim.parse_path_log(path_log(duties=order)))
        assert f["duty_max_ps"] == pytest.approx(14.0)
        assert f["duty_min_ps"] == pytest.approx(-9.0)


def test_path_figures_negative_worst_keeps_its_sign():
    supplies = [(0, 20.0, 430.0, 460.0), (16, 20.0, 620.0, 610.0)]               # -0.75 and +0.25 ps/mV
    f = trim.path_figures(*trim.parse_path_log(path_log(supplies=supplies)))
    assert f["supply_ps_per_mv"] == pytest.approx(-0.75)


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("path_code 7 pre_rise_ps", "path_code 7 pre_rise_ns"),           # wrong field
    lambda t: t.replace(path_line(9, PATH_BASE_PS + 9 * PATH_STEP_PS, -6.0 + 0.9) + "\n", ""),  # code missing
    lambda t: t + path_line(3, 500.0, 0.0) + "\n",                                     # code twice
    lambda t: t + path_line(32, 900.0, 0.0) + "\n",                                    # code out of range
    lambda t: t.replace("path_e_ps 490.000", "path_e_ps nan"),                         # not finite
    lambda t: t.replace("path_e_ps 490.000", "path_e_ps abc"),                         # not a number
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("supply_code")),  # no supply line
    lambda t: t.replace("supply_code 0 dv_mv 20.0", "supply_code 0 dv_mv 0.0"),        # zero step
    lambda t: t + "supply_code 0 dv_mv 20.0 path_low_ps 1 path_high_ps 2\n",           # supply twice
    lambda t: t.replace("path_high_ps 430.000", "path_high_ps"),                       # value missing
    lambda t: "",
])
def test_parse_path_log_garbled_or_missing_raises(mangle):
    text = mangle(path_log())
    assert text != path_log()
    with pytest.raises(ValueError):
        trim.parse_path_log(text)


def test_parse_path_log_rejects_non_text():
    with pytest.raises(ValueError):
        trim.parse_path_log(None)


def test_main_path_prints_figures(tmp_path, capsys):
    path = tmp_path / "stb_path.log"
    path.write_text(path_log())
    assert trim.main(["--path", str(path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["path_range_ps"]) == pytest.approx(31 * PATH_STEP_PS)
    assert float(out["supply_ps_per_mv"]) == pytest.approx(0.75)


def test_main_path_fails_on_garbled_log(tmp_path):
    path = tmp_path / "stb_path.log"
    path.write_text(path_log().replace("path_code 4 ", "path_code four "))
    assert trim.main(["--path", str(path)]) == 1


def test_main_takes_one_mode():
    """No log, or a log with --bench, is a bad command line (exit 2): the bench reads no log."""
    assert trim.main([]) == 2
    assert trim.main(["some.log", "--bench"]) == 2


def test_main_bench_without_signoff_inputs_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VTT"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["--bench"]) == 1


DECK_TEXT = """trim test deck
.include channel/chan_3mm.spice
.control
let setting = 0
let code = 0
while code < 32
  echo "trim_setting $&setting code $&code delay_ps 1 path_ps 2"
  let code = code + 1
end
.endc
.end
"""


def test_part_deck_sets_the_loop_to_its_setting_and_codes_and_includes_the_header_and_cells():
    lines = trim.part_deck(DECK_TEXT, 16, 32, 2).splitlines()
    assert lines[:3] == ["trim test deck", ".include header.spice", ".include cells.spice"]
    assert "let code = 16" in lines and "while code < 32" in lines and "let code = 0" not in lines
    assert "let setting = 2" in lines and "let setting = 0" not in lines
    lines = trim.part_deck(DECK_TEXT, 0, 16).splitlines()
    assert "let code = 0" in lines and "while code < 16" in lines and "while code < 32" not in lines
    assert "let setting = 0" in lines
    assert lines[-1] == ".end" and "  let code = code + 1" in lines


@pytest.mark.parametrize("text, first, end, setting", [
    (DECK_TEXT.replace("let code = 0\n", ""), 0, 16, 0),                    # no loop start
    (DECK_TEXT.replace("let setting = 0\n", ""), 0, 16, 0),                 # no setting line
    (DECK_TEXT.replace("while code < 32", "while code < 31"), 0, 16, 0),      # a loop of another length
    (DECK_TEXT.replace("let code = 0\n", "let code = 0\nlet code = 0\n"), 0, 16, 0),  # twice
    (DECK_TEXT, 16, 16, 0), (DECK_TEXT, -1, 16, 0), (DECK_TEXT, 16, 33, 0), (DECK_TEXT, 20, 10, 0),
    (DECK_TEXT, 0, 32, 4), (DECK_TEXT, 0, 32, -1), (DECK_TEXT, 0, 32, True), (DECK_TEXT, 0, 32, "1")])
def test_part_deck_refuses_a_deck_or_bounds_it_cannot_split(text, first, end, setting):
    with pytest.raises(ValueError):
        trim.part_deck(text, first, end, setting)


def test_the_benchs_parts_cover_the_slow_settings_codes_once_and_the_design_runs_every_setting():
    pairs = [(setting, code) for setting, first, end in trim.PARTS for code in range(first, end)]
    assert sorted(pairs) == [(s, k) for s in trim.SLOW_SETTINGS for k in range(trim.CODES)]
    assert len(pairs) == len(set(pairs)) and len(trim.PARTS) == 2 * len(trim.SLOW_SETTINGS)
    pairs = [(setting, code) for setting, first, end in trim.ALL_SETTINGS_PARTS for code in range(first, end)]
    assert sorted(pairs) == [(s, k) for s in range(trim.SETTINGS) for k in range(trim.CODES)]
    assert len(pairs) == len(set(pairs)) and len(trim.ALL_SETTINGS_PARTS) == 4


def test_the_committed_deck_splits():
    for setting, first, end in trim.PARTS + trim.ALL_SETTINGS_PARTS:
        text = trim.part_deck(trim.DECK.read_text(), first, end, setting)
        assert f"while code < {end}" in text and f"let setting = {setting}" in text


def test_the_slow_settings_are_settings_and_hold_the_trainings_first():
    """The training starts on setting 0 and can end there at every corner, so the slow corner's rows
    judge it, beside the slow corner's own setting 1."""
    assert set(trim.SLOW_SETTINGS) <= set(range(trim.SETTINGS)) and len(set(trim.SLOW_SETTINGS)) == len(trim.SLOW_SETTINGS)
    assert 0 in trim.SLOW_SETTINGS and 1 in trim.SLOW_SETTINGS


def settings_log(delays, paths=None, lose=()):
    """A bench log: delays {setting: 32 ps}, paths the same (delay + 300 ps where not given); the pairs in
    lose print as lost."""
    lines = ["ngspice banner"]
    for setting in sorted(delays):
        for code, delay in enumerate(delays[setting]):
            if (setting, code) in lose:
                lines.append(f"trim_setting {setting} code {code} lost")
            else:
                path = paths[setting][code] if paths else delay + 300.0
                lines.append(f"trim_setting {setting} code {code} delay_ps {delay:.3f} path_ps {path:.3f}")
    return "\n".join(lines) + "\n"


def parse_all(text):
    """A log of every setting, as a design run of --all-settings writes it."""
    return trim.parse_settings_log(text, range(trim.SETTINGS))


def four_ramps():
    """Setting s: base 250 + 100 s ps, step 10 + 2 s ps (0: 10, 1: 12, 2: 14, 3: 16 ps)."""
    return {s: ramp(step=10.0 + 2 * s, base=250.0 + 100 * s) for s in range(trim.SETTINGS)}


def test_parse_settings_log_round_trip():
    d = four_ramps()
    delays, paths = parse_all(settings_log(d))
    for s in range(trim.SETTINGS):
        assert delays[s] == pytest.approx(d[s])
        assert paths[s] == pytest.approx([x + 300.0 for x in d[s]])


def test_parse_settings_log_keeps_a_lost_code_as_none():
    delays, paths = parse_all(settings_log(four_ramps(), lose={(3, 30), (3, 31)}))
    assert delays[3][30] is None and delays[3][31] is None and paths[3][31] is None
    assert delays[3][29] == pytest.approx(250.0 + 300 + 29 * 16.0)


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("trim_setting 1 code 7 delay_ps", "trim_setting 1 code 7 delay_ns"),
    lambda t: t.replace("trim_setting 2 code 3 delay_ps 492.000", "trim_setting 2 code 3 delay_ps abc"),
    lambda t: t.replace("trim_setting 0 code 3 delay_ps 280.000 path_ps 580.000\n", ""),
    lambda t: t + "trim_setting 0 code 3 delay_ps 280.000 path_ps 580.000\n",
    lambda t: t + "trim_setting 0 code 32 delay_ps 900.000 path_ps 1200.000\n",
    lambda t: t + "trim_setting 4 code 3 delay_ps 900.000 path_ps 1200.000\n",
    lambda t: t.replace("trim_setting 0 code 9 delay_ps 340.000 path_ps 640.000", "trim_setting 0 code 9 delay_ps 340.000"),
    lambda t: t.replace("trim_setting 0 code 9 delay_ps 340.000", "trim_setting 0 code 9 delay_ps nan"),
    lambda t: t.replace("trim_setting 0 code 9 delay_ps 340.000 path_ps 640.000", "trim_setting 0 code 9 lost now"),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("trim_setting 3")),
    lambda t: "",
])
def test_parse_settings_log_garbled_or_missing_raises(mangle):
    with pytest.raises(ValueError):
        parse_all(mangle(settings_log(four_ramps())))


def test_setting_figures_known_answers():
    f = trim.setting_figures(ramp(step=12.0))
    assert f == {"lost_codes": 0, "step_max_ps": pytest.approx(12.0), "range_ps": pytest.approx(372.0), "reversals": 0}


def test_setting_figures_with_lost_codes_count_them_and_stop_at_the_first():
    d = ramp(step=12.0)
    d[20] = None
    d[25] = None
    f = trim.setting_figures(d)
    assert f["lost_codes"] == 2 and f["first_lost_code"] == 20
    assert f["range_ps"] == pytest.approx(19 * 12.0) and f["step_max_ps"] == pytest.approx(12.0)


@pytest.mark.parametrize("bad", [None, ramp()[:31], [None] + ramp()[1:], ramp()[:1] + [None] + ramp()[2:], "x" * 32])
def test_setting_figures_refuses_what_it_cannot_judge(bad):
    with pytest.raises(ValueError):
        trim.setting_figures(bad)


def test_bench_lines_print_every_setting_and_the_rows_over_the_slow_settings():
    d = four_ramps()
    d[1][17] = d[1][16] - 3.0   # one reversal, on setting 1 only
    lines = trim.bench_lines(*parse_all(settings_log(d)))
    values = dict(line.split(" = ") for line in lines if " = " in line)
    for s in range(trim.SETTINGS):
        assert float(values[f"s{s}_range_ps"]) == pytest.approx(31 * (10.0 + 2 * s))   # code 17 alone moved
        assert values[f"s{s}_lost_codes"] == "0"
        assert float(values[f"s{s}_path_code0_ps"]) == pytest.approx(550.0 + 100 * s)
    assert values["reversals"] == "1" and values["s1_reversals"] == "1" and values["s0_reversals"] == "0"
    assert sum(values[f"s{s}_reversals"] == "0" for s in range(trim.SETTINGS)) == trim.SETTINGS - 1
    # setting 1's reversal is a step of 2 * 12 + 3 ps (code 17 back to 16's less 3 ps, then on to 18)
    assert float(values["step_max_ps"]) == pytest.approx(2 * 12.0 + 3.0) and values["step_max_setting"] == "1"
    # the least range: setting 0's 310 ps (setting 1's is 372 ps)
    assert float(values["range_ps"]) == pytest.approx(310.0) and values["range_setting"] == "0"


def test_bench_lines_take_the_worst_of_the_slow_settings_in_either_order():
    """Unequal figures both ways round: the larger step and the smaller range from whichever setting
    has them, and the reversals of both added."""
    for first, second in ((0, 1), (1, 0)):
        d = four_ramps()
        d[first] = ramp(step=11.0, base=250.0)          # range 341 ps, steps 11 ps
        d[second] = ramp(step=14.0, base=400.0)         # range 434 ps, steps 14 ps
        d[second][5] = d[second][4]                      # one reversal (a step of 0): steps 0 and 28 ps
        d[first][9] = d[first][8] - 1.0                  # one reversal: steps -1 and 23 ps
        values = dict(line.split(" = ") for line in trim.bench_lines(*parse_all(settings_log(d))) if " = " in line)
        assert float(values["step_max_ps"]) == pytest.approx(28.0) and values["step_max_setting"] == str(second)
        assert float(values["range_ps"]) == pytest.approx(341.0) and values["range_setting"] == str(first)
        assert values["reversals"] == "2"


@pytest.mark.parametrize("judged", [(s,) for s in range(4)])
def test_bench_lines_rows_follow_the_judged_settings(judged):
    lines = trim.bench_lines(*parse_all(settings_log(four_ramps())), judged=judged)
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["step_max_ps"]) == pytest.approx(10.0 + 2 * judged[0])
    assert float(values["range_ps"]) == pytest.approx(31 * (10.0 + 2 * judged[0]))


def test_bench_lines_with_a_lost_code_elsewhere_print_it_and_keep_the_rows():
    other = next(s for s in range(trim.SETTINGS) if s not in trim.SLOW_SETTINGS)
    lines = trim.bench_lines(*parse_all(settings_log(four_ramps(), lose={(other, 31)})))
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert values[f"s{other}_lost_codes"] == "1" and values[f"s{other}_first_lost_code"] == "31"
    assert f"trim_setting {other} code 31 lost" in lines and "step_max_ps" in values


@pytest.mark.parametrize("setting", trim.SLOW_SETTINGS)
def test_bench_lines_refuse_a_lost_code_on_a_slow_setting(setting):
    with pytest.raises(ValueError, match=f"setting {setting}.*lost"):
        trim.bench_lines(*parse_all(settings_log(four_ramps(), lose={(setting, 31)})))


def test_bench_lines_refuse_a_log_without_a_slow_setting_or_nothing_to_judge():
    d = {s: r for s, r in four_ramps().items() if s != 0}
    with pytest.raises(ValueError, match="not in the log"):
        trim.bench_lines(*trim.parse_settings_log(settings_log(d), sorted(d)))
    with pytest.raises(ValueError):
        trim.bench_lines(*parse_all(settings_log(four_ramps())), judged=())


def test_main_reads_a_bench_log(tmp_path, capsys):
    path = tmp_path / "bench.log"
    path.write_text(settings_log(four_ramps()))
    assert trim.main(["--all-settings", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    # the slow settings 0 and 1: the larger step setting 1's 12 ps, the least range setting 0's 310 ps
    assert out[-3:] == ["step_max_ps = 12.000", "range_ps = 310.000", "reversals = 0"]


def test_main_fails_on_a_bench_log_with_a_setting_missing(tmp_path):
    path = tmp_path / "bench.log"
    path.write_text("\n".join(l for l in settings_log(four_ramps()).splitlines() if not l.startswith("trim_setting 2")))
    assert trim.main(["--all-settings", str(path)]) == 1


def test_main_reads_the_benchs_log_of_the_slow_settings_and_refuses_other_settings_in_it(tmp_path, capsys):
    """The bench's log holds the slow settings alone: read, its rows printed and no other setting's
    figures; a log that also holds another setting is not the bench's and fails (read it with
    --all-settings), as does one that lacks a slow setting."""
    path = tmp_path / "bench.log"
    path.write_text(settings_log({s: four_ramps()[s] for s in trim.SLOW_SETTINGS}))
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-3:] == ["step_max_ps = 12.000", "range_ps = 310.000", "reversals = 0"]
    figures = {line.split(" = ")[0] for line in out if " = " in line}
    assert {name.split("_")[0] for name in figures if name[0] == "s" and name[1].isdigit()} == {f"s{s}" for s in trim.SLOW_SETTINGS}
    path.write_text(settings_log(four_ramps()))
    assert trim.main([str(path)]) == 1
    for left_out in trim.SLOW_SETTINGS:
        path.write_text(settings_log({s: four_ramps()[s] for s in trim.SLOW_SETTINGS if s != left_out}))
        assert trim.main([str(path)]) == 1
    t = trim.SLOW_SETTINGS[0]
    path.write_text(settings_log({s: r for s, r in four_ramps().items() if s != t}))
    assert trim.main(["--all-settings", str(path)]) == 1
    with pytest.raises(ValueError):
        trim.parse_settings_log(settings_log({s: r for s, r in four_ramps().items() if s != t}), (t,))


def fake_runs(delays, lose=None):
    """run(deck, folder) standing in for ngspice: each part's log holds its setting's codes' lines (those
    of the pair `lose` left out), read from the part lines in the part's deck."""
    def run(deck, folder, idle=False):
        text = deck.read_text()
        setting = int(text.split("let setting = ")[1].split()[0])
        first = int(text.split("let code = ")[1].split()[0])
        end = int(text.split("while code < ")[1].split()[0])
        assert (folder / "header.spice").read_text() == "header" and (folder / "cells.spice").read_text() == "cells"
        return "\n".join(f"trim_setting {setting} code {k} delay_ps {delays[setting][k]:.3f} path_ps {delays[setting][k] + 300:.3f}"
                         for k in range(first, end) if (setting, k) != lose)
    return run


def test_run_parts_joins_the_four_logs(tmp_path):
    (tmp_path / "h.spice").write_text("header")
    (tmp_path / "c.spice").write_text("cells")
    d = four_ramps()
    text = trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=fake_runs(d),
                          parts=trim.ALL_SETTINGS_PARTS)
    delays, _ = parse_all(text)
    assert all(delays[s] == pytest.approx(d[s]) for s in range(trim.SETTINGS))
    assert sorted(p.name for p in tmp_path.iterdir() if p.is_dir()) == [f"setting_{s}_codes_0_31" for s in range(4)]


def test_run_parts_of_the_bench_run_each_slow_settings_two_halves(tmp_path):
    """The bench's default parts: each slow setting's codes 0..15 and 16..31, one folder each; their
    joined log reads as those settings' 32 codes, in order."""
    (tmp_path / "h.spice").write_text("header")
    (tmp_path / "c.spice").write_text("cells")
    d = four_ramps()
    text = trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=fake_runs(d))
    delays, _ = trim.parse_settings_log(text)
    assert sorted(delays) == sorted(trim.SLOW_SETTINGS)
    assert all(delays[s] == pytest.approx(d[s]) for s in trim.SLOW_SETTINGS)
    assert sorted(p.name for p in tmp_path.iterdir() if p.is_dir()) == sorted(
        f"setting_{s}_codes_{a}_{b}" for s in trim.SLOW_SETTINGS for a, b in ((0, 15), (16, 31)))


def test_run_parts_with_a_code_lost_fails_to_parse(tmp_path):
    (tmp_path / "h.spice").write_text("header")
    (tmp_path / "c.spice").write_text("cells")
    text = trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK,
                          run=fake_runs(four_ramps(), lose=(2, 20)), parts=trim.ALL_SETTINGS_PARTS)
    with pytest.raises(ValueError, match="20"):
        parse_all(text)


def test_run_parts_refuses_a_bad_worker_count(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text("header")
    (tmp_path / "c.spice").write_text("cells")
    monkeypatch.setenv("CELSI_TRIM_WORKERS", "zero")
    with pytest.raises(ValueError):
        trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=fake_runs(four_ramps()))


@pytest.mark.parametrize("name, value", [("CELSI_TRIM_WORKERS", "0"), ("CELSI_TRIM_WORKERS", "two"),
                                         ("CELSI_TRIM_WORKERS", "-1"), ("CELSI_TRIM_WORKERS", "1.5"),
                                         ("CELSI_TRIM_IDLE_WORKERS", "x")])
def test_the_bench_refuses_a_bad_worker_count_before_it_writes_a_file(name, value, tmp_path):
    """python3 -m celsi.trim --bench under a good signoff environment at the slow corner, but a worker
    count that is no whole number: refused in one line naming the variable, and the run folder stays
    empty (no part's folder, copy or deck)."""
    from test_commands import command, header_text, listing, refused
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text(header_text("ss_125C_1v71", named=True))
    (tmp_path / "cells.spice").write_text(".subckt nokit_cell a b\nr1 a b 1k\n.ends nokit_cell\n")
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ss_125C_1v71",
           "SIGNOFF_VDD": "1.71", "SIGNOFF_VTT": "0.855", name: value}
    refused(command("trim", "--bench", env=env), "trim:", f"{name}={value!r}", "not a whole number")
    assert listing(run) == []


def test_path_figures_of_a_backward_path_keep_their_signs():
    """A path whose delay falls 12 ps a code: its range is -372 ps (a lost sign would pass it as 372 ps
    of range), its largest step still 12 ps; duties all early (-9 .. -1.5 ps): the largest is -1.5 ps,
    not the 9 ps of the largest magnitude."""
    duties = [-9.0 + 0.25 * k for k in range(trim.CODES)]
    lines = ["ngspice banner"] + [path_line(k, 900.0 - k * PATH_STEP_PS, duties[k]) for k in range(trim.CODES)]
    lines += ["supply_code 16 dv_mv 20.0 path_low_ps 700.000 path_high_ps 690.000"]
    f = trim.path_figures(*trim.parse_path_log("\n".join(lines) + "\n"))
    assert f["path_e_code0_ps"] == pytest.approx(900.0) and f["path_e_code31_ps"] == pytest.approx(528.0)
    assert f["path_range_ps"] == pytest.approx(-31 * PATH_STEP_PS)
    assert f["path_step_max_ps"] == pytest.approx(PATH_STEP_PS)
    assert f["duty_min_ps"] == pytest.approx(-9.0) and f["duty_max_ps"] == pytest.approx(-9.0 + 0.25 * 31)
    assert f["supply_ps_per_mv"] == pytest.approx(0.25)


def test_the_path_is_clk_es_column_not_clk_os():
    """path_line writes path_o 20 ps under path_e: the figures are clk_e's."""
    f = trim.path_figures(*trim.parse_path_log(path_log()))
    assert f["path_e_code0_ps"] == pytest.approx(PATH_BASE_PS) and f["path_e_code0_ps"] != pytest.approx(PATH_BASE_PS - 20)


def test_run_parts_runs_the_parts_beyond_the_workers_at_the_idle_priority(tmp_path, monkeypatch):
    """Two workers and two idle ones: the four parts run at once, two of them at the idle priority; the
    logs come back in part order whichever ran where."""
    (tmp_path / "h.spice").write_text("header")
    (tmp_path / "c.spice").write_text("cells")
    d = four_ramps()
    plain = fake_runs(d)
    seen = []
    import threading
    together = threading.Barrier(4)         # every part waits until all four have started: they run at once

    def run(deck, folder, idle=False):
        seen.append((folder.name, idle))
        together.wait(timeout=60)           # a guard against a hang, not a limit on the work
        return plain(deck, folder)
    monkeypatch.setenv("CELSI_TRIM_WORKERS", "2")
    monkeypatch.setenv("CELSI_TRIM_IDLE_WORKERS", "2")
    text = trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=run,
                          parts=trim.ALL_SETTINGS_PARTS)
    delays, _ = parse_all(text)
    assert all(delays[s] == pytest.approx(d[s]) for s in range(trim.SETTINGS))
    assert sorted(idle for _, idle in seen) == [False, False, True, True]
    assert sorted(name for name, _ in seen) == [f"setting_{s}_codes_0_31" for s in range(4)]
    # no idle worker by default, and no more workers than parts
    seen.clear()
    monkeypatch.delenv("CELSI_TRIM_IDLE_WORKERS")
    monkeypatch.setenv("CELSI_TRIM_WORKERS", "1")

    def one_at_a_time(deck, folder, idle=False):
        seen.append((folder.name, idle))
        return plain(deck, folder)
    trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=one_at_a_time,
                   parts=trim.ALL_SETTINGS_PARTS)
    assert [idle for _, idle in seen] == [False] * 4


def test_run_parts_fails_on_a_failed_part_and_refuses_a_bad_idle_count(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text("header")
    (tmp_path / "c.spice").write_text("cells")
    plain = fake_runs(four_ramps())

    def run(deck, folder, idle=False):
        if folder.name.startswith("setting_2"):
            raise RuntimeError("setting 2's run failed")
        return plain(deck, folder)
    monkeypatch.setenv("CELSI_TRIM_WORKERS", "2")
    monkeypatch.setenv("CELSI_TRIM_IDLE_WORKERS", "2")
    with pytest.raises(RuntimeError, match="setting 2"):
        trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=run,
                       parts=trim.ALL_SETTINGS_PARTS)
    monkeypatch.setenv("CELSI_TRIM_IDLE_WORKERS", "-1")
    with pytest.raises(ValueError):
        trim.run_parts(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", deck=trim.DECK, run=plain)


# ---- the strobe's receiver: the drawn rx_fe, as the decks build it and the texts say ----------------

ROOT = trim.DECK.parent.parent


def subckt_ports(path, name):
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def instances(path, cell):
    """The node lists of the instance lines of `cell` in a deck (X lines whose last word is the cell)."""
    return [line.split()[1:-1] for line in (ROOT / path).read_text().splitlines()
            if line[:1].lower() == "x" and line.split()[-1] == cell]


@pytest.mark.parametrize("deck", ["lane/rx_strobe.spice", "benches/trim.spice"])
def test_the_strobes_receiver_is_the_drawn_rx_fe_into_stb_buf(deck):
    ports = subckt_ports("cells/rx_fe.spice", "rx_fe")
    (fe,) = instances(deck, "rx_fe")
    (buf,) = instances(deck, "stb_buf")
    assert len(fe) == len(ports) and buf[:2] == [fe[ports.index("pre_p")], fe[ports.index("pre_n")]]
    assert instances(deck, "rx_preamp") == []


def diagram():
    text = (ROOT / "README.md").read_text()
    return text.split("## Block diagram\n", 1)[1].split("```\n", 2)[1]


def test_the_readmes_diagram_draws_the_strobes_receiver_as_the_drawn_rx_fe():
    block = diagram()
    (strobe,) = [line for line in block.splitlines() if "stb_buf" in line]
    assert "─► rx_fe ─► pre_p pre_n ─► stb_buf ─► stb_trim ─► clk_buf ─►" in strobe
    assert "rx_preamp" not in block


def test_the_trim_benchs_comments_name_its_receiver_the_drawn_rx_fe():
    lines = (ROOT / "signoff" / "celsi.toml").read_text().splitlines()
    start = lines.index('name = "trim"') - 1
    assert lines[start] == "[[bench]]"
    above = []
    for line in reversed(lines[:start]):
        if not line.startswith("#"):
            break
        above.insert(0, line)
    comment = " ".join(line.lstrip("# ") for line in above)
    assert "whose receiver is the drawn rx_fe" in comment
    # no comment of the file says that the trim bench builds its receiver of the schematic rx_preamp
    comments = " ".join(line.lstrip("# ") for line in lines if line.startswith("#"))
    sentences = [s for s in comments.split(". ") if "trim bench" in s]
    assert sentences and not [s for s in sentences if "rx_preamp" in s]
