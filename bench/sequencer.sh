#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mode=${1:-rtl}
mkdir -p "$work"

# DESIGN
# The gates mode runs the same testbenches on the mapped netlist, with cell
# models that Yosys builds from the Liberty functions.
case $mode in
  rtl)
    design=$root/rtl/sequencer.sv
    ;;
  gates)
    mapped=$root/build/sequencer/sequencer_mapped.v
    liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    if [ ! -s "$mapped" ] || [ "$mapped" -ot "$root/rtl/sequencer.sv" ]; then
      echo "sequencer: $mapped is missing or older than the RTL, run make sequencer-map" >&2
      exit 1
    fi
    design=$work/sequencer_gates_sim.v
    TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func $liberty; read_verilog $mapped;
      hierarchy -top sequencer; flatten; opt_clean; write_verilog -noattr $design" > "$work/gates_sim.log" 2>&1
    ;;
  *)
    echo "usage: bench/sequencer.sh [rtl|gates]" >&2
    exit 2
    ;;
esac

# BUILD
iverilog -g2012 -o "$work/tb_sequencer.vvp" -s tb_sequencer \
  "$design" "$root/tests/sequencer/tb_sequencer.sv"
iverilog -g2012 -o "$work/tb_reset.vvp" -s tb_reset \
  "$design" "$root/tests/sequencer/tb_reset.sv"

# RUN
vvp -n "$work/tb_sequencer.vvp" > "$work/tb_sequencer.log"
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log"

# FIGURES
# Failure lines go to standard error, so that standard output carries the
# two figures alone. The full list stays in the log.
grep '^FAIL' "$work/tb_sequencer.log" | head -n 100 >&2 || true
grep 'unknown in' "$work/tb_reset.log" >&2 || true

figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    echo "sequencer: no single '$name' line in $log" >&2
    return 1
  fi
  printf '%s\n' "$lines"
}

figure failures "$work/tb_sequencer.log"
figure unknown_outputs "$work/tb_reset.log"
