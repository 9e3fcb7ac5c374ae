#!/bin/bash
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/seq_reset}"
mkdir -p "$work"

iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/samref_sync.sv" "$root/rtl/samref_seq.sv" \
    "$root/rtl/tb/samref_seq_reset_tb.sv"
vvp -n "$work/reset.vvp" > "$work/reset.log" || { cat "$work/reset.log" >&2; exit 1; }
cat "$work/reset.log"
grep -qE "^unknown_outputs = [0-9]+$" "$work/reset.log" || { echo "the reset test printed no count" >&2; exit 1; }
