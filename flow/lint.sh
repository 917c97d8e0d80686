#!/usr/bin/env bash
# make lint: verilator --lint-only -Wall on the logic, top celsi_logic, with the waivers of flow/lint.vlt.
#   flow/lint.sh [FILE...]   FILE: SystemVerilog files (default: rtl/*.sv as they stand)
# SYNTHESIS is left undefined (-USYNTHESIS), so that the clock gate (rtl/clk_gate.sv) is read in its
# behavioural view, as Icarus reads it. Any warning that flow/lint.vlt does not waive fails (verilator's own
# exit status: -Wall makes every warning fatal), as does a missing verilator or an empty list of files.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
command -v verilator >/dev/null || { echo "lint: verilator is not on PATH" >&2; exit 1; }
cd "$root"
if [ $# -gt 0 ]; then files=("$@"); else shopt -s nullglob; files=(rtl/*.sv); fi
[ ${#files[@]} -gt 0 ] || { echo "lint: no SystemVerilog file (rtl/*.sv)" >&2; exit 1; }
for file in "${files[@]}"; do [ -f "$file" ] || { echo "lint: $file: no such file" >&2; exit 1; }; done
status=0
verilator --lint-only -Wall --quiet-stats -USYNTHESIS --top-module celsi_logic flow/lint.vlt "${files[@]}" || status=$?
if [ "$status" -ne 0 ]; then
  echo "lint: verilator exited $status on ${#files[@]} files: the warnings above are not waived in flow/lint.vlt" >&2
  exit 1
fi
echo "lint: ${#files[@]} files, no warning but those that flow/lint.vlt waives"
