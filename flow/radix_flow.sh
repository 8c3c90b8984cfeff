#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# under signoff, in the run's own folder
work=${SIGNOFF_DIR:-$root/build}/flow/radix
results=$work/results/sky130hd/radix/base
liberty_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TMPDIR=/tmp

fail() { echo "radix_flow: $*" >&2; exit 1; }

number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no number for $1 (read '$2')"
    echo "$1 = $2"
}

# STOCK FLOW
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || fail "no Makefile in $FLOW_HOME"
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/radix/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
    || { tail -20 "$work/flow.log" >&2; fail "stock flow failed, log in $work/flow.log"; }

# ROUTING
route_log=$work/logs/sky130hd/radix/base/5_2_route.log
[ -f "$route_log" ] || fail "no routing log $route_log"
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -1)
number route_violations "$violations"

# SLACK AT EACH CORNER ALONE
for corner in slow fast; do
    case $corner in
        slow) liberty=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/sta_$corner.log
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/radix/constraint.sdc \
        openroad -exit -no_init -threads 2 "$root/flow/radix/report.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "timing report at $corner failed"; }
    for check in setup hold; do
        slack=$(sed -n "s/^${check}_slack_ns = \(.*\)$/\1/p" "$log")
        number "${check}_slack_${corner}_ns" "$slack"
    done
done

# SIZE
for figure in cells cell_area_um2; do
    number "$figure" "$(sed -n "s/^$figure = \(.*\)$/\1/p" "$work/sta_slow.log")"
done
