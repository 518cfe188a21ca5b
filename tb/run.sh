#!/bin/bash
# tb/run.sh trim_bench [MODEL PARAMS] | trim_reset, from the project's root
set -euo pipefail

bench=${1:?bench name}
work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

case $bench in
  trim_bench)
    # the sequence bench, then the datasheet's tester procedures, one failure count for both
    model=${2:-model/vestrim_model.sv}
    params=${3:-model/ideal.params}
    total=0
    for part in trim_bench trim_procedure; do
      iverilog -g2012 -o "$work/$part.vvp" -s $part tb/$part.sv rtl/trim_sar.sv "$model"
      vvp -n "$work/$part.vvp" +params="$params" > "$work/$part.log"
      count=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/$part.log")
      [ -n "$count" ] || { echo "trim_bench: no failure count from $part" >&2; exit 1; }
      grep -v '^failures = ' "$work/$part.log" || true
      echo "$part: $count failures"
      total=$((total + count))
    done
    echo "failures = $total"
    ;;

  trim_reset)
    # the RTL, then a netlist mapped to sky130_fd_sc_hd, where the cell models carry the X
    cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
    liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    yosys -q -l "$work/trim_reset_synth.log" -p "read_verilog -sv rtl/trim_sar.sv; synth -top trim_sar; \
      dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; \
      hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
      write_verilog -noattr $work/trim_sar_gates.v"
    iverilog -g2012 -o "$work/trim_reset_rtl.vvp" -s trim_reset tb/trim_reset.sv rtl/trim_sar.sv
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/trim_reset_gates.vvp" -s trim_reset \
      tb/trim_reset.sv "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$work/trim_sar_gates.v"
    total=0
    for view in rtl gates; do
      vvp -n "$work/trim_reset_$view.vvp" > "$work/trim_reset_$view.log"
      count=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' "$work/trim_reset_$view.log")
      [ -n "$count" ] || { echo "trim_reset: no figure from the $view run" >&2; exit 1; }
      grep '^UNKNOWN' "$work/trim_reset_$view.log" | sed "s/^/$view: /" || true
      echo "$view: $count unknown output bits"
      total=$((total + count))
    done
    echo "unknown_outputs = $total"
    ;;

  *)
    echo "unknown bench $bench" >&2
    exit 2
    ;;
esac
