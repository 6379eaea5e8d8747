#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
params=tests/cases/params_tt.txt

fail() {
    echo "logic: $1" >&2
    exit 1
}

# MODEL AND LOGIC BUILD
make -C model all >"$out/build.log" 2>&1 || { tail -n 30 "$out/build.log" >&2; fail "model build failed"; }
[ -f "$params" ] || fail "$params is missing"

# RESET TEST
iverilog -g2012 -o "$out/reset_tb.vvp" -f rtl/files.f benches/logic_reset_tb.sv >"$out/reset_build.log" 2>&1 ||
    { cat "$out/reset_build.log" >&2; fail "reset test does not compile"; }
vvp -n "$out/reset_tb.vvp" >"$out/reset.log" 2>&1 || { tail -n 20 "$out/reset.log" >&2; fail "reset test did not run"; }
reset_line=$(grep -E '^reset_unknown = [0-9]+$' "$out/reset.log") || fail "reset test printed no reset_unknown"

# LOOPS AROUND THE MODEL
[ -f tests/known_misses ] || fail "tests/known_misses is missing"
build/model/logicbench "$params" tests/known_misses >"$out/logicbench.log" 2>&1 ||
    { cat "$out/logicbench.log" >&2; fail "logicbench did not run"; }
grep -qE '^failures = [0-9]+$' "$out/logicbench.log" || { cat "$out/logicbench.log" >&2; fail "logicbench printed no failure count"; }

cat "$out/logicbench.log"
echo "$reset_line"

# PROCESSOR TIME
source "$(dirname "$0")/cpu_s.sh"
print_cpu_s
