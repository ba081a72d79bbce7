#!/bin/sh
# ht_sar_logic through the stock OpenROAD flow, timed at both Liberty corners
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/ht_sar_logic/base

# run the stock flow from a clean folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/timing-*.log
echo "flow: stock flow in $work"
TMPDIR=/tmp make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/orfs/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 >"$work/orfs.log" 2>&1 \
    || { tail -20 "$work/orfs.log"; echo "flow: error: the stock flow failed (see $work/orfs.log)"; exit 1; }

# Time each Liberty corner alone with the outp figures of the converter corner that it stands for,
# because a generated clock's latency mixes corners in a session that loads both.
for pair in "slow ss_100C_1v60 ss_1v71_m40" "fast ff_n40C_1v95 ff_1v89_85"; do
    set -- $pair
    echo "flow: timing $1 ($2) with outp measured at $3"
    HT_RESULTS=$results HT_LIBERTY=$liberty/sky130_fd_sc_hd__$2.lib HT_SDC=$root/flow/ht_sar_logic.sdc \
        HT_MEASURED_CORNER=$3 openroad -exit -no_init -no_splash "$root/flow/timing.tcl" \
        >"$work/timing-$1.log" 2>&1 \
        || { tail -20 "$work/timing-$1.log"; echo "flow: error: timing at $1 failed"; exit 1; }
done
echo "flow: done"
