#!/bin/bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/encoder/base
checks=$work/checks
platform=$FLOW_HOME/platforms/ihp-sg13g2
python=${PYTHON:-python3}
log=$work/flow.log

# FLOW
rm -rf "$work"
mkdir -p "$checks"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow: ORFS failed, see $log" >&2
  exit 1
fi

# TIMING AT EACH CORNER ALONE
export RESULTS=$results ENCODER_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner CORNER_LIB=$lib REPORT=$checks/timing_$corner.rpt \
      openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$checks/timing_$corner.log" 2>&1; then
    echo "flow: timing at $corner failed, see $checks/timing_$corner.log" >&2
    exit 1
  fi
done

# ROUTE CHECKS
if ! DRC_REPORT=$checks/drc.rpt ANTENNA_REPORT=$checks/antenna.rpt \
    openroad -no_init -threads 2 -exit "$root/flow/route_check.tcl" > "$checks/route_check.log" 2>&1; then
  echo "flow: route checks failed, see $checks/route_check.log" >&2
  exit 1
fi

echo "flow: $(( $(date +%s) - start )) s" >&2
"$python" "$root/flow/figures.py" --timing "$checks/timing_slow.rpt" "$checks/timing_fast.rpt" \
  --drc "$checks/drc.rpt" --antenna "$checks/route_check.log"
