"""The CI's schedule (.ci/run; README, "CI: the schedule and each bench's time"): the slots and thread
counts that .ci/run gives signoff, read from the script as text, against this machine's 8 cores.

Each bench's threads follow from the project's own files: a lane holds the larger of its block runs at a
time and its parts (celsi.lane); the deck benches offset and des one ngspice thread a run; the trim its parts (celsi.trim.PARTS),
CELSI_TRIM_WORKERS at a time; the logic LOGIC_JOBS (and LOGIC_IDLE_JOBS more at the idle priority); the
flow FLOW_CORES; the bench blocks CELSI_BLOCK_WORKERS (it makes its own block runs: benches share no
results), and CELSI_BLOCK_IDLE_WORKERS more at the idle priority. signoff starts the benches in the order
of the locked limits file's rows, and runs the planted faults after the spec, as many runs at once as -j.
The flow runs at the idle priority (flow/run.sh: chrt --idle), on as many threads as the cores: it takes
what the benches beside it leave, as the blocks bench's idle block runs do (those are in no mix below;
the flow's floor of cores is).
The cases check that no mix of benches that can run at once asks for more than the cores, in the spec,
beside it and in the faults' round, that the benches beside the flow leave FLOW_FLOOR_CORES at least to
the work at the idle priority,
and that the Makefile's make signoff uses the same counts. Nothing is run."""

import re
import sys
import tomllib

import pytest

from celsi import lane, ngspice, trim

ROOT = ngspice.ROOT
CORES = 8                       # this machine's cores (README, "CI: the schedule and each bench's time")
DECK_BENCH_THREADS = 1          # signoff runs a deck bench's ngspice with one thread (.spiceinit num_threads=1)
FLOW_FLOOR_CORES = 4            # the cores the flow has at least beside the other slots: on four threads it
                                # takes about 50 minutes (README), a third of its 150-minute time-out


def ci_text():
    return (ROOT / ".ci" / "run").read_text()


def ci_settings(text=None):
    """(thread variables, celsi.toml's slots, rx_fe.toml's slots) as .ci/run sets them."""
    text = ci_text() if text is None else text
    threads = re.search(r"^celsi_threads=\(([^)]*)\)$", text, re.M)
    celsi = re.search(r"^celsi_slots=(\d+)$", text, re.M)
    rx_fe = re.search(r"^rx_fe_slots=(\d+)$", text, re.M)
    assert threads and celsi and rx_fe, "celsi_threads, celsi_slots and rx_fe_slots must be set in .ci/run"
    variables = dict(item.split("=") for item in threads.group(1).split())
    return {name: int(value) for name, value in variables.items()}, int(celsi.group(1)), int(rx_fe.group(1))


def bench_order():
    """The benches in the order that signoff starts them: of the locked rows, each bench at its first row."""
    rows = tomllib.loads((ROOT / "signoff" / "celsi.limits.toml").read_text())["spec"]
    order = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in order:
            order.append(bench)
    return order


def fault_runs():
    """{fault: (its bench, the corners its row names)} of signoff/celsi.toml's [[fault]] entries."""
    config = tomllib.loads((ROOT / "signoff" / "celsi.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "celsi.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    every = [corner["name"] for corner in limits["corner"]]
    found = {}
    for fault in config["fault"]:
        kind, row = fault["fails"].split(":")
        assert kind == "spec", f"fault {fault['name']}: a check the schedule does not count ({fault['fails']})"
        found[fault["name"]] = (rows[row]["figure"].split(".")[0], len(rows[row].get("corners", every)))
    return found


def threads_of(variables):
    """{bench: threads} of the lane configuration's benches under .ci/run's variables."""
    lane_threads = max(variables["CELSI_LANE_BLOCK_WORKERS"], len(lane.PARTS))
    return {"lane": lane_threads, "offset": DECK_BENCH_THREADS, "des": DECK_BENCH_THREADS,
            "trim": min(len(trim.PARTS), variables["CELSI_TRIM_WORKERS"]),
            "blocks": variables["CELSI_BLOCK_WORKERS"],
            "logic": variables["LOGIC_JOBS"], "flow": variables["FLOW_CORES"]}


def test_ci_sets_every_thread_count_that_a_bench_reads():
    variables, celsi_slots, rx_fe_slots = ci_settings()
    assert set(variables) == {"CELSI_LANE_BLOCK_WORKERS", "CELSI_BLOCK_WORKERS", "CELSI_BLOCK_IDLE_WORKERS",
                              "CELSI_TRIM_WORKERS", "LOGIC_JOBS", "LOGIC_IDLE_JOBS", "FLOW_CORES"}
    assert all(value >= (0 if name.endswith("_IDLE_WORKERS") else 1) for name, value in variables.items())
    assert celsi_slots >= 1 and rx_fe_slots >= 1
    text = ci_text()
    assert 'env "${celsi_threads[@]}" signoff run -j "$celsi_slots" signoff/celsi.toml' in text
    assert 'signoff run -j "$rx_fe_slots" signoff/rx_fe.toml' in text
    # the tests come after the front end's run in the one stream beside the lane configuration
    assert text.index('signoff run -j "$rx_fe_slots"') < text.index("make test >") < text.index(") &")


def test_the_benches_are_the_ones_the_schedule_counts():
    benches = [bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "celsi.toml").read_text())["bench"]]
    assert sorted(benches) == sorted(threads_of(ci_settings()[0]))
    order = bench_order()
    # the locked rows put the flow's after the lanes': signoff starts it in the first slot that a lane leaves
    assert order[0] == "lane" and order[1] == "flow" and order[-1] == "logic"


def test_the_lanes_hold_every_slot_first():
    """The lanes are the first rows and there are as many slots as corners: they start together and hold
    every slot, so no other bench of the spec starts until a lane has ended."""
    variables, celsi_slots, rx_fe_slots = ci_settings()
    assert bench_order()[0] == "lane" and celsi_slots == len(ngspice.CORNERS)


def test_every_mix_of_the_spec_fits_once_a_lane_has_ended():
    """Once a lane has ended, any celsi_slots benches may run at once: at most the other lanes, the offset
    samples and the des bench's runs (up to a slot each), the trim, the blocks, the logic and the flow. The largest such mix of the
    benches other than the flow fits; the largest mix of them in the slots beside the flow leaves
    FLOW_FLOOR_CORES at least to the work at the idle priority (the flow's threads, a blocks bench's idle
    runs), and the flow asks for no more threads than the cores."""
    variables, celsi_slots, rx_fe_slots = ci_settings()
    threads = threads_of(variables)
    corners = len(ngspice.CORNERS)
    pool = sorted([threads["lane"]] * (corners - 1) + [threads["offset"]] * celsi_slots
                  + [threads["des"]] * celsi_slots + [threads["blocks"]] * corners
                  + [threads[bench] for bench in ("trim", "logic")], reverse=True)
    assert sum(pool[:celsi_slots]) <= CORES, pool
    assert CORES - sum(pool[:celsi_slots - 1]) >= FLOW_FLOOR_CORES, pool
    assert threads["flow"] <= CORES


def test_the_flow_runs_at_the_idle_priority(text=None):
    """flow/run.sh runs the stock flow under chrt --idle (SCHED_IDLE), and fails where chrt is missing."""
    text = (ROOT / "flow" / "run.sh").read_text() if text is None else text
    assert 'chrt --idle 0 make -C "$FLOW_HOME"' in text
    assert "command -v chrt" in text


def test_a_flow_at_the_normal_priority_is_caught():
    text = (ROOT / "flow" / "run.sh").read_text().replace("chrt --idle 0 make", "make")
    with pytest.raises(AssertionError):
        test_the_flow_runs_at_the_idle_priority(text)


def test_the_stream_beside_fits_while_the_lanes_hold_every_slot():
    """Beside the lanes, in the stream of .ci/run: the front end's slots, then the tests (one thread). Both
    end before the first lane does (README: 4.9 minutes against 14.3 in its run)."""
    variables, celsi_slots, rx_fe_slots = ci_settings()
    threads = threads_of(variables)
    beside = max(rx_fe_slots, 1)
    assert len(ngspice.CORNERS) * threads["lane"] + beside <= CORES


FAULT_CORNERS_AT_ONCE = 2       # a fault's own signoff run takes two of its corners at a time (the runs of
                                # .ci/run on e7f1b3e and 39efa83: the blocks fault's tt and ss together)


def test_the_faults_round_fits():
    """The planted faults' runs after the spec: every fault at once, celsi_slots of them at most, each with
    up to FAULT_CORNERS_AT_ONCE of its corners side by side (the run of .ci/run on 39efa83 ran the blocks
    fault's tt and ss corners beside the trim and logic faults: eight threads)."""
    variables, celsi_slots, rx_fe_slots = ci_settings()
    threads = threads_of(variables)
    runs = fault_runs()
    assert {bench for bench, corners in runs.values()} == {"blocks", "trim", "logic"}
    pool = [threads[bench] * min(corners, FAULT_CORNERS_AT_ONCE) for bench, corners in runs.values()]
    assert sum(sorted(pool, reverse=True)[:celsi_slots]) <= CORES, runs


def test_make_signoff_uses_cis_counts():
    variables, celsi_slots, rx_fe_slots = ci_settings()
    makefile = (ROOT / "Makefile").read_text()
    threads = re.search(r"^CELSI_THREADS = (.*)$", makefile, re.M).group(1).split()
    assert dict(item.split("=") for item in threads) == {name: str(value) for name, value in variables.items()}
    assert re.search(r"^CELSI_SLOTS = (\d+)$", makefile, re.M).group(1) == str(celsi_slots)
    assert re.search(r"^RX_FE_SLOTS = (\d+)$", makefile, re.M).group(1) == str(rx_fe_slots)


@pytest.mark.parametrize("change, case", [
    ("celsi_slots=3", "celsi_slots=4"), ("LOGIC_JOBS=2", "LOGIC_JOBS=3"), ("CELSI_BLOCK_WORKERS=2", "CELSI_BLOCK_WORKERS=3"),
    ("FLOW_CORES=8", "FLOW_CORES=9"), ("CELSI_LANE_BLOCK_WORKERS=2", "CELSI_LANE_BLOCK_WORKERS=3"),
    ("rx_fe_slots=1", "rx_fe_slots=3")])
def test_a_count_past_the_cores_is_caught(change, case, monkeypatch):
    """Each count one step higher breaks one of the checks above (the checks read the script's text); the
    front end's slots two steps, since a second one fits beside the six lanes' threads (seven and one)."""
    text = ci_text()
    assert change in text
    monkeypatch.setattr(sys.modules[__name__], "ci_text", lambda: text.replace(change, case))
    checks = [test_the_lanes_hold_every_slot_first, test_every_mix_of_the_spec_fits_once_a_lane_has_ended,
              test_the_stream_beside_fits_while_the_lanes_hold_every_slot, test_the_faults_round_fits]
    failed = 0
    for check in checks:
        try:
            check()
        except AssertionError:
            failed += 1
    assert failed >= 1


def test_a_script_without_the_counts_is_refused():
    with pytest.raises(AssertionError, match="celsi_threads"):
        ci_settings("#!/usr/bin/env bash\nsignoff run -j 4 signoff/celsi.toml\n")
