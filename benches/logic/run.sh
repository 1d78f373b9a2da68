#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  Sequencer logic bench and gate-level reset test
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=$(mktemp -d /tmp/sequencer_logic.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$root"

for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# ---------------------------------------------------------------- gate netlist
TMPDIR=/tmp yosys -q -c flow/sequencer.tcl >"$work/yosys.log" 2>&1 \
  || { cat "$work/yosys.log" >&2; echo "run.sh: mapping failed" >&2; exit 1; }

# ---------------------------------------------------------------- RTL bench
iverilog -g2012 -o "$work/rtl.vvp" rtl/sequencer_cells.sv rtl/sequencer.sv \
  benches/logic/sequencer_tb.sv
vvp -n "$work/rtl.vvp" | tee "$work/rtl.log" | grep -v '^failures = ' || true

# ---------------------------------------------------------------- reset test
# The kit models' specify blocks draw "sorry" notes from Icarus; their delays
# are zero and unused, so the notes go to a log that is shown only on failure.
iverilog -g2012 -o "$work/gates.vvp" "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" \
  build/sequencer/sequencer.v benches/logic/sequencer_reset_tb.sv 2>"$work/gates.err" \
  || { cat "$work/gates.err" >&2; echo "run.sh: gate netlist did not compile" >&2; exit 1; }
vvp -n "$work/gates.vvp" | tee "$work/gates.log" | grep -v '^reset_unknowns = ' || true

# ---------------------------------------------------------------- figures
failures=$(grep -E '^failures = [0-9]+$' "$work/rtl.log" || true)
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$work/gates.log" || true)
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$unknowns" | grep -c .)" -ne 1 ]; then
  echo "run.sh: a bench printed no result or more than one" >&2
  exit 1
fi
echo "$failures"
echo "$unknowns"
