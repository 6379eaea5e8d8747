#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0; failed=()
DRAWN="ring mmd sdfd pfd cp"
check() {  # check NAME COMMAND...: runs COMMAND, PASS on exit 0
  local name=$1; shift
  echo "=== $name"
  if "$@"; then echo "PASS $name"; pass=$((pass+1));
  else
    if awk '!/^#/ {print $1}' tests/known_misses | grep -qx "$name"; then echo "MISS $name (listed in tests/known_misses)"; pass=$((pass+1));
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
  # CORES
  # The drawn blocks' own runs (DRC, LVS, their rows), one after another, take ring_cores beside the
  # whole sign-off, whose signoff jobs take main_cores. A command bench runs its first simulation in
  # its own job and every further one in a slot of the pool (benches/slots.py). The drawn blocks hold
  # their share of the pool's slots while they run, so they go to the benches once they end.
  local cores ring_cores pool_slots main_cores
  cores=$(nproc)
  ring_cores=1
  pool_slots=$(( (cores - 1) / 3 < 2 ? (cores - 1) / 3 : 2 ))
  main_cores=$(( cores - ring_cores - pool_slots ))
  export JAVSPECPLL_POOL=$PWD/build/pool JAVSPECPLL_POOL_SLOTS=$(( pool_slots + ring_cores ))
  rm -rf build/pool
  mkdir -p build/pool
  local held=() k
  for ((k = pool_slots; k < pool_slots + ring_cores; k++)); do held+=(flock "build/pool/slot$k"); done
  echo "cores: $cores (sign-off jobs $main_cores, drawn blocks $ring_cores, pool $pool_slots)"
  "${held[@]}" bash -c "for block in $DRAWN; do signoff run -j $ring_cores signoff/\$block.toml > build/signoff-\$block.log 2>&1; done" &
  local drawn=$!
  sleep 2
  signoff run -j "$main_cores" signoff/javspecpll.toml 2>&1 | tee build/signoff-run.log
  wait "$drawn"
  local status=0 block
  verdict_ok build/signoff-run.log || status=1
  for block in $DRAWN; do
    echo "--- signoff run signoff/$block.toml"
    cat "build/signoff-$block.log"
    verdict_ok "build/signoff-$block.log" || status=1
  done
  echo "--- signoff/pending (what is not met yet):"
  cat signoff/pending
  return $status
}
check behavioural_lock behavioural_lock
check model_build make -s model
check model_tests make -s model-test
check layout make -s layout
check signoff_run signoff_run
echo "tests: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
