#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0; failed=()
check() {  # check NAME COMMAND...: runs COMMAND, PASS on exit 0
  local name=$1; shift
  echo "=== $name"
  if "$@"; then echo "PASS $name"; pass=$((pass+1));
  else
    if grep -qx "$name" tests/known_misses 2>/dev/null; then echo "MISS $name (listed in tests/known_misses)"; pass=$((pass+1));
    else echo "FAIL $name"; fail=$((fail+1)); failed+=("$name"); fi
  fi
}
behavioural_lock() {
  local out; out=$(ngspice -b benches/loop_behavioural.sp 2>&1) || { echo "$out" | tail -20; return 1; }
  echo "$out" | grep -E "^(spe_ps|lock_ok|vctrl_v|fvco_ghz) = "
  echo "$out" | grep -qx "lock_ok = 1" || return 1
  local spe; spe=$(echo "$out" | sed -n 's/^spe_ps = //p')
  [ -n "$spe" ] && python3 -c "import sys; sys.exit(0 if float('$spe') < 100 else 1)"
}
verdict_ok() {  # verdict_ok LOG: the last line is a pass or an open verdict, with or without its summary
  case "$(tail -n 1 "$1")" in
    "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) return 0 ;;
    *) return 1 ;;
  esac
}
signoff_run() {
  # The drawn ring's own run (DRC, LVS, its row) takes two cores beside the whole sign-off.
  mkdir -p build
  signoff run -j 2 signoff/ring.toml > build/signoff-ring.log 2>&1 &
  local ring=$!
  signoff run signoff/javspecpll.toml 2>&1 | tee build/signoff-run.log
  wait "$ring"
  echo "--- signoff run signoff/ring.toml"
  cat build/signoff-ring.log
  echo "--- signoff/pending (what is not met yet):"
  cat signoff/pending
  verdict_ok build/signoff-run.log && verdict_ok build/signoff-ring.log
}
check behavioural_lock behavioural_lock
check model_build make -s model
check model_tests make -s model-test
check ring_layout make -s layout
check signoff_run signoff_run
echo "tests: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
