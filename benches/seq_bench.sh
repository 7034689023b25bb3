#!/usr/bin/env bash
set -euo pipefail
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
command -v iverilog >/dev/null || { echo "seq_bench: iverilog is missing" >&2; exit 1; }

iverilog -g2012 -Wall -o "$SIGNOFF_DIR/seq_bench.vvp" rtl/trice_seq.sv benches/seq_bench.sv
vvp -n "$SIGNOFF_DIR/seq_bench.vvp" > "$SIGNOFF_DIR/seq_bench.log" 2>&1 || {
  cat "$SIGNOFF_DIR/seq_bench.log" >&2
  echo "seq_bench: the simulation failed" >&2
  exit 1
}

if ! grep -Eq '^failures = [0-9]+$' "$SIGNOFF_DIR/seq_bench.log"; then
  cat "$SIGNOFF_DIR/seq_bench.log" >&2
  echo "seq_bench: the bench printed no failure count" >&2
  exit 1
fi
cat "$SIGNOFF_DIR/seq_bench.log"
