#!/bin/bash
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/seq_reset}"
mkdir -p "$work"
rtl=("$root/rtl/samref_sync.sv" "$root/rtl/samref_seq.sv")

iverilog -g2012 -o "$work/reset.vvp" "${rtl[@]}" "$root/rtl/tb/samref_seq_reset_tb.sv"
vvp -n "$work/reset.vvp" > "$work/reset.log" || { cat "$work/reset.log" >&2; exit 1; }
cat "$work/reset.log"
grep -qE "^unknown_outputs = [0-9]+$" "$work/reset.log" || { echo "the reset test printed no count" >&2; exit 1; }
grep -qE "^searches_without_done = 0$" "$work/reset.log" || { echo "the reset test did not run through done" >&2; exit 1; }

# OUTPUT FLOPS
# Every output drives an analog switch, so each must come straight from a flop
yosys -q -l "$work/flops.log" -p "read_slang ${rtl[*]} --top samref_seq; synth -top samref_seq -flatten;
    tee -q -o $work/output_drivers.txt select -list o:* %ci1 c:* %i;
    tee -q -o $work/output_gates.txt select -list o:* %ci1 c:* %i t:\$_DFF* t:\$_DFFE* %u %d"
drivers="$(grep -c . "$work/output_drivers.txt" || true)"
gates="$(grep -c . "$work/output_gates.txt" || true)"
[ "$drivers" -gt 0 ] || { echo "no output drivers found in the synthesised netlist" >&2; exit 1; }
echo "outputs_not_from_flops = $gates"
[ "$gates" -eq 0 ] || { cat "$work/output_gates.txt" >&2; echo "outputs driven by logic, not flops" >&2; exit 1; }
