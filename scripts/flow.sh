#!/usr/bin/env bash
# usage: scripts/flow.sh FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:?usage: scripts/flow.sh FOLDER}" && cd "$1" && pwd)
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
platform=$FLOW_HOME/platforms/sky130hd
export GUASAR_ROOT=$root
export TECH_LEF=$platform/lef/sky130_fd_sc_hd.tlef
export SC_LEF=$platform/lef/sky130_fd_sc_hd_merged.lef

fail() {
  [ -f "$2" ] && tail -n 30 "$2" >&2
  echo "flow: $1, see $2" >&2
  exit 1
}

run_openroad() {
  local script=$1 log=$2
  shift 2
  env "$@" openroad -no_init -no_splash -exit -threads 1 "$root/flow/$script" > "$log" 2>&1 \
    || fail "$script failed" "$log"
}

# stock flow, its work folders under the output folder
rm -rf "$out/work" "$out"/timing_* "$out"/power_* "$out/route.log" "$out/sequencer_power.txt" \
  "$out/sequencer_delay.spice"
started=$(date +%s)
# The stock flow's makefile races under a parent's jobserver (make -j all), so it runs with its own flags.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/work" \
  NUM_CORES="${NUM_CORES:-2}" finish > "$out/flow.log" 2>&1 || fail "the stock flow failed" "$out/flow.log"
echo "flow_seconds = $(( $(date +%s) - started ))" > "$out/flow_time.txt"
results=$out/work/results/sky130hd/sequencer/base
cp "$out/work/logs/sky130hd/sequencer/base/5_2_route.log" "$out/route.log"
design=(ODB="$results/6_final.odb" SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc")

# each corner timed in a session of its own
run_openroad timing.tcl "$out/timing_slow.log" "${design[@]}" CORNER=slow \
  LIB="$library/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" REPORT="$out/timing_slow.rpt"
run_openroad timing.tcl "$out/timing_fast.log" "${design[@]}" CORNER=fast \
  LIB="$library/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" REPORT="$out/timing_fast.rpt"

# activity of a conversion burst and of power-down, on the routed netlist
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY='#0.1' -s power_tb -o "$out/power_tb.vvp" \
  "$root/flow/power_tb.sv" "$results/6_final.v" "$library/verilog/primitives.v" \
  "$library/verilog/sky130_fd_sc_hd.v" > "$out/power_sim.log" 2>&1 || fail "iverilog failed" "$out/power_sim.log"
for mode in burst powerdown; do
  (cd "$out" && vvp -n power_tb.vvp +mode=$mode +vcd="$out/$mode.vcd") >> "$out/power_sim.log" 2>&1 \
    || fail "the $mode simulation failed" "$out/power_sim.log"
done

# burst power at typical, power-down leakage at the fast, hot corner
run_openroad power.tcl "$out/power_burst.log" "${design[@]}" VCD="$out/burst.vcd" \
  LIB="$library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" REPORT="$out/power_burst.rpt"
run_openroad power.tcl "$out/power_powerdown.log" "${design[@]}" VCD="$out/powerdown.vcd" \
  LIB="$library/lib/sky130_fd_sc_hd__ff_100C_1v95.lib" REPORT="$out/power_powerdown.rpt"

cd "$root" && python3 -m guasar.flow_report "$out"
