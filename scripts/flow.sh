#!/usr/bin/env bash
# Timing generator through the kit's OpenROAD flow, printed as the figures of bench flow
set -u -o pipefail

cd "$(dirname "$0")/.." || exit 1
root="$PWD"

fail() {
  echo "flow: $*" >&2
  exit 1
}

run_dir="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$run_dir" || exit 1
run_dir="$(cd "$run_dir" && pwd)" || exit 1

for tool in make openroad yosys iverilog vvp python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the flow"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"

platform="$FLOW_HOME/platforms/ihp-sg13g2"
models="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
design="$root/flow/rowel_timing"

# Flow
# The flow's make keeps finished stages, so every run starts from an empty
# folder to avoid timing a layout that the present sources did not make.
work="$run_dir/orfs"
rm -rf "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$run_dir/flow.log" 2>&1; then
  fail "the flow failed, its log is $run_dir/flow.log"
fi

results="$work/results/ihp-sg13g2/rowel_timing/base"
logs="$work/logs/ihp-sg13g2/rowel_timing/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" \
    "$logs/5_2_route.json"; do
  [[ -s "$file" ]] || fail "the flow left no $file"
done

# Timing at each corner alone
declare -A liberty=(
  [slow]="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
for corner in slow fast; do
  if ! ROWEL_CORNER="$corner" ROWEL_LIBERTY="${liberty[$corner]}" ROWEL_ODB="$results/6_final.odb" \
      ROWEL_SPEF="$results/6_final.spef" ROWEL_SDC="$design/constraint.sdc" \
      ROWEL_APPLIED_SDC="$run_dir/applied_$corner.sdc" \
      openroad -exit -no_init -threads 1 "$design/timing.tcl" > "$run_dir/timing_$corner.log" 2>&1; then
    fail "timing at the $corner corner failed, its log is $run_dir/timing_$corner.log"
  fi
done

# Netlist testbench
# The cell models carry no delays, so this checks function only.
if ! iverilog -g2012 -s tb_rowel_timing -o "$run_dir/tb_netlist" "$results/6_final.v" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" tests/logic/tb_rowel_timing.sv \
    > "$run_dir/iverilog.log" 2>&1; then
  fail "iverilog failed on the netlist, its log is $run_dir/iverilog.log"
fi
if ! vvp -n "$run_dir/tb_netlist" > "$run_dir/tb_netlist.log" 2>&1; then
  fail "vvp failed on the netlist, its log is $run_dir/tb_netlist.log"
fi

# Figures
python3 -m rowel.flow_report --slow "$run_dir/timing_slow.log" --fast "$run_dir/timing_fast.log" \
  --applied-sdc "$run_dir/applied_slow.sdc" --applied-sdc "$run_dir/applied_fast.sdc" \
  --route-metrics "$logs/5_2_route.json" --netlist-log "$run_dir/tb_netlist.log"
