#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit_liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
design=ihp-sg13g2/blerf8_sequencer/base

fail() {
  echo "flow_sequencer: $*" >&2
  exit 1
}

# Check the tools and the kit
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is not installed"
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow in $flow_home"
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  [ -f "$kit_liberty/sg13g2_stdcell_$corner.lib" ] || fail "no Liberty sg13g2_stdcell_$corner.lib in $kit_liberty"
done
[ "$run" != "$root" ] || fail "the run folder must not be the project's root"

# Clear the flow's own folders only, since signoff keeps its log in the run folder
mkdir -p "$run"
rm -rf "$run"/{logs,objects,reports,results} "$run"/flow.log "$run"/flow_time.txt "$run"/timing_*

# Run the stock flow with two cores
echo "flow_sequencer: running the OpenROAD flow in $run"
if ! /usr/bin/time -f "%e %U %S" -o "$run/flow_time.txt" \
    make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" NUM_CORES=2 >"$run/flow.log" 2>&1; then
  tail -n 20 "$run/flow.log" >&2
  fail "the flow stopped, see $run/flow.log"
fi

# Report the flow's run time and size
read -r wall user system <"$run/flow_time.txt"
cpu=$(awk -v user="$user" -v kernel="$system" 'BEGIN { printf "%.1f", user + kernel }')
echo "flow_sequencer: the flow took $wall s of wall time and $cpu s of CPU time"

results=$run/results/$design
netlist=$results/6_final.v
[ -f "$netlist" ] || fail "the flow wrote no $netlist"
echo "flow_sequencer: the routed netlist holds $(grep -c '^ *sg13g2_' "$netlist") cells"

# Time the routed design at each corner on its own
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow_sequencer: timing the routed design at the $corner corner"
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_ODB=$results/6_final.odb \
    FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_REPORT=$run/timing_$corner.rpt \
    openroad -no_init -threads 1 -exit "$root/flow/report_slack.tcl" >"$run/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$run/timing_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# Print the figures
python3 "$root/scripts/flow_figures.py" \
  --slow "$run/timing_slow.rpt" --fast "$run/timing_fast.rpt" \
  --route-metrics "$run/logs/$design/5_2_route.json" \
  --route-report "$run/reports/$design/5_route_drc.rpt"
