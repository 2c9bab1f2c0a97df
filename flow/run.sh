#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$SECONDS

# every run starts from the RTL
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/sequencer
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log"
  exit 1
fi

# violations sum the detailed router's DRC markers after its last iteration, the nets that
# fail check_antennas after routing, and the max slew, capacitance and fanout violators
# that the flow's final report finds on the routed design with its OpenRCX parasitics
count() {
  jq -e ".\"$2\" | numbers" "$logs/$1" || { echo "no $2 in $1" >&2; exit 1; }
}
drc=$(count 5_2_route.json detailedroute__route__drc_errors)
antenna=$(count 5_2_route.json detailedroute__antenna__violating__nets)
slew=$(count 6_report.json finish__timing__drv__max_slew)
cap=$(count 6_report.json finish__timing__drv__max_cap)
fanout=$(count 6_report.json finish__timing__drv__max_fanout)
echo "routing: $drc DRC, $antenna antenna, $slew slew, $cap capacitance, $fanout fanout"
echo "violations = $((drc + antenna + slew + cap + fanout))"

# one corner's Liberty at a time, on the routed design with the flow's OpenRCX SPEF
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  log=$work/sta_$corner.log
  if ! RESULTS=$results LIBERTY=$liberty SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/flow/slack.tcl" >"$log" 2>&1; then
    tail -n 20 "$log"
    echo "timing at $corner corner failed, log in $log"
    exit 1
  fi
  for check in setup hold; do
    slack=$(sed -n "s/^worst $check slack //p" "$log")
    if [[ -z $slack ]]; then
      echo "no $check slack in $log"
      exit 1
    fi
    echo "$check at $corner corner:"
    echo "slack_ns = $slack"
  done
done

echo "flow and timing took $((SECONDS - start)) s on 2 cores"
