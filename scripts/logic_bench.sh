#!/usr/bin/env bash
set -u

netlist=build/seq/coquill_seq.v
work="${SIGNOFF_DIR:-build/logic}"

if [ -z "${PDK_ROOT:-}" ]; then
  echo "PDK_ROOT is not set" >&2
  exit 1
fi
if [ ! -f "$netlist" ]; then
  echo "$netlist is missing: run make seq first" >&2
  exit 1
fi
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$work"

compile() {
  local name=$1
  shift
  if ! iverilog -g2012 -DFUNCTIONAL -o "$work/$name.vvp" "$@" \
      "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > "$work/${name}_compile.log" 2>&1; then
    echo "$name: compile failed" >&2
    cat "$work/${name}_compile.log" >&2
    exit 1
  fi
}

# Prints the one figure line of a log, or fails.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log")
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
    echo "$log: no single '$name' line" >&2
    tail -n 20 "$log" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

# SEQUENCER AND MODEL
# The model runs with the typical corner's parameters that make model-typical
# wrote from the model bench's block simulations.
params=model/typical.params
if [ ! -s "$params" ]; then
  echo "$params is missing" >&2
  exit 1
fi
compile logic -DUNIT_DELAY= -s coquill_logic_tb \
  rtl/tb/coquill_logic_tb.sv rtl/coquill_seq.sv model/coquill_model.sv
if ! vvp -n "$work/logic.vvp" "+model_params=$params" > "$work/logic.log" 2>&1; then
  echo "logic bench did not finish, see $work/logic.log" >&2
  tail -n 20 "$work/logic.log" >&2
  exit 1
fi
failures=$(figure failures "$work/logic.log") || exit 1

# GATE-LEVEL RESET TEST
# The testbench stops with an error once it has printed a nonzero count, so
# the exit status is only trusted when the count is zero.
compile reset -DUNIT_DELAY=#1 -s coquill_seq_reset_tb \
  rtl/tb/coquill_seq_reset_tb.sv "$netlist"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1
status=$?
unknowns=$(figure reset_unknowns "$work/reset.log") || exit 1
if [ "$status" -ne 0 ] && [ "$unknowns" = "reset_unknowns = 0" ]; then
  echo "reset test failed with no unknowns counted, see $work/reset.log" >&2
  exit 1
fi

echo "$failures"
echo "$unknowns"
