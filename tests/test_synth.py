"""celsi.synth (make synth) and flow/lint.sh (make lint).

The quick synthesis's reader on the run folder typed in under tests/cases/synth_run (yosys's stat -json of
the flattened and the hierarchical pass, its log, its check, OpenSTA's output) with the Liberty excerpt
tests/cases/synth_cells.lib, each report also garbled or left out; flow/quick_synth.tcl run by yosys on two
small designs typed in (tests/cases/synth_tiny.sv, synth_tiny_loop.sv), their counts known; the lint on the
rtl as it stands, on two small files typed in (synth_lint_clean.sv, synth_lint_unused.sv), and each waiver
of flow/lint.vlt against the warnings that verilator gives without it. Nothing here is skipped: a missing
yosys, verilator or kit fails the tests that need it.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from celsi import synth

ROOT = synth.ROOT
CASES = ROOT / "tests" / "cases"
RUN = CASES / "synth_run"
CELLS = CASES / "synth_cells.lib"
# the top of the run typed in and of the small designs typed in: celsi_logic (the byte alone, --top celsi_logic)
BYTE = "celsi_logic"


def lib():
    return synth.liberty_cells(CELLS.read_text())


def run_copy(tmp_path):
    """A copy of the typed-in run folder, to garble."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


# ---- the Liberty's kinds -------------------------------------------------------------------------

def test_liberty_kinds_known_answer():
    kinds = lib()
    assert kinds["sky130_fd_sc_hd__nand2_1"] is None and kinds["sky130_fd_sc_hd__conb_1"] is None
    assert [name for name, kind in kinds.items() if kind == "flip_flops"] == [
        "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1"]
    assert kinds["sky130_fd_sc_hd__dlxtp_1"] == "latch_cells"
    assert kinds["sky130_fd_sc_hd__dlclkp_1"] == "clock_gates"
    assert kinds["sky130_fd_sc_hd__sdlclkp_1"] == "clock_gates"        # its latch group inside it: a gate


def test_liberty_kinds_of_the_kit():
    hd = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    path = hd / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"no kit Liberty {path}"
    kinds = synth.liberty_cells(path.read_text())
    counts = {kind: sum(1 for k in kinds.values() if k == kind) for kind in synth.KINDS}
    assert counts == {"flip_flops": 45, "latch_cells": 18, "clock_gates": 6}
    assert kinds["sky130_fd_sc_hd__dfrtp_1"] == "flip_flops" and kinds["sky130_fd_sc_hd__a21oi_1"] is None


def test_an_empty_liberty_is_refused():
    with pytest.raises(synth.SynthError, match="no cell group"):
        synth.liberty_cells("library (x) {\n}\n")


# ---- the run folder typed in ---------------------------------------------------------------------

def test_known_figures():
    figures, modules, warnings, groups = synth.read(RUN, CELLS, BYTE)
    assert list(figures) == list(synth.ORDER)
    assert figures["cells"] == 25
    assert figures["flip_flops"] == 9                  # dfxtp 5 + dfrtp 3 + dfstp 1: every ff group
    assert figures["latch_cells"] == 1 and figures["clock_gates"] == 2
    assert figures["area_um2"] == pytest.approx(321.5)
    assert figures["setup_slack_ns"] == pytest.approx(-0.1234)      # its sign kept
    assert figures["hold_slack_ns"] == pytest.approx(0.0456)
    assert figures["logic_loops"] == 3                 # pass 4.3's three, not 3 + 1 over the passes
    assert figures["latch_warnings"] == 2              # read_slang's and yosys's; not PROC_DLATCH's title
    assert figures["inferred_latches"] == 2            # $_DLATCH_P_ and $dlatch
    assert figures["check_problems"] == 0
    assert warnings["passes"] == {"4.3": 3, "4.7": 1, "4.28": 0}
    assert warnings["loops"] == {"train_unit": [2, ["train_unit.sv:147", "train_unit.sv:349"]],
                                 "celsi_train": [1, ["celsi_train.sv:88"]]}
    assert groups[("setup", "path delay")] == ("u_fifo.sync1[0]$_DFF_PP0_/D", 2.38)    # a name with a space
    assert groups[("setup", "clk125")] == ("u_train.r_hi[3]$_DFF_PP1_/D", -0.12)
    assert groups[("hold", "clk125")] == ("_24620_/D", 0.05)


def test_known_modules():
    _, modules, _, _ = synth.read(RUN, CELLS, BYTE)
    assert list(modules)[0] == "celsi_logic"
    assert modules == {
        "celsi_logic": {"copies": 1, "cells": 6, "flip_flops": 2, "latch_cells": 0, "clock_gates": 0},
        "celsi_train": {"copies": 1, "cells": 14, "flip_flops": 4, "latch_cells": 0, "clock_gates": 0},
        "clk_gate": {"copies": 1, "cells": 1, "flip_flops": 0, "latch_cells": 0, "clock_gates": 1},
        # two copies of different sizes (7 and 8 cells), added up
        "train_unit": {"copies": 2, "cells": 15, "flip_flops": 0, "latch_cells": 0, "clock_gates": 0},
        "prbs7_chk16": {"copies": 2, "cells": 10, "flip_flops": 4, "latch_cells": 0, "clock_gates": 0},
        # one module instantiated twice: its cells counted twice
        "reset_sync": {"copies": 2, "cells": 4, "flip_flops": 4, "latch_cells": 0, "clock_gates": 0},
    }


def test_the_pass_with_the_most_loops_counts_in_either_order():
    text = (RUN / "flat" / "yosys.log").read_text()
    assert synth.log_warnings(text)["logic_loops"] == 3
    # the same passes with the later one reporting more: the later one counts
    later = text.replace("Checking module celsi_logic...\nFound and reported 0 problems.",
                         "Checking module celsi_logic...\n" +
                         "Warning: found logic loop in module celsi_logic:\n"
                         "    cell $x ($mux) source: ../../rtl/celsi_regs.sv:10.1-10.2\n" * 5 +
                         "Found and reported 5 problems.")
    warnings = synth.log_warnings(later)
    assert warnings["passes"] == {"4.3": 3, "4.7": 1, "4.28": 5}
    assert warnings["logic_loops"] == 5
    assert warnings["loops"] == {"celsi_logic": [5, ["celsi_regs.sv:10", "celsi_train.sv:88"]]}


def test_no_loop_no_latch():
    warnings = synth.log_warnings("4.3. Executing CHECK pass (checking for obvious problems).\n"
                                  "Found and reported 0 problems.\nEnd of script.\n")
    assert warnings == {"passes": {"4.3": 0}, "logic_loops": 0, "loops": {}, "latch_warnings": 0}


def test_group_order_does_not_change_the_figures():
    text = (RUN / "sta.log").read_text()
    head, *groups = re.split(r"(?m)^(?=(?:max_delay/setup|min_delay/hold) group )", text)
    assert len(groups) == 5
    figures, found = synth.sta_figures(head + "".join(reversed(groups)))
    assert figures == synth.sta_figures(text)[0]
    assert found == synth.sta_figures(text)[1]


@pytest.mark.parametrize("old, new, match", [
    ("quick_sta hold 0.0456\n", "", "no line 'quick_sta hold"),
    ("quick_sta setup -0.1234\n", "quick_sta setup -0.1234\nquick_sta setup -0.2\n", "twice"),
    ("quick_sta setup -0.1234", "quick_sta setup nan", "not finite"),
    ("quick_sta setup -0.1234", "quick_sta setup -0.12x", "not a number"),
    ("quick_sta hold 0.0456", "quick_sta hold 1000000000000000019884624838656.0000", "no path timed"),
    ("quick_sta setup -0.1234", "quick_sta setup 0.1234", "not its groups' least"),     # the sign swapped
    ("quick_sta setup -0.1234", "quick_sta setup -0.2468", "not its groups' least"),    # twice the slack
    ("quick_sta hold 0.0456", "quick_sta hold 0.63", "not its groups' least"),          # not the worst group
    ("min_delay/hold group clk125", "min_delay/hold grp clk125", "not its groups' least"),
])
def test_garbled_sta_output_fails(old, new, match):
    text = (RUN / "sta.log").read_text()
    assert old in text
    with pytest.raises(synth.SynthError, match=match):
        synth.sta_figures(text.replace(old, new, 1))


def test_sta_output_without_groups_fails():
    with pytest.raises(synth.SynthError, match="no path group's worst setup"):
        synth.sta_figures("quick_sta setup 0.1\nquick_sta hold 0.2\n")


def garble_json(folder, name, change):
    path = folder / name
    doc = json.loads(path.read_text())
    change(doc)
    path.write_text(json.dumps(doc))


@pytest.mark.parametrize("name, change, match", [
    ("flat/mapped.json", lambda d: d["modules"]["\\celsi_logic"].update(num_cells=24), "add up to 25"),
    ("flat/mapped.json", lambda d: d["modules"]["\\celsi_logic"]["num_cells_by_type"].update({"$_NAND_": 1}),
     "add up to 26"),
    ("flat/mapped.json", lambda d: (d["modules"]["\\celsi_logic"]["num_cells_by_type"].pop("sky130_fd_sc_hd__inv_1"),
                                    d["modules"]["\\celsi_logic"]["num_cells_by_type"].update({"$_NOT_": 3})),
     r"\$_NOT_ is not a cell of the Liberty"),
    ("flat/mapped.json", lambda d: d["modules"].update({"\\other": {"num_cells": 0, "num_cells_by_type": {}}}),
     "not flattened"),
    ("flat/mapped.json", lambda d: d["modules"]["\\celsi_logic"].update(area="x"), "not a number"),
    ("flat/mapped.json", lambda d: d["modules"]["\\celsi_logic"]["num_cells_by_type"].update(
        {"sky130_fd_sc_hd__inv_1": 2.5}), "not a whole number"),
    ("flat/mapped.json", lambda d: d.pop("modules"), "no modules"),
    ("flat/generic.json", lambda d: d["modules"]["\\celsi_logic"].pop("num_cells"), "no num_cells"),
    ("hier/mapped.json", lambda d: d["modules"]["\\celsi_logic"]["num_cells_by_type"].update(
        {"sky130_fd_sc_hd__nand2_1": 5}), "add up to 7"),
    ("hier/mapped.json", lambda d: d["modules"].pop("\\celsi_logic"), "no module celsi_logic"),
    ("hier/mapped.json", lambda d: d["modules"]["\\reset_sync"].update(
        num_cells=2, num_cells_by_type={"sky130_fd_sc_hd__dfstp_1": 2, "celsi_logic": 1}), "instantiates itself"),
])
def test_garbled_stat_fails(tmp_path, name, change, match):
    folder = run_copy(tmp_path)
    garble_json(folder, name, change)
    with pytest.raises(synth.SynthError, match=match):
        synth.read(folder, CELLS, BYTE)


@pytest.mark.parametrize("name, text, match", [
    ("flat/yosys.log", (RUN / "flat" / "yosys.log").read_text().split("End of script")[0], "did not finish"),
    ("flat/check.txt", "Checking module celsi_logic...\n", "0 lines 'Found and reported"),
    ("flat/check.txt", "Found and reported 0 problems.\nFound and reported 2 problems.\n", "2 lines"),
    ("flat/mapped.json", '{"modules": {', "not JSON"),
    ("sta.log", "", "no line 'quick_sta setup"),
])
def test_garbled_report_fails(tmp_path, name, text, match):
    folder = run_copy(tmp_path)
    (folder / name).write_text(text)
    with pytest.raises(synth.SynthError, match=match):
        synth.read(folder, CELLS, BYTE)


def test_check_problems_known_answer():
    assert synth.check_problems("Checking module celsi_logic...\nFound and reported 5 problems.\n") == 5


@pytest.mark.parametrize("name", ["flat/mapped.json", "flat/generic.json", "flat/yosys.log", "flat/check.txt",
                                  "hier/mapped.json", "sta.log"])
def test_missing_report_fails(tmp_path, name):
    folder = run_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(synth.SynthError, match="can't be read"):
        synth.read(folder, CELLS, BYTE)


def pdk_with_excerpt(tmp_path):
    """A PDK_ROOT whose typical sky130_fd_sc_hd Liberty is the excerpt."""
    lib_dir = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib_dir.mkdir(parents=True)
    shutil.copy(CELLS, lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    return tmp_path / "pdk"


def test_main_prints_the_figures_and_fails_on_the_loops(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_with_excerpt(tmp_path)))
    assert synth.main(["--read", str(RUN), "--top", BYTE]) == 1
    captured = capsys.readouterr()
    assert "cells = 25\n" in captured.out and "flip_flops = 9\n" in captured.out
    assert "setup_slack_ns = -0.1234\n" in captured.out and "logic_loops = 3\n" in captured.out
    assert "logic loops by check pass of yosys: 4.3 3, 4.7 1, 4.28 0\n" in captured.out
    assert re.search(r"^  train_unit\s+2\s+15\s+0\s+0\s+0$", captured.out, re.M)
    assert re.search(r"^  \(all modules\)\s+50\s+14\s+0\s+1$", captured.out, re.M)
    assert captured.err == "synth: yosys found 3 logic loops (celsi_train 1, train_unit 2)\n"


def test_main_passes_a_run_without_loops(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_with_excerpt(tmp_path)))
    folder = run_copy(tmp_path)
    log = folder / "flat" / "yosys.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if "found logic loop" not in line) + "\n")
    assert synth.main(["--read", str(folder), "--top", BYTE]) == 0
    captured = capsys.readouterr()
    assert "logic_loops = 0\n" in captured.out and captured.err == ""


def test_main_refuses_a_check_problem(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_with_excerpt(tmp_path)))
    folder = run_copy(tmp_path)
    (folder / "flat" / "yosys.log").write_text("End of script.\n")
    (folder / "flat" / "check.txt").write_text("Found and reported 2 problems.\n")
    assert synth.main(["--read", str(folder), "--top", BYTE]) == 1
    assert capsys.readouterr().err.startswith("synth: check -mapped found 2 problems")


def test_a_report_not_utf8_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_with_excerpt(tmp_path)))
    folder = run_copy(tmp_path)
    (folder / "sta.log").write_bytes(b"quick_sta setup 0.1\n\xff\xfe\n")
    assert synth.main(["--read", str(folder), "--top", BYTE]) == 1
    err = capsys.readouterr().err
    assert err.startswith("synth: ") and "sta.log" in err and "not UTF-8" in err and err.count("\n") == 1


def test_a_missing_run_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_with_excerpt(tmp_path)))
    assert synth.main(["--read", str(tmp_path / "none"), "--top", BYTE]) == 1
    err = capsys.readouterr().err
    assert err.startswith("synth: ") and "can't be read" in err and err.count("\n") == 1


@pytest.mark.parametrize("argv", [["--bogus"], ["--read"], ["--read", "a", "--out", "b"]])
def test_bad_command_line_refused_in_one_line(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        synth.main(argv)
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("python3 -m celsi.synth: ") and err.endswith("(see --help)\n") and err.count("\n") == 1


def test_a_run_outside_build_is_refused(tmp_path, capsys):
    assert synth.main(["--out", str(tmp_path / "synth")]) == 1
    err = capsys.readouterr().err
    assert err.startswith("synth: ") and "is not a folder under" in err and not (tmp_path / "synth").exists()


def test_a_run_without_yosys_is_refused_before_it_starts(capsys, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    folder = ROOT / "build" / "synth_test_no_tools"
    assert synth.main(["--out", str(folder)]) == 1
    assert capsys.readouterr().err == "synth: yosys is not on PATH\n"
    assert not folder.exists()


@pytest.mark.parametrize("text, ps", [
    ("create_clock -name clk125 -period 8.0 [get_ports clk125]\ncreate_clock -name clk250 -period 4.0 [x]\n", 8000),
    ("create_clock -name clk250 -period 4.0 [x]\ncreate_clock -name clk125 -period 7.5 [get_ports clk125]\n", 7500),
])
def test_word_clock_period(text, ps):
    assert synth.word_clock_ps(text) == ps


@pytest.mark.parametrize("text", ["create_clock -name clk250 -period 4.0 [x]\n",
                                  "create_clock -name clk125 -period eight [x]\n"])
def test_word_clock_period_refused(text):
    with pytest.raises(synth.SynthError):
        synth.word_clock_ps(text)


@pytest.mark.parametrize("top", list(synth.TOPS))
def test_the_project_sdc_gives_the_word_clock(top):
    assert synth.word_clock_ps(synth.TOPS[top].read_text()) == 8000


def test_make_synth_takes_celsi16_logic():
    assert synth.TOP == "celsi16_logic" and synth.SDC == ROOT / "flow" / "celsi16_logic.sdc"
    assert list(synth.TOPS) == ["celsi16_logic", "celsi_logic"]
    # the byte alone is the byte with its spare, as the flow builds it (flow/config.mk's VERILOG_TOP_PARAMS)
    assert synth.PARAMS == {"celsi16_logic": {}, "celsi_logic": {"BITS": 9}}


def test_a_run_of_another_top_is_refused():
    # the run typed in is the byte's (celsi_logic): read as make synth's top, it is not that design
    with pytest.raises(synth.SynthError, match="modules celsi_logic, not celsi16_logic alone"):
        synth.read(RUN, CELLS)
    doc = json.loads((RUN / "hier" / "mapped.json").read_text())
    with pytest.raises(synth.SynthError, match="no module celsi16_logic"):
        synth.module_figures(doc, lib())


def test_an_unknown_top_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        synth.main(["--top", "nokit_logic"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("python3 -m celsi.synth: ") and "nokit_logic" in err and err.count("\n") == 1


# ---- flow/celsi16_logic.sdc in OpenSTA, on a small netlist written here --------------------------

PORTS16 = {"input": {"clk125": 1, "clk250": 1, "rst": 1, "tx_data": 256, "bus_byte": 2, "bus_addr": 6,
                     "bus_wdata": 16, "bus_wr": 1, "bus_rd": 1, **{f"{n}_{b}": w for b in (0, 1)
                                                                     for n, w in (("wclk", 1), ("des_d", 72))}},
           "output": {"rx_data": 256, "bus_rdata": 16, **{f"{n}_{b}": w for b in (0, 1) for n, w in (
               ("ser_d", 72), ("stb_q", 4), ("des_rst", 1), ("vref_code", 54), ("delay_code", 5),
               ("trim_setting", 2), ("train_busy", 1), ("train_done", 1))}}}


def netlist16(low=None, high=72, sync1=2, e1r=(72, 72)):
    """celsi16_logic's ports (every one that flow/celsi16_logic.sdc names) and, in each byte b, the 16:8
    stage's flip-flops as the synthesis names them: low[b] (a function of the byte and the bit) names each
    of the 72 low flip-flops, high of them u_byteB.u_tx.high[k], sync1 of them u_byteB.u_fifo.sync1[k],
    e1r[b] of them u_byteB.u_rx.e1r[k]."""
    low = low or (lambda b, k: f"u_byte{b}.u_tx.ser_d[{k}]")
    ports, decls, cells = [], [], []
    for direction, widths in PORTS16.items():
        for name, width in widths.items():
            ports.append(name)
            decls.append(f"  {direction} {'' if width == 1 else f'[{width - 1}:0] '}{name};")
    n = 0
    for b in (0, 1):
        names = [low(b, k) for k in range(72)] + [f"u_byte{b}.u_tx.high[{k}]" for k in range(high)] + \
                [f"u_byte{b}.u_fifo.sync1[{k}]" for k in range(sync1)] + [f"u_byte{b}.u_rx.e1r[{k}]" for k in range(e1r[b])]
        for name in names:
            cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\{name}$_DFF_P_  (.CLK(clk250), .D(tx_data[{n % 256}]), .Q(q{n}));")
            n += 1
    decls.append("  wire " + ", ".join(f"q{i}" for i in range(n)) + ";")
    return f"module celsi16_logic ({', '.join(ports)});\n" + "\n".join(decls + cells) + "\nendmodule\n"


def sta16(tmp_path, text):
    """OpenSTA on the netlist text with flow/celsi16_logic.sdc at the slow Liberty: (exit status, output)."""
    found = synth.inputs()
    (tmp_path / "net.v").write_text(text)
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {found['libs'][synth.STA_CORNER]}\nread_verilog {tmp_path / 'net.v'}\nlink_design celsi16_logic\n"
        f"source {synth.TOPS['celsi16_logic']}\nputs \"clocks [lsort [lmap c [all_clocks] {{sta::get_name $c}}]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")], cwd=tmp_path,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                         env=os.environ | {"SIGNOFF_SDC_TCL": str(synth.signoff_sdc_tcl())})
    return run.returncode, run.stdout + run.stderr


def test_celsi16_sdc_finds_both_bytes_16to8_registers_by_either_name(tmp_path):
    # the stock flow's names (u_byteB.u_tx.ser_d[k]) and the quick synthesis's (the top port's, ser_d_B[k])
    for where, low in (("stock", None), ("quick", lambda b, k: f"ser_d_{b}[{k}]")):
        (tmp_path / where).mkdir()
        code, out = sta16(tmp_path / where, netlist16(low))
        assert code == 0 and "clocks clk125 clk250 wclk_0 wclk_1" in out, out[-2000:]
        assert "Error" not in out, out[-2000:]


@pytest.mark.parametrize("change, match", [
    ({"high": 71}, "143 flip-flops of byte 0's 16:8 stage's low and high registers found, not 144"),
    ({"low": lambda b, k: f"u_byte{b}.u_tx.ser_d[{k}]" if b == 0 or k else f"u_byte{b}.u_tx.other[{k}]"},
     "143 flip-flops of byte 1's 16:8 stage's low and high registers found, not 144"),
    ({"sync1": 1}, "1 flip-flops of byte 0's pointer synchroniser"),
    ({"e1r": (72, 71)}, "71 flip-flops of byte 1's 8:16 stage's e1r (u_byte1.u_rx.e1r) found, not 72"),
    ({"e1r": (64, 72)}, "64 flip-flops of byte 0's 8:16 stage's e1r (u_byte0.u_rx.e1r) found, not 72"),
])
def test_celsi16_sdc_refuses_a_register_count_short_in_either_byte(tmp_path, change, match):
    code, out = sta16(tmp_path, netlist16(**change))
    assert code != 0 and match in out, out[-2000:]


def sta_bound(tmp_path, top, text, sdc, endpoint):
    """OpenSTA on the netlist text (top) with sdc at the slow Liberty: the setup path's required time at
    endpoint (a flip-flop's D pin), in ns, as report_checks gives it, or (exit status, output) where the
    run fails."""
    found = synth.inputs()
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "net.v").write_text(text)
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {found['libs'][synth.STA_CORNER]}\nread_verilog {tmp_path / 'net.v'}\nlink_design {top}\n"
        f"source {sdc}\nreport_checks -path_delay max -to [get_pins {{{endpoint}}}] -format full -digits 3\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")], cwd=tmp_path,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                         env=os.environ | {"SIGNOFF_SDC_TCL": str(synth.signoff_sdc_tcl())})
    out = run.stdout + run.stderr
    required = re.search(r"^\s*(-?[0-9.]+)\s+data required time", out, re.M)
    if run.returncode != 0 or not required:
        return run.returncode, out
    return float(required.group(1)), out


def test_celsi16_sdc_bounds_the_ring_into_e1r_to_a_period_less_the_drift(tmp_path):
    # a ring entry (a wclk_1 register) into byte 1's e1r and, beside it, into its word register (the same
    # entry read through rd_word): 3.5 ns and 7.5 ns from the write, the clocks' latencies aside
    text = netlist16().replace("endmodule\n", (
        "  wire r3, w9;\n"
        "  sky130_fd_sc_hd__dfxtp_1 \\u_byte1.u_fifo.ring[3]$_DFFE_NP0P_  (.CLK(wclk_1), .D(des_d_1[3]), .Q(r3));\n"
        "  sky130_fd_sc_hd__dfxtp_1 \\u_byte1.u_rx.word[9]$_DFF_PP0_  (.CLK(clk125), .D(r3), .Q(w9));\n"
        "endmodule\n"))
    text = text.replace("(.CLK(clk250), .D(tx_data[", "(.CLK(clk125), .D(tx_data[")
    text = re.sub(r"(\\u_byte1\.u_rx\.e1r\[5\]\$_DFF_P_  \(\.CLK\(clk125\), \.D\()tx_data\[\d+\]", r"\1r3", text)
    e1r, out = sta_bound(tmp_path / "e1r", "celsi16_logic", text, synth.TOPS["celsi16_logic"],
                         "u_byte1.u_rx.e1r\\[5\\]$_DFF_P_/D")
    assert isinstance(e1r, float), out[-2000:]
    word, out = sta_bound(tmp_path / "word", "celsi16_logic", text, synth.TOPS["celsi16_logic"],
                          "u_byte1.u_rx.word\\[9\\]$_DFF_PP0_/D")
    assert isinstance(word, float), out[-2000:]
    # each a max delay less the capturing flip-flop's setup (the same cell, the same setup in both)
    assert 3.0 < e1r < 3.5 and 7.0 < word < 7.5 and word - e1r == pytest.approx(4.0, abs=0.01)


# ---- flow/celsi_logic.sdc in OpenSTA, on small netlists of the byte at 8 and 9 lanes ------------------

def ports_byte(lanes):
    """celsi_logic's ports at BITS = lanes (every one that flow/celsi_logic.sdc names)."""
    return {"input": {"clk125": 1, "clk250": 1, "rst": 1, "tx_data": 128, "bus_addr": 6, "bus_wdata": 16,
                      "bus_wr": 1, "bus_rd": 1, "wclk": 1, "des_d": 8 * lanes},
            "output": {"rx_data": 128, "bus_rdata": 16, "ser_d": 8 * lanes, "stb_q": 4, "des_rst": 1,
                       "vref_code": 6 * lanes, "delay_code": 5, "trim_setting": 2, "train_busy": 1, "train_done": 1}}


def netlist_byte(lanes=9, low=None, high=None, sync1=2, e1r=None):
    """celsi_logic at BITS = lanes: its ports and its 16:8 stage's flip-flops as the synthesis names them
    (low, a function of the bit, names each of the 8 * lanes low flip-flops; the stock flow's u_tx.ser_d[k]
    where None), high of them u_tx.high[k] (8 * lanes where None), sync1 of them u_fifo.sync1[k], e1r of
    them u_rx.e1r[k] (8 * lanes where None)."""
    low = low or (lambda k: f"u_tx.ser_d[{k}]")
    high = 8 * lanes if high is None else high
    e1r = 8 * lanes if e1r is None else e1r
    ports, decls, cells = [], [], []
    for direction, widths in ports_byte(lanes).items():
        for name, width in widths.items():
            ports.append(name)
            decls.append(f"  {direction} {'' if width == 1 else f'[{width - 1}:0] '}{name};")
    names = [low(k) for k in range(8 * lanes)] + [f"u_tx.high[{k}]" for k in range(high)] + \
            [f"u_fifo.sync1[{k}]" for k in range(sync1)] + [f"u_rx.e1r[{k}]" for k in range(e1r)]
    for n, name in enumerate(names):
        cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\{name}$_DFF_P_  (.CLK(clk250), .D(tx_data[{n % 128}]), .Q(q{n}));")
    decls.append("  wire " + ", ".join(f"q{i}" for i in range(len(names))) + ";")
    return "module celsi_logic (" + ", ".join(ports) + ");\n" + "\n".join(decls + cells) + "\nendmodule\n"


def sta_byte(tmp_path, text):
    """OpenSTA on the netlist text with flow/celsi_logic.sdc at the slow Liberty: (exit status, output)."""
    found = synth.inputs()
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "net.v").write_text(text)
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {found['libs'][synth.STA_CORNER]}\nread_verilog {tmp_path / 'net.v'}\nlink_design celsi_logic\n"
        f"source {synth.TOPS['celsi_logic']}\nputs \"lanes $lanes, clocks [lsort [lmap c [all_clocks] {{sta::get_name $c}}]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")], cwd=tmp_path,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                         env=os.environ | {"SIGNOFF_SDC_TCL": str(synth.signoff_sdc_tcl())})
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("lanes", [9, 8])
def test_byte_sdc_takes_its_lanes_from_ser_d_by_either_name(tmp_path, lanes):
    # the stock flow's names (u_tx.ser_d[k]) and the quick synthesis's (the top port's, ser_d[k])
    for where, low in (("stock", None), ("quick", lambda k: f"ser_d[{k}]")):
        code, out = sta_byte(tmp_path / where, netlist_byte(lanes, low))
        assert code == 0 and f"lanes {lanes}, clocks clk125 clk250 wclk" in out, out[-2000:]
        assert "Error" not in out, out[-2000:]


@pytest.mark.parametrize("lanes, change, match", [
    (9, {"high": 71}, "143 flip-flops of the 16:8 stage's low and high registers found, not 144"),
    (8, {"high": 72}, "136 flip-flops of the 16:8 stage's low and high registers found, not 128"),
    (9, {"e1r": 64}, "64 flip-flops of the 8:16 stage's e1r (u_rx.e1r) found, not 72"),
    (8, {"e1r": 72}, "72 flip-flops of the 8:16 stage's e1r (u_rx.e1r) found, not 64"),
    (9, {"sync1": 3}, "3 flip-flops of the pointer synchroniser (u_fifo.sync1) found, not 2"),
])
def test_byte_sdc_refuses_a_register_count_that_its_lanes_do_not_give(tmp_path, lanes, change, match):
    code, out = sta_byte(tmp_path, netlist_byte(lanes, **change))
    assert code != 0 and match in out, out[-2000:]


def test_byte_sdc_bounds_the_ring_into_e1r_to_a_period_less_the_drift(tmp_path):
    # as test_celsi16_sdc_bounds_the_ring_into_e1r_to_a_period_less_the_drift, on the byte alone (wclk)
    text = netlist_byte(9).replace("endmodule\n", (
        "  wire r3, w9;\n"
        "  sky130_fd_sc_hd__dfxtp_1 \\u_fifo.ring[3]$_DFFE_NP0P_  (.CLK(wclk), .D(des_d[3]), .Q(r3));\n"
        "  sky130_fd_sc_hd__dfxtp_1 \\u_rx.word[9]$_DFF_PP0_  (.CLK(clk125), .D(r3), .Q(w9));\n"
        "endmodule\n"))
    text = text.replace("(.CLK(clk250), .D(tx_data[", "(.CLK(clk125), .D(tx_data[")
    text = re.sub(r"(\\u_rx\.e1r\[70\]\$_DFF_P_  \(\.CLK\(clk125\), \.D\()tx_data\[\d+\]", r"\1r3", text)
    e1r, out = sta_bound(tmp_path / "e1r", "celsi_logic", text, synth.TOPS["celsi_logic"], "u_rx.e1r\\[70\\]$_DFF_P_/D")
    assert isinstance(e1r, float), out[-2000:]
    word, out = sta_bound(tmp_path / "word", "celsi_logic", text, synth.TOPS["celsi_logic"], "u_rx.word\\[9\\]$_DFF_PP0_/D")
    assert isinstance(word, float), out[-2000:]
    assert 3.0 < e1r < 3.5 and 7.0 < word < 7.5 and word - e1r == pytest.approx(4.0, abs=0.01)


def test_byte_sdc_refuses_a_ser_d_of_no_whole_lane_count(tmp_path):
    text = netlist_byte(9).replace("output [71:0] ser_d;", "output [79:0] ser_d;")
    code, out = sta_byte(tmp_path, text)
    assert code != 0 and "ser_d has 80 bits, not 8 a lane of 8 or 9 lanes" in out, out[-2000:]


# ---- flow/quick_synth.tcl in yosys, on small designs typed in -----------------------------------

def quick_synth(tmp_path, design, params=None):
    """flow/quick_synth.tcl on tests/cases/DESIGN (or the file DESIGN where it is a path) with rtl/clk_gate.sv
    and the top's parameters params, both passes one after the other (one yosys at a time); the flattened
    pass's figures, its warnings and the hierarchy's modules, read with the kit's typical Liberty."""
    found = synth.inputs()
    source = design if isinstance(design, Path) else CASES / design
    env = synth.yosys_env(found, tmp_path, [source, ROOT / "rtl" / "clk_gate.sv"], 8000, BYTE, params)
    for name in synth.PASSES:
        failure = synth.start_yosys(tmp_path, name, env)()
        assert failure is None, failure
    kinds = synth.liberty_cells(found["libs"][synth.MAP_CORNER].read_text())
    figures = synth.design_figures(json.loads((tmp_path / "flat" / "mapped.json").read_text()), kinds, top=BYTE)
    warnings = synth.yosys_log((tmp_path / "flat" / "yosys.log").read_text())
    figures["inferred_latches"] = synth.inferred_latches(json.loads((tmp_path / "flat" / "generic.json").read_text()))
    figures["check_problems"] = synth.check_problems((tmp_path / "flat" / "check.txt").read_text())
    modules = synth.module_figures(json.loads((tmp_path / "hier" / "mapped.json").read_text()), kinds, top=BYTE)
    return figures, warnings, modules


# a top with a width parameter, as celsi_logic's BITS: BITS registers of one bit each
PARAM_TOP = """\
module celsi_logic #(parameter int BITS = 8) (input logic clk, input logic [BITS-1:0] d, output logic [BITS-1:0] q);
    always_ff @(posedge clk) q <= d;
endmodule
"""


@pytest.mark.parametrize("params, flip_flops", [(None, 8), ({"BITS": 9}, 9), ({"BITS": 3}, 3)])
def test_quick_synth_sets_the_top_s_parameters(tmp_path, params, flip_flops):
    design = tmp_path / "param_top.sv"
    design.write_text(PARAM_TOP)
    (tmp_path / "run").mkdir()
    figures, _, modules = quick_synth(tmp_path / "run", design, params)
    assert figures["flip_flops"] == flip_flops and modules["celsi_logic"]["flip_flops"] == flip_flops


def test_quick_synth_refuses_parameters_that_are_not_pairs(tmp_path):
    found = synth.inputs()
    design = tmp_path / "param_top.sv"
    design.write_text(PARAM_TOP)
    (tmp_path / "run").mkdir()
    env = synth.yosys_env(found, tmp_path / "run", [design], 8000, BYTE) | {"CELSI_PARAMS": "BITS"}
    failure = synth.start_yosys(tmp_path / "run", "flat", env)()
    assert failure and "CELSI_PARAMS 'BITS' is not pairs NAME VALUE" in failure, failure


def test_quick_synth_counts_a_small_design(tmp_path):
    figures, warnings, modules = quick_synth(tmp_path, "synth_tiny.sv")
    assert (figures["flip_flops"], figures["latch_cells"], figures["clock_gates"]) == (4, 1, 1)
    assert figures["inferred_latches"] == 1 and figures["check_problems"] == 0
    assert warnings["logic_loops"] == 0 and warnings["latch_warnings"] == 0
    assert modules["celsi_logic"] == {"copies": 1, "cells": modules["celsi_logic"]["cells"], "flip_flops": 4,
                                      "latch_cells": 1, "clock_gates": 0}
    assert modules["clk_gate"] == {"copies": 1, "cells": 1, "flip_flops": 0, "latch_cells": 0, "clock_gates": 1}
    # the netlist for OpenSTA, its flip-flops named after their registers as the stock flow's synthesis names them
    netlist = (tmp_path / "flat" / "netlist.v").read_text()
    assert re.search(r"sky130_fd_sc_hd__df\w+ \\q_reset\$", netlist)


def test_quick_synth_finds_a_logic_loop(tmp_path):
    figures, warnings, _ = quick_synth(tmp_path, "synth_tiny_loop.sv")
    assert warnings["logic_loops"] == 1                          # reported by each of synth's check passes
    assert all(count == 1 for count in warnings["passes"].values()) and len(warnings["passes"]) == 3
    assert warnings["loops"]["celsi_logic"][0] == 1
    assert figures["flip_flops"] == 1


# ---- make lint ------------------------------------------------------------------------------------

def lint(*files, env=None):
    return subprocess.run(["bash", str(ROOT / "flow" / "lint.sh"), *map(str, files)], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=env)


def test_lint_of_the_rtl():
    assert shutil.which("verilator"), "verilator is not on PATH"
    run = lint()
    assert run.returncode == 0, "make lint fails on rtl/*.sv:\n" + "\n".join(
        line for line in (run.stdout + run.stderr).splitlines() if line.startswith(("%Warning", "%Error", "lint:")))
    files = len(list((ROOT / "rtl").glob("*.sv")))
    assert run.stdout == (f"lint: {files} files, top celsi16_logic, celsi_logic, celsi_logic -GBITS=9: no warning but "
                          "those that flow/lint.vlt waives\n")


def test_lint_passes_a_clean_file():
    run = lint("--top", BYTE, CASES / "synth_lint_clean.sv")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == "lint: 1 files, top celsi_logic: no warning but those that flow/lint.vlt waives\n"


def test_lint_takes_both_tops_by_default():
    # the clean file has celsi_logic alone: the first top, celsi16_logic, is not found
    run = lint(CASES / "synth_lint_clean.sv")
    assert run.returncode == 1 and run.stdout == ""
    assert "'celsi16_logic' was not found" in run.stderr
    assert run.stderr.endswith("lint: verilator exited 1 on 1 files, top celsi16_logic: the warnings above are not "
                               "waived in flow/lint.vlt\n")


def test_lint_fails_on_a_warning_not_waived():
    run = lint("--top", BYTE, CASES / "synth_lint_unused.sv")
    assert run.returncode == 1
    assert re.search(r"^%Warning-UNUSEDSIGNAL: \S*tests/cases/synth_lint_unused\.sv:13:11: Signal is not used: 'spare'$",
                     run.stderr, re.M)
    assert run.stderr.endswith("lint: verilator exited 1 on 1 files, top celsi_logic: the warnings above are not "
                               "waived in flow/lint.vlt\n")


def test_lint_refuses_a_top_without_a_name():
    run = lint("--top")
    assert run.returncode == 1 and run.stderr == "lint: --top needs a module name\n" and run.stdout == ""


def test_lint_of_a_missing_file_fails_in_one_line():
    run = lint(CASES / "synth_missing.sv")
    assert run.returncode == 1 and run.stderr == f"lint: {CASES / 'synth_missing.sv'}: no such file\n"


def test_lint_without_verilator_fails_in_one_line(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("dirname",):
        os.symlink(shutil.which(tool), bin_dir / tool)
    run = subprocess.run([shutil.which("bash"), str(ROOT / "flow" / "lint.sh")], cwd=ROOT, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, env={"PATH": str(bin_dir)})
    assert run.returncode == 1 and run.stderr == "lint: verilator is not on PATH\n" and run.stdout == ""


WAIVER = re.compile(r'^lint_off -rule (\S+) -file "([^"]+)" -match "([^"]+)"$')


def wildcard(pattern):
    """verilator's wildcard (* any text, ? one character; nothing else special) as a regular expression."""
    return re.compile("".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pattern) + r"\Z")


def waivers():
    """(rule, file, match, the comment above it) of each lint_off of flow/lint.vlt."""
    found, comment = [], []
    for line in (ROOT / "flow" / "lint.vlt").read_text().splitlines():
        if line.startswith("//"):
            comment.append(line[2:].strip())
        elif line.startswith("lint_off"):
            match = WAIVER.match(line)
            assert match, f"flow/lint.vlt: can't read {line!r}"
            found.append((*match.groups(), " ".join(comment)))
            comment = []
        elif not line.strip():
            comment = []                  # a waiver's argument stands right above it
    return found


def test_lint_of_the_byte_at_bits_9_is_of_nine_lanes(tmp_path):
    # -GBITS=9 reaches the byte: with BITS = 10 celsi_logic's seeds (SEEDS9, nine of them) run short
    files = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--quiet-stats", "-USYNTHESIS", "--top-module",
                          "celsi_logic", "-GBITS=10", "flow/lint.vlt", *files], cwd=ROOT, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode != 0 and "%Warning-SELRANGE: rtl/celsi_logic.sv" in run.stderr, run.stderr[-1000:]


@pytest.mark.parametrize("top, params", [("celsi16_logic", []), ("celsi_logic", []), ("celsi_logic", ["-GBITS=9"])])
def test_each_waiver_is_argued_and_names_a_warning_that_verilator_gives_without_it(top, params):
    assert shutil.which("verilator"), "verilator is not on PATH"
    files = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--quiet-stats", "-USYNTHESIS", "--top-module",
                          top, *params, *files], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    warnings = re.findall(r"^%Warning-(\w+): ([^:]+):\d+:\d+: (.*)$", run.stderr, re.M)
    assert warnings, f"verilator gives no warning in top {top} without flow/lint.vlt: {run.stderr[-500:]}"
    assert waivers(), "flow/lint.vlt waives nothing"
    for rule, file, match, comment in waivers():
        assert any(r == rule and wildcard(file).match(f) and wildcard(match).match(m) for r, f, m in warnings), \
            f"flow/lint.vlt: the waiver of {rule} in {file} names no warning that verilator gives in top {top}"
        name = file.lstrip("*")
        assert comment.startswith(name) and len(comment) > 200, f"flow/lint.vlt: the waiver of {rule} in {file} " \
            "is not argued in the comment above it (its file first)"
        assert not any(part in name for part in ("celsi_train", "train_point", "train_unit"))


def test_make_synth_and_lint_run_their_commands():
    for args, line in ((["synth"], "TMPDIR=/tmp python3 -m celsi.synth --top celsi16_logic --out build/synth"),
                       (["synth", "SYNTH_TOP=celsi_logic"],
                        "TMPDIR=/tmp python3 -m celsi.synth --top celsi_logic --out build/synth_byte"),
                       (["lint"], "flow/lint.sh")):
        run = subprocess.run(["make", "--no-print-directory", "-n", *args, "PYTHON=python3"], cwd=ROOT,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert run.returncode == 0 and run.stdout.splitlines() == [line], run.stdout + run.stderr
