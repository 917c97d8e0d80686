#!/usr/bin/env bash
# The logic (rtl/) through the stock OpenROAD flow scripts for sky130hd: synthesis, floorplan, place,
# clock tree, route, final report, as $FLOW_HOME/Makefile runs them on flow/config.mk.
#   flow/run.sh [WORK]    WORK: the flow's folder, under build/ (default build/flow; under signoff,
#                         $SIGNOFF_DIR/orfs). The flow writes nothing outside it.
#   CELSI_TOP             the top (flow/config.mk): celsi_logic, the byte logic with its spare (BITS = 9),
#                         where unset (the bench flow's, make flow); celsi16_logic, the two bytes (make flow16)
#   FLOW_CORES            the route's threads (NUM_CORES; default: every core that nproc finds); the
#                         steps up to the clock tree take at most PLACE_CORES of them
#   CELSI_RTL_DIR         a folder of SystemVerilog files in place of rtl/ (flow/config.mk: a copy of rtl/
#                         that a design run keeps fixed while the tree changes); unset: rtl/
# The stock flow runs at the idle priority (chrt --idle, SCHED_IDLE): its threads take the cores that
# nothing else wants, so that a bench beside it keeps its own cores whatever FLOW_CORES is (CI gives the
# flow every core beside two benches of two threads at most: README, "CI: the schedule and each bench's
# time").
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD flow scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# signoff runs a bench's command with OMP_NUM_THREADS=1, which nproc and the tools' OpenMP obey; the
# flow's threads are NUM_CORES
unset OMP_NUM_THREADS OMP_THREAD_LIMIT
# FLOW_CORES is checked before anything is made (celsi.flow checks it the same way before it starts this)
cores="${FLOW_CORES:-$(nproc)}"
case "$cores" in ''|*[!0-9]*) echo "flow: FLOW_CORES=$cores is not a whole number from 1 up" >&2; exit 1;; esac
[ "$((10#$cores))" -ge 1 ] || { echo "flow: FLOW_CORES=$cores is not a whole number from 1 up" >&2; exit 1; }
cores=$((10#$cores))
top="${CELSI_TOP:-celsi_logic}"
case "$top" in celsi_logic|celsi16_logic) ;; *) echo "flow: CELSI_TOP=$top is neither celsi_logic nor celsi16_logic" >&2; exit 1;; esac
work="${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}"
work="$(mkdir -p "${work:-$root/build/flow}" && cd "${work:-$root/build/flow}" && pwd)"
case "$work/" in "$root/build/"*) ;; *) echo "flow: $work is not under $root/build" >&2; exit 1;; esac
# signoff's SDC helper (at_mean_arrival), installed beside the signoff command: <prefix>/bin/signoff and
# <prefix>/sdc.tcl
signoff_bin="$(command -v signoff)" || { echo "flow: signoff is not on PATH" >&2; exit 1; }
SIGNOFF_SDC_TCL="$(dirname "$(dirname "$(readlink -f "$signoff_bin")")")/sdc.tcl"
[ -f "$SIGNOFF_SDC_TCL" ] || { echo "flow: no sdc.tcl beside $signoff_bin" >&2; exit 1; }
export TMPDIR=/tmp CELSI_ROOT="$root" SIGNOFF_SDC_TCL
command -v chrt >/dev/null || { echo "flow: chrt (util-linux) is not on PATH" >&2; exit 1; }
# The stock flow's targets in two runs of its Makefile, which takes up each step whose inputs are newer
# than its results: synthesis, floorplan, placement and clock tree on at most PLACE_CORES threads, then
# the global and detailed route and the final report on FLOW_CORES. The global placement takes no gain
# from more threads: on eight it took 4:55 minutes (734 CPU seconds) against 2:18 (244) on four, the
# same placement (the detailed route's first iteration left 8,180 violations after both), in design runs
# of the logic of 7603ec0; the route's pin access took 2:30 against 4:06 and its iterations 3:05 to 3:27
# against 4:13 to 4:25.
PLACE_CORES=4
place_cores=$(( cores < PLACE_CORES ? cores : PLACE_CORES ))
cd "$work"
: > "$work/flow.log"
for step in "cts $place_cores" "finish $cores"; do
  set -- $step
  chrt --idle 0 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" CELSI_TOP="$top" \
       NUM_CORES="$2" "$1" >> "$work/flow.log" 2>&1 || {
    echo "flow: the stock flow failed at its target $1 ($top); the last lines of $work/flow.log:" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
  }
done
