#!/usr/bin/env bash
# Stock OpenROAD flow on the calibration logic, then its timing at the slow, fast and typical corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/ormsense_cal/base

mkdir -p "$work"
export ORMSENSE_ROOT=$root

# a stale result would pass for this run's
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
rm -f "$work"/sta_*.rpt

make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

for corner in slow fast typical; do
    case $corner in
        slow)    lib=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast)    lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        typical) lib=sky130_fd_sc_hd__tt_025C_1v80.lib ;;
    esac
    FLOW_RESULTS=$results STA_LIB=$lib_dir/$lib STA_SDC=$root/flow/ormsense_cal.sdc \
        openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.rpt" 2>&1 \
        || { tail -30 "$work/sta_$corner.rpt"; exit 1; }
done
