#!/usr/bin/env bash
# usage: [SIGNOFF_DIR=DIR] flow/bench.sh, with the flow under DIR/flow (default build/flow)
set -euo pipefail
cd "$(dirname "$0")/.."
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

out=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
results=$out/results/sky130hd/impel_sequencer/base
logs=$out/logs/sky130hd/impel_sequencer/base
reports=$out/reports/sky130hd/impel_sequencer/base
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
export IMPEL_RESULTS=$results
export IMPEL_SDC=$PWD/flow/impel_sequencer.sdc

fail() { echo "$1" >&2; exit 1; }

for tool in make openroad iverilog vvp python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# a variable of the flow's configuration
setting() {
  local value
  value=$(printf 'show:\n\t@echo $(%s)\n' "$1" | make --no-print-directory -s -f flow/config.mk -f - show)
  [ -n "$value" ] || fail "flow/config.mk sets no $1"
  echo "$value"
}

# the number after "NAME =" on the last such line of a file
figure() {
  local value
  value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
  [[ $value =~ ^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $2"
  echo "$value"
}

# flow
mkdir -p "$out"
flow/run.sh "$out" >"$out/run.log" 2>&1 || { cat "$out/run.log" >&2; fail "flow failed"; }
cat "$out/run.log" >&2

# timing, one corner loaded at a time
declare -A setup hold clock_slack
for corner in slow fast; do
  IMPEL_CORNER_LIB=$(setting "${corner^^}_LIB_FILES")
  export IMPEL_CORNER_LIB
  openroad -no_init -threads 2 -exit flow/timing.tcl >"$out/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $out/timing_$corner.log"
  setup[$corner]=$(figure setup_slack_ns "$out/timing_$corner.log")
  hold[$corner]=$(figure hold_slack_ns "$out/timing_$corner.log")
  for side in setup hold; do
    for clock in clk osc; do
      clock_slack[$side,$clock,$corner]=$(figure "${side}_slack_${clock}_ns" "$out/timing_$corner.log")
    done
  done
done

# routing
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
test -f "$route_report" || fail "no $route_report"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
listed=$(grep -c '^violation type' "$route_report" || true)
[ "$listed" -eq "$violations" ] || fail "$route_log counts $violations violations, $route_report lists $listed"

# switching activity from the final netlist over one measurement, on CLK and on OSC (with the count)
simulation=$out/power
mkdir -p "$simulation"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$simulation/impel_sequencer_tb.vvp" \
  flow/impel_sequencer_tb.sv "$results/6_final.v" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
  >"$simulation/compile.log" 2>&1 || { cat "$simulation/compile.log" >&2; fail "netlist did not compile"; }

IMPEL_CORNER_LIB=$(setting IMPEL_TYPICAL_LIB)
export IMPEL_CORNER_LIB
for mode in clk osc; do
  select=0
  IMPEL_IDLE_CLOCK=OSC
  if [ "$mode" = osc ]; then
    select=1
    IMPEL_IDLE_CLOCK=CLK
  fi
  export IMPEL_IDLE_CLOCK
  vvp -n "$simulation/impel_sequencer_tb.vvp" +clk_sel="$select" +vcd="$simulation/$mode.vcd" \
    >"$simulation/simulation_$mode.log" 2>&1 \
    || { cat "$simulation/simulation_$mode.log" >&2; fail "gate-level simulation on $mode failed"; }
  export IMPEL_VCD=$simulation/$mode.vcd
  export IMPEL_POWER_JSON=$simulation/power_$mode.json
  rm -f "$IMPEL_POWER_JSON"
  openroad -no_init -threads 2 -exit flow/power.tcl >"$simulation/power_$mode.log" 2>&1 \
    || fail "power analysis on $mode failed, see $simulation/power_$mode.log"
  grep -q '^unannotated *0$' "$simulation/power_$mode.log" \
    || fail "pins left without activity on $mode, see $simulation/power_$mode.log"
done
clocks=$(figure measurement_clocks "$simulation/simulation_clk.log")
conversions=$(figure conversions "$simulation/simulation_clk.log")
osc_clocks=$(figure measurement_clocks "$simulation/simulation_osc.log")
osc_conversions=$(figure conversions "$simulation/simulation_osc.log")
osc_count=$(figure count "$simulation/simulation_osc.log")

# figures
supply=1.8
python3 - "$simulation/power_clk.json" "$simulation/power_osc.json" "$logs/6_report.json" "$supply" <<'PYTHON' >"$out/summary.txt" || fail "power or area figures missing"
import json, sys
power = json.load(open(sys.argv[1]))["Total"]["total"]
osc_power = json.load(open(sys.argv[2]))["Total"]["total"]
metrics = json.load(open(sys.argv[3]))
supply = float(sys.argv[4])
cells = metrics["finish__design__instance__count"] - metrics["finish__design__instance__count__class:tap_cell"]
if not power > 0 or not osc_power > 0 or not cells > 0:
    sys.exit("power or cell count not positive")
print(f"sequencer_ua = {power / supply * 1e6:.4f}")
print(f"sequencer_osc_ua = {osc_power / supply * 1e6:.4f}")
print(f"sequencer_power_uw = {power * 1e6:.4f}")
print(f"cells = {cells}")
print(f"core_area_um2 = {metrics['finish__design__core__area']:.1f}")
PYTHON
lowest() { python3 -c 'import sys; print(min(float(value) for value in sys.argv[1:]))' "$@"; }
setup_worst=$(lowest "${setup[@]}")
hold_worst=$(lowest "${hold[@]}")

echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "route_violations = $violations"
grep '^sequencer_ua = ' "$out/summary.txt"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
for side in setup hold; do
  for clock in clk osc; do
    echo "${side}_slack_${clock}_ns = $(lowest "${clock_slack[$side,$clock,slow]}" "${clock_slack[$side,$clock,fast]}")"
  done
done
grep -v '^sequencer_ua = ' "$out/summary.txt"
echo "measurement_clocks = $clocks"
echo "conversions = $conversions"
echo "osc_measurement_clocks = $osc_clocks"
echo "osc_conversions = $osc_conversions"
echo "osc_count = $osc_count"
