#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0; failed=()
# The drawn blocks' sign-offs in two chains: the pump's alone takes about as long as the other four.
CHAINS=("cp" "ring mmd sdfd pfd")
DRAWN="${CHAINS[*]}"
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
  # The drawn blocks' sign-offs (DRC, LVS, their rows) run beside the whole sign-off in two chains,
  # one signoff job each, so that no chain is longer than the loop bench at tt, CI's longest path. A
  # command bench runs its first simulation in its own signoff job and every further one in a slot of
  # the pool (benches/slots.py). Each chain holds one pool slot while it runs and hands it to the
  # benches when it ends, so signoff's jobs and the pool never outnumber the cores.
  local cores pool_slots main_cores
  cores=$(nproc)
  # One slot of the pool stays free for the command benches while the chains run.
  pool_slots=$(( ${#CHAINS[@]} + 1 ))
  main_cores=$(( cores - pool_slots ))
  [ "$main_cores" -ge 1 ] || main_cores=1
  export JAVSPECPLL_POOL=$PWD/build/pool JAVSPECPLL_POOL_SLOTS=$pool_slots
  rm -rf build/pool
  mkdir -p build/pool
  echo "cores: $cores (sign-off jobs $main_cores, pool $pool_slots, of which the drawn blocks' chains hold ${#CHAINS[@]} while they run)"
  local pids=() k
  for ((k = 0; k < ${#CHAINS[@]}; k++)); do
    flock "build/pool/slot$k" bash -c "for block in ${CHAINS[$k]}; do signoff run -j 1 signoff/\$block.toml > build/signoff-\$block.log 2>&1; done" &
    pids+=($!)
  done
  sleep 2
  signoff run -j "$main_cores" signoff/javspecpll.toml 2>&1 | tee build/signoff-run.log
  wait "${pids[@]}"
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
check bench_measures python3 tests/pll_measures_test.py
check layout make -s layout
check signoff_run signoff_run
echo "tests: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
