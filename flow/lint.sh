#!/usr/bin/env bash
# make lint: verilator --lint-only -Wall on the logic with the waivers of flow/lint.vlt, once a build:
# celsi16_logic (the two bytes of nine lanes, celsi_logic #(.BITS(9)): what make flow16 builds), then
# celsi_logic at its default BITS = 8 (the byte without a spare, as the logic bench's byte cases build it),
# then celsi_logic at BITS = 9 (-GBITS=9, the byte with its spare as the top: what make flow builds), so
# that each of celsi_logic's builds is linted, at the top and inside celsi16_logic.
#   flow/lint.sh [--top MODULE] [FILE...]
#                            FILE: SystemVerilog files (default: rtl/*.sv as they stand); --top MODULE: that
#                            top alone at its parameters' defaults, in place of the three builds
# SYNTHESIS is left undefined (-USYNTHESIS), so that the clock gate (rtl/clk_gate.sv) is read in its
# behavioural view, as Icarus reads it. Any warning that flow/lint.vlt does not waive fails (verilator's own
# exit status: -Wall makes every warning fatal), in any build, as does a missing verilator or an empty
# list of files.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
# each build: its top, then verilator's options for its parameters (none: the defaults)
builds=("celsi16_logic" "celsi_logic" "celsi_logic -GBITS=9")
if [ "${1:-}" = "--top" ]; then
  [ -n "${2:-}" ] && [[ "$2" != -* ]] || { echo "lint: --top needs a module name" >&2; exit 1; }
  builds=("$2"); shift 2
fi
command -v verilator >/dev/null || { echo "lint: verilator is not on PATH" >&2; exit 1; }
cd "$root"
if [ $# -gt 0 ]; then files=("$@"); else shopt -s nullglob; files=(rtl/*.sv); fi
[ ${#files[@]} -gt 0 ] || { echo "lint: no SystemVerilog file (rtl/*.sv)" >&2; exit 1; }
for file in "${files[@]}"; do [ -f "$file" ] || { echo "lint: $file: no such file" >&2; exit 1; }; done
names=()
for build in "${builds[@]}"; do
  read -r top params <<< "$build"
  name="$top${params:+ $params}"
  names+=("$name")
  status=0
  # shellcheck disable=SC2086  # params: verilator's options, split at spaces
  verilator --lint-only -Wall --quiet-stats -USYNTHESIS --top-module "$top" $params flow/lint.vlt "${files[@]}" || status=$?
  if [ "$status" -ne 0 ]; then
    echo "lint: verilator exited $status on ${#files[@]} files, top $name: the warnings above are not waived in flow/lint.vlt" >&2
    exit 1
  fi
done
list="$(printf '%s, ' "${names[@]}")"
echo "lint: ${#files[@]} files, top ${list%, }: no warning but those that flow/lint.vlt waives"
