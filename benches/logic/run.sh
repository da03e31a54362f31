#!/bin/bash
set -u
out=${SIGNOFF_DIR:-build/logic/bench}
rtl=rtl/apatrim_logic.sv

fail() {
    echo "error: $*" >&2
    exit 2
}

[ -f "$rtl" ] || fail "run from the project's root"
for tool in iverilog vvp timeout; do
    command -v $tool > /dev/null || fail "$tool not found"
done
mkdir -p "$out"

iverilog -g2012 -o "$out/calibration.vvp" -s calibration_bench $rtl benches/logic/loop.sv \
    benches/logic/calibration_bench.sv || fail "the calibration testbench does not compile"
iverilog -g2012 -o "$out/reset.vvp" -s reset_bench $rtl benches/logic/reset_bench.sv \
    || fail "the reset test does not compile"

for bench in calibration reset; do
    timeout 300 vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || { cat "$out/$bench.log"; fail "$bench stopped"; }
    grep -v '\$finish called' "$out/$bench.log"
done

# each figure once, as the last word of its line, or the run counts as broken
grep -Eq '^failures = [0-9]+$' "$out/calibration.log" || fail "no failures figure from the calibration testbench"
grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset.log" || fail "no unknown_outputs figure from the reset test"
