#!/usr/bin/env bash
set -euo pipefail
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
bench=${1:?name of the testbench in benches/}
figure=${2:?figure that the testbench prints}
command -v iverilog >/dev/null || { echo "$bench: iverilog is missing" >&2; exit 1; }

iverilog -g2012 -Wall -o "$SIGNOFF_DIR/$bench.vvp" rtl/trice_seq.sv "benches/$bench.sv"
vvp -n "$SIGNOFF_DIR/$bench.vvp" > "$SIGNOFF_DIR/$bench.log" 2>&1 || {
  cat "$SIGNOFF_DIR/$bench.log" >&2
  echo "$bench: the simulation failed" >&2
  exit 1
}

if ! grep -Eq "^$figure = [0-9]+\$" "$SIGNOFF_DIR/$bench.log"; then
  cat "$SIGNOFF_DIR/$bench.log" >&2
  echo "$bench: the testbench printed no $figure" >&2
  exit 1
fi
cat "$SIGNOFF_DIR/$bench.log"
