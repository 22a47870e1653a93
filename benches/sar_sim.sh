#!/usr/bin/env bash
# Compiles and runs the SAR bench and the reset test in Icarus, and prints their counts.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar_sim}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "sar_sim: missing tool $tool" >&2; exit 1; }
done
mkdir -p "$work"
cd "$work"

# Each bench must end by printing its count exactly once.
run_bench() {
  local bench=$1 figure=$2 lines
  rm -f "$bench.vvp" "$bench.log"
  iverilog -g2012 -Wall -s "$bench" -o "$bench.vvp" \
    "$root/benches/$bench.sv" "$root/rtl/sar.sv" 2> "$bench.compile.log" \
    || { cat "$bench.compile.log" >&2; echo "sar_sim: $bench does not compile" >&2; exit 1; }
  vvp -n "$bench.vvp" > "$bench.log" 2>&1 \
    || { tail -n 20 "$bench.log" >&2; echo "sar_sim: $bench stopped" >&2; exit 1; }
  grep -v "^$figure = " "$bench.log" || true
  lines=$(grep -c -E "^$figure = [0-9]+$" "$bench.log" || true)
  if [ "$lines" != 1 ]; then
    echo "sar_sim: $bench printed $figure $lines times" >&2
    exit 1
  fi
  grep -E "^$figure = [0-9]+$" "$bench.log"
}

run_bench sar_bench failures
run_bench sar_reset unknown_outputs
