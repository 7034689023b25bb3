#!/usr/bin/env bash
set -euo pipefail
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
command -v iverilog >/dev/null || { echo "seq_reset: iverilog is missing" >&2; exit 1; }

iverilog -g2012 -Wall -o "$SIGNOFF_DIR/seq_reset.vvp" rtl/trice_seq.sv benches/seq_reset.sv
vvp -n "$SIGNOFF_DIR/seq_reset.vvp" > "$SIGNOFF_DIR/seq_reset.log" 2>&1 || {
  cat "$SIGNOFF_DIR/seq_reset.log" >&2
  echo "seq_reset: the simulation failed" >&2
  exit 1
}

if ! grep -Eq '^unknowns = [0-9]+$' "$SIGNOFF_DIR/seq_reset.log"; then
  cat "$SIGNOFF_DIR/seq_reset.log" >&2
  echo "seq_reset: the test printed no count" >&2
  exit 1
fi
cat "$SIGNOFF_DIR/seq_reset.log"
