"""Tests of the lane repair in the logic (rtl/: celsi_logic with BITS = 9, its steering, REPAIR and the
sequencer's repair decision; celsi16_logic): Verilator's lint and Icarus's build of the tops, and the cocotb
unit tests of benches/cocotb/test_repair_units.py in Icarus, built as tests/test_logic.py builds its unit
tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COCOTB = ROOT / "benches" / "cocotb"

from celsi import training   # noqa: E402


def rtl_files():
    return sorted((ROOT / "rtl").glob("*.sv"))


def run_unit(tmp_path, testcase, bits=9, env=None, toplevel="celsi_logic"):
    """Build `toplevel` (rtl/*.sv, BITS = bits; None: a top with no BITS) in Icarus and run one test of
    test_repair_units."""
    from cocotb_tools.runner import get_runner
    if str(COCOTB) not in sys.path:
        sys.path.insert(0, str(COCOTB))
    runner = get_runner("icarus")
    runner.build(sources=rtl_files(), hdl_toplevel=toplevel, build_args=["-g2012"],
                 parameters={} if bits is None else {"BITS": bits}, build_dir=tmp_path / "sim_build", always=True)
    xml = runner.test(hdl_toplevel=toplevel, test_module="test_repair_units", testcase=testcase,
                      build_dir=tmp_path / "sim_build", test_dir=tmp_path, extra_env=dict(env or {}),
                      test_args=[])
    failed = training._failed_tests(xml)
    assert not failed, f"{testcase} failed; see {tmp_path}"


@pytest.fixture(scope="module")
def byte9_build(tmp_path_factory):
    """One Icarus build of celsi_logic #(9) for the repair cases (a run only reads it)."""
    from cocotb_tools.runner import get_runner
    build_dir = tmp_path_factory.mktemp("byte9") / "sim_build"
    get_runner("icarus").build(sources=rtl_files(), hdl_toplevel="celsi_logic", build_args=["-g2012"],
                               parameters={"BITS": 9}, build_dir=build_dir, always=True)
    return build_dir


# (dead lanes, FORCE's MAP_SET or None, expected (map, repaired, repair error, spare dead))
REPAIR_CASES = [((), None, (8, 0, 0, 0))] + \
               [((k,), None, (k, 1, 0, 0)) for k in range(8)] + \
               [((8,), None, (8, 0, 0, 1)), ((2, 5), None, (8, 0, 1, 0)), ((3, 4), None, (8, 0, 1, 0)),
                ((0, 8), None, (8, 0, 1, 0)), ((), 3, (3, 1, 0, 0)), ((5,), 3, (8, 0, 1, 0)),
                ((), 12, (8, 0, 0, 0))]


def maps_in_use(force, expect):
    """The runs of the map in use over a training: none from the start; a decided map 0..7 (the dead lane,
    or FORCE's MAP_SET) for its retest and on; back to none where the retest fails."""
    if expect[0] != 8:
        return [8, expect[0]]
    if force is not None and force < 8:
        return [8, force, 8]                    # the forced map's retest failed
    return [8]


@pytest.mark.parametrize("dead,force,expect", REPAIR_CASES,
                         ids=[f"dead{'_'.join(map(str, d)) or 'none'}{'' if f is None else f'_force{f}'}"
                              for d, f, _ in REPAIR_CASES])
def test_the_trainings_repair_decision_and_retest(byte9_build, tmp_path, dead, force, expect):
    from cocotb_tools.runner import get_runner
    if str(COCOTB) not in sys.path:
        sys.path.insert(0, str(COCOTB))
    env = {"REPAIR_DEAD": ",".join(map(str, dead)), "REPAIR_FORCE": "" if force is None else str(force),
           "REPAIR_EXPECT": ",".join(map(str, expect)), "REPAIR_MAPS": ",".join(map(str, maps_in_use(force, expect)))}
    xml = get_runner("icarus").test(hdl_toplevel="celsi_logic", hdl_toplevel_lang="verilog", test_module="test_repair_units",
                                    testcase="repair_case", build_dir=byte9_build, test_dir=tmp_path,
                                    extra_env=env)
    failed = training._failed_tests(xml)
    assert not failed, f"repair_case {env} failed; see {tmp_path}"


def test_steering_known_answers_at_every_map(tmp_path):
    run_unit(tmp_path, "steer_maps")


def test_the_map_changes_only_at_a_trainings_end(tmp_path):
    run_unit(tmp_path, "map_at_end")


def test_the_16bit_tops_bus_writes_to_its_bytes_and_reads_one(tmp_path):
    run_unit(tmp_path, "bus16", toplevel="celsi16_logic", bits=None)


def test_a_byte_without_spare_keeps_its_register_map(tmp_path):
    run_unit(tmp_path, "regs_bits8", bits=8)


def _lint(top, params=()):
    assert shutil.which("verilator"), "verilator is not on PATH"
    files = [str(p.relative_to(ROOT)) for p in rtl_files()]
    return subprocess.run(["verilator", "--lint-only", "-Wall", "--quiet-stats", "-USYNTHESIS", "--top-module", top,
                           *params, "flow/lint.vlt", *files], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("bits", [8, 9])
def test_the_byte_lints_with_the_flows_waivers_at_both_widths(bits):
    run = _lint("celsi_logic", [f"-GBITS={bits}"])
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr


def test_the_16bit_top_lints_with_the_flows_waivers():
    """celsi16_logic: no warning but those flow/lint.vlt waives (des_rst's, in each byte, named there by its
    instance path)."""
    run = _lint("celsi16_logic")
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr


@pytest.mark.parametrize("top,param", [("celsi_logic", "8"), ("celsi_logic", "9"), ("celsi16_logic", None)])
def test_icarus_builds_the_tops(top, param):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    args = ["-P", f"{top}.BITS={param}"] if param else []
    build = subprocess.run(["iverilog", "-g2012", *args, "-s", top, "-o", "/dev/null",
                            *map(str, rtl_files())], capture_output=True, text=True)
    errors = [line for line in (build.stdout + build.stderr).splitlines() if "sorry" not in line and line.strip()]
    assert build.returncode == 0 and not errors, "\n".join(errors)
