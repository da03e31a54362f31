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

# the corners' Liberty as config.mk names them; extraction at max RC for slow, min RC for fast
read -r slow_lib fast_lib < <(make --no-print-directory -f flow/config.mk DESIGN_CONFIG="$root/flow/config.mk" \
    --eval 'corner-libs: ; @echo $(SLOW_LIB_FILES) $(FAST_LIB_FILES)' corner-libs)
for file in "$slow_lib" "$fast_lib" "$rules.max.calibre" "$rules.min.calibre"; do
    [ -f "$file" ] || fail "$file not found"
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

for corner in slow fast; do
    if [ $corner = slow ]; then lib=$slow_lib; rc=max; else lib=$fast_lib; rc=min; fi
    APATRIM_ODB=$results/6_final.odb APATRIM_LIB=$lib APATRIM_RULES=$rules.$rc.calibre \
    APATRIM_SDC=$root/flow/constraint.sdc APATRIM_SPEF=$work/timing/$corner.spef APATRIM_OUT=$work/timing/$corner \
        timeout 300 openroad -exit -no_init -threads 2 flow/timing.tcl > "$work/timing/$corner.log" 2>&1 \
        || fail "timing at $corner stopped, see $work/timing/$corner.log"
done

# one value of a figure from a log, or stop
figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single $1 in $2"
    echo "$value"
}

route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt")
antenna=$(figure antenna_violations "$work/timing/slow.log") || exit 2
for corner in slow fast; do
    for name in setup_slack_ns hold_slack_ns electrical_violations check_setup_warnings; do
        value=$(figure $name "$work/timing/$corner.log") || exit 2
        eval "${name}_$corner=\$value"
    done
done
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

echo "route_drc_violations = $route_drc"
echo "antenna_violations = $antenna"
echo "violations = $((route_drc + antenna))"
echo "setup_slack_slow_ns = $setup_slack_ns_slow"
echo "setup_slack_fast_ns = $setup_slack_ns_fast"
echo "hold_slack_slow_ns = $hold_slack_ns_slow"
echo "hold_slack_fast_ns = $hold_slack_ns_fast"
echo "setup_slack_ns = $(lower "$setup_slack_ns_slow" "$setup_slack_ns_fast")"
echo "hold_slack_ns = $(lower "$hold_slack_ns_slow" "$hold_slack_ns_fast")"
echo "electrical_violations = $((electrical_violations_slow + electrical_violations_fast))"
echo "check_setup_warnings = $((check_setup_warnings_slow + check_setup_warnings_fast))"
for name in area_um2 core_width_um core_height_um cell_area_um2; do
    value=$(figure $name "$work/timing/slow.log") || exit 2
    echo "$name = $value"
done
