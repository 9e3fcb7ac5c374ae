#!/bin/bash
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
parts="$(realpath "${1:-$root/tests/cases/seq_parts.txt}")"
work="${SIGNOFF_DIR:-$root/build/seq_bench}"
mkdir -p "$work"
[ -f "$parts" ] || { echo "no parts table: $parts" >&2; exit 1; }

iverilog -g2012 -o "$work/bench.vvp" "$root/rtl/samref_sync.sv" "$root/rtl/samref_seq.sv" \
    "$root/rtl/tb/samref_seq_tb.sv"

# 4 and 1 MHz, the ends of the clock range
total=0
for clock_mhz in 4 1; do
  log="$work/bench_${clock_mhz}mhz.log"
  vvp -n "$work/bench.vvp" +parts="$parts" +clock_mhz="$clock_mhz" > "$log" || { cat "$log" >&2; exit 1; }
  failures="$(grep -oE "^failures = [0-9]+$" "$log" | grep -oE "[0-9]+$")" \
      || { cat "$log" >&2; echo "no failure count at $clock_mhz MHz" >&2; exit 1; }
  grep -v -e "^failures = " -e "\$finish called" "$log" | sed "s/^done_clocks_max = /done_clocks_max_${clock_mhz}mhz = /"
  total=$((total + failures))
done
echo "failures = $total"
