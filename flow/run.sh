#!/bin/bash
set -u
root=$(pwd)
work=$root/build/flow
rules=${PDK_ROOT:-}/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
    echo "error: $*" >&2
    exit 2
}

[ -f flow/config.mk ] || fail "run from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys klayout timeout; do
    command -v $tool > /dev/null || fail "$tool not found"
done

# each corner at both of the kit's temperatures, since at 1.60 V the cells are slower cold;
# extraction at max RC for slow, min RC for fast
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
timed="slow:ss_100C_1v60:max slow:ss_n40C_1v60:max fast:ff_n40C_1v95:min fast:ff_100C_1v95:min"
for entry in $timed; do
    IFS=: read -r corner name rc <<< "$entry"
    for file in "${liberty}__$name.lib" "$rules.$rc.calibre"; do
        [ -f "$file" ] || fail "$file not found"
    done
done

# each run starts clean so that no stage is taken from an older one
rm -rf "$work"
mkdir -p "$work/timing"
(cd "$work" && timeout 900 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1) || fail "the flow stopped, see $work/flow.log"

results=$work/results/sky130hd/apatrim_logic/base
reports=$work/reports/sky130hd/apatrim_logic/base
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed route report"

for entry in $timed; do
    IFS=: read -r corner name rc <<< "$entry"
    APATRIM_ODB=$results/6_final.odb APATRIM_LIB=${liberty}__$name.lib APATRIM_RULES=$rules.$rc.calibre \
    APATRIM_SDC=$root/flow/constraint.sdc APATRIM_SPEF=$work/timing/$name.spef APATRIM_OUT=$work/timing/$name \
        timeout 300 openroad -exit -no_init -threads 2 flow/timing.tcl > "$work/timing/$name.log" 2>&1 \
        || fail "timing at $name stopped, see $work/timing/$name.log"
done

# one value of a figure from a log, or stop
figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single $1 in $2"
    echo "$value"
}

route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt")
antenna=$(figure antenna_violations "$work/timing/ss_100C_1v60.log") || exit 2
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
declare -A worst
electrical=0
warnings=0
for entry in $timed; do
    IFS=: read -r corner name rc <<< "$entry"
    for kind in setup hold; do
        value=$(figure ${kind}_slack_ns "$work/timing/$name.log") || exit 2
        echo "${kind}_slack_${name}_ns = $value"
        key=${kind}_$corner
        worst[$key]=$(lower "${worst[$key]:-$value}" "$value")
    done
    value=$(figure electrical_violations "$work/timing/$name.log") || exit 2
    electrical=$((electrical + value))
    value=$(figure check_setup_warnings "$work/timing/$name.log") || exit 2
    warnings=$((warnings + value))
done

echo "route_drc_violations = $route_drc"
echo "antenna_violations = $antenna"
echo "violations = $((route_drc + antenna))"
for kind in setup hold; do
    echo "${kind}_slack_slow_ns = ${worst[${kind}_slow]}"
    echo "${kind}_slack_fast_ns = ${worst[${kind}_fast]}"
    echo "${kind}_slack_ns = $(lower "${worst[${kind}_slow]}" "${worst[${kind}_fast]}")"
done
echo "electrical_violations = $electrical"
echo "check_setup_warnings = $warnings"
for name in area_um2 core_width_um core_height_um cell_area_um2; do
    value=$(figure $name "$work/timing/ss_100C_1v60.log") || exit 2
    echo "$name = $value"
done
