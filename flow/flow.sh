#!/usr/bin/env bash
# Chopping generator through ORFS on ihp-sg13g2, then timed at the slow and fast corners
set -u -o pipefail

root=$(pwd)
work=$root/build/flow
logs=${SIGNOFF_DIR:-$work}
lib_dir=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/chopgen/base
reports=$work/reports/ihp-sg13g2/chopgen/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -f "$root/flow/config.mk" ] || fail "run from the project root"
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME does not name the flow"
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || fail "PDK_ROOT does not hold ihp-sg13g2"

# fresh run, single thread, from a folder of our own so nothing lands in FLOW_HOME
rm -rf "$work"
mkdir -p "$work" "$logs"
(
    cd "$work" &&
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" ZINCHOP_ROOT="$root" \
        WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=1
) > "$logs/orfs.log" 2>&1 || fail "ORFS stopped, see $logs/orfs.log"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "no $file from the flow"
done

# detailed-route violations, one 'violation type' entry each
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no detailed-route report $drc"
violations=$(grep -c '^ *violation type' "$drc")
route_log=$work/logs/ihp-sg13g2/chopgen/base/5_2_route.log
last=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -1 | grep -o '[0-9]*$')
[ "$last" = "$violations" ] || fail "route report counts $violations violations, the router's log ${last:-none}"

# sign-off timing, one corner per session
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$logs/sta_$corner.log
    STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 ||
        fail "timing at $corner stopped, see $log"
    grep -q -E '^(Error|Warning)' "$log" && fail "errors or warnings in $log"
    grep -q '^Found 0 unannotated drivers' "$log" && grep -q '^Found 0 partially unannotated drivers' "$log" ||
        fail "nets without parasitics in $log"

    line=$(grep -E "^corner $corner setup -?[0-9]+\.[0-9]+ hold -?[0-9]+\.[0-9]+\$" "$log") ||
        fail "no slack line in $log"
    read -r _ _ _ corner_setup _ corner_hold <<< "$line"
    setup=$(printf '%s\n%s\n' "$setup" "$corner_setup" | grep . | sort -g | head -1)
    hold=$(printf '%s\n%s\n' "$hold" "$corner_hold" | grep . | sort -g | head -1)
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
