#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:?run from signoff, which sets SIGNOFF_DIR}/orfs
design=$work/results/ihp-sg13g2/essgmf_seq/base
platform=$flow_home/platforms/ihp-sg13g2
mkdir -p "$work"

# STOCK FLOW
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" ESSGMF_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "Error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_RESULTS=$design FLOW_LIBERTY=$liberty \
      openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" >"$work/timing_$corner.rpt" 2>&1; then
    tail -n 30 "$work/timing_$corner.rpt" >&2
    echo "Error: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# FIGURES
python3 "$root/flow/figures.py" \
  "$work/reports/ihp-sg13g2/essgmf_seq/base/5_route_drc.rpt" \
  "$work/logs/ihp-sg13g2/essgmf_seq/base/5_2_route.log" \
  "$work/timing_slow.rpt" "$work/timing_fast.rpt"
