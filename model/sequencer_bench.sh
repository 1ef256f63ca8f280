#!/usr/bin/env bash
set -euo pipefail

params=tests/cases/model/tt.params
cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
gates=build/synth/sequencer.v
work="${SIGNOFF_DIR:-build/sequencer_bench}"
mkdir -p "$work"

command -v verilator >/dev/null || { echo "sequencer bench: verilator is not installed" >&2; exit 1; }
for file in "$params" "$gates" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -s "$file" ] || { echo "sequencer bench: $file is missing" >&2; exit 1; }
done
if [ "$gates" -ot rtl/sequencer.sv ] || [ "$gates" -ot rtl/synth.tcl ]; then
  echo "sequencer bench: $gates is older than the RTL, run make sequencer" >&2
  exit 1
fi

# The cell models run with a 1 ps unit delay, which keeps the flip-flops free of zero-delay
# races and is far below the prescaled clock's period.
rtl_files=(model/rotor.sv rtl/sequencer.sv)
gate_files=(-DFUNCTIONAL -DUNIT_DELAY=#0.001 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" model/rotor.sv "$gates")

# run NAME FIGURE TESTBENCH FILES...: sets value to FIGURE as the testbench printed it
run() {
  local name=$1 figure=$2 testbench=$3
  shift 3
  local log="$work/$name.log"
  iverilog -g2012 -o "$work/$name.vvp" "$@" "model/$testbench.sv" > "$log" 2>&1 \
    || { cat "$log" >&2; echo "sequencer bench: $name does not compile" >&2; exit 1; }
  vvp -n "$work/$name.vvp" "+params=$params" >> "$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "sequencer bench: $name failed to run" >&2; exit 1; }
  grep -E '^(FAIL|UNKNOWN) ' "$log" | sed "s/^/$name: /" || true
  local lines
  lines=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
  [ "$lines" = 1 ] || { echo "sequencer bench: $name printed $figure $lines times" >&2; exit 1; }
  value=$(sed -nE "s/^$figure = ([0-9]+)\$/\1/p" "$log")
}

# Lint of the model with the sequencer's RTL. Verilator takes the delays that the parameter file
# sets at run time as zero (ZERODLY) and keeps only the rise delay of the quench release
# (RISEFALLDLY), so the model runs in Icarus and these two warnings are off. Any other warning
# stops Verilator with an %Error line, which counts.
lint_log="$work/lint.log"
lint_status=0
verilator --lint-only --timing -Wno-ZERODLY -Wno-RISEFALLDLY --top-module rotor "${rtl_files[@]}" \
  > "$lint_log" 2>&1 || lint_status=$?
lint_errors=$(grep -c '^%Error' "$lint_log" || true)
grep -E '^%(Error|Warning)' "$lint_log" | sed 's/^/lint: /' || true
if grep -qE '^%Error.*(Internal Error|Command Failed)' "$lint_log" \
   || [ "$lint_status" -gt 1 ] || { [ "$lint_status" = 1 ] && [ "$lint_errors" = 0 ]; }; then
  tail -20 "$lint_log" >&2
  echo "sequencer bench: verilator stopped with status $lint_status" >&2
  exit 1
fi

run rtl_sequencer failures tb_sequencer "${rtl_files[@]}"
rtl_failures=$value
run gate_sequencer failures tb_sequencer "${gate_files[@]}"
gate_failures=$value
run rtl_reset reset_unknowns tb_reset "${rtl_files[@]}"
rtl_unknowns=$value
run gate_reset reset_unknowns tb_reset "${gate_files[@]}"
gate_unknowns=$value

echo "rtl_failures = $rtl_failures"
echo "gate_failures = $gate_failures"
echo "rtl_reset_unknowns = $rtl_unknowns"
echo "gate_reset_unknowns = $gate_unknowns"
echo "failures = $((rtl_failures + gate_failures))"
echo "reset_unknowns = $((rtl_unknowns + gate_unknowns))"
echo "lint_errors = $lint_errors"
