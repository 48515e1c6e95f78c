#!/usr/bin/env bash
# make test: every stage of CI in order, each timed (wall and CPU), each a pass or a fail, and a
# last line 'N passed, N failed'. A stage that cannot run fails; nothing is skipped.
set -u
cd "$(dirname "$0")/.."
SPEC=ci-stress
B=build/$SPEC
KITS="sky130hd sky130hdll"
# Signoff configurations: CI's stress spec on every cell, and the default spec's o21ai_2 sample
SIGNOFF_CONFIGS="sky130hd sky130hdll sky130hd-default sky130hdll-default"
JOBS=${JOBS:-$(nproc)}
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long and TERM unset
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD" CCACHE_SLOPPINESS=locale   # as the Makefile sets them
passed=0
failed=0
failures=()
mkdir -p "$B/ci"

# stage NAME COMMAND...: runs it, prints its wall and CPU time, counts it.
stage() {
  local name=$1
  shift
  local log="$B/ci/$name.log" t0 t1 c0 c1
  t0=$(date +%s.%N)
  c0=$(cpu_ticks)
  echo "== $name: $*"
  ( "$@" ) > "$log" 2>&1
  local rc=$?
  c1=$(cpu_ticks)
  t1=$(date +%s.%N)
  tail -n 25 "$log" | sed 's/^/   /'
  local wall cpu
  wall=$(awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b - a}')
  if [ -n "$c0" ] && [ -n "$c1" ]; then
    cpu="CPU $(awk -v a="$c0" -v b="$c1" -v t="$(getconf CLK_TCK)" 'BEGIN{printf "%.1f", (b - a) / t}') s"
  else
    cpu="CPU not measured"
  fi
  if [ $rc -eq 0 ]; then
    passed=$((passed + 1))
    echo "== $name: pass (wall ${wall} s, ${cpu})"
  else
    failed=$((failed + 1))
    failures+=("$name")
    echo "== $name: FAIL, exit $rc (wall ${wall} s, ${cpu}); log $log"
  fi
}

# cpu_ticks: user and system ticks of this shell and its waited children, or nothing when
# /proc/$$/stat cannot be read or a field is not a number.
cpu_ticks() {
  awk '$14 ~ /^[0-9]+$/ && $15 ~ /^[0-9]+$/ && $16 ~ /^[0-9]+$/ && $17 ~ /^[0-9]+$/ {print $14 + $15 + $16 + $17}' \
    "/proc/$$/stat" 2>/dev/null
}

# CI's stress spec on every cell, and beside it a fixed sample of the libraries a user takes away
# (make run): o21ai_2 at the default spec. The netlists are extracted once, first.
characterise_both() {
  local rc=0 stress default
  make -j"$JOBS" netlists || return 1
  make -j"$JOBS" lib SPEC=$SPEC &
  stress=$!
  make -j"$JOBS" lib SPEC=default CELLS=o21ai_2 &
  default=$!
  wait "$stress" || rc=1
  wait "$default" || rc=1
  return $rc
}

build_all() {
  make build JOBS="$JOBS" && cmake --build build/cmake -j"$JOBS" --target husk_tests
}

signoff_all() {
  # Every configuration at once, in the background, as signoff's help asks; each whole.
  local pids=() rc=0
  for config in $SIGNOFF_CONFIGS; do
    signoff run "signoff/$config.toml" > "$B/ci/signoff-$config.out" 2>&1 &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || rc=1; done
  for config in $SIGNOFF_CONFIGS; do
    echo "-- signoff $config"
    cat "$B/ci/signoff-$config.out"
    last=$(tail -n 1 "$B/ci/signoff-$config.out")
    case "$last" in
      "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
      *) echo "signoff $config did not pass: $last"; rc=1 ;;
    esac
  done
  return $rc
}

map_all() {
  local rc=0
  for lib in $B/lib/*/*.lib; do
    build/cmake/husk map-check --lib "$lib" --design tests/cases/map_check.v --work "$B/ci/map/$(basename "$(dirname "$lib")")-$(basename "$lib" .lib)" || rc=1
  done
  return $rc
}

stage build build_all
stage unit build/cmake/husk_tests --gtest_brief=1
stage script-tests python3 -m unittest discover -s tests/tools -p "test_*.py"
stage characterise characterise_both
for kit in $KITS; do
  stage "invariants-$kit" build/cmake/husk invariants --kit "$kit" --spec config/$SPEC.toml --runs "$B/runs/$kit" \
    --listed "$B/reports/$kit-nmos-falls.md"
  stage "alpha-zero-$kit" build/cmake/husk alpha-zero-check --kit "$kit" --spec config/$SPEC.toml --runs "$B/runs/$kit" \
    --lib "$B/lib/$kit/tt_025C_1v80.lib" --work "$B/checks/alpha-zero-$kit"
  stage "pmos-vth-$kit" build/cmake/husk vth-check --kit "$kit" --cell inv_1 --spec config/$SPEC.toml \
    --netlist "build/cells/$kit/inv_1.extracted.spice" --template decks/pmos_vth.sp --work "$B/checks/vth-$kit"
  stage "stress-sample-$kit" build/cmake/husk stress-sample --kit "$kit" --cell inv_1 --spec config/$SPEC.toml \
    --netlist "build/cells/$kit/inv_1.extracted.spice" --work "$B/checks/sample-$kit" --related A --edge rise \
    --slew-index 3 --load-index 2
  stage "pin-cap-$kit" build/cmake/husk pin-cap-check --kit "$kit" --lib "$B/lib/$kit/tt_025C_1v80.lib" \
    --netlists "build/cells/$kit" --work "$B/checks/pin-cap-$kit" --report "$B/reports/$kit-pin-cap.md"
done
stage ramp-hdll build/cmake/husk ramp-check --lib "$B/lib/sky130hdll/tt_025C_1v80.lib" --deck tests/cases/hdll_inv_1_ramp.sp \
  --netlist build/cells/sky130hdll/inv_1.extracted.spice --work "$B/checks/ramp-hdll"
stage yosys-map map_all
stage signoff signoff_all
for kit in $KITS; do
  stage "stress-case-$kit" build/cmake/husk stress-check --kit "$kit" --spec config/$SPEC.toml \
    --report "build/signoff/$kit/report.json" --model "$B" --listed "$B/reports/$kit-stress-case.md"
done
# The one unmet-figure list, printed; a row naming an accuracy check fails CI.
stage pending build/cmake/husk pending-check --pending signoff/pending

[ ${#failures[@]} -gt 0 ] && echo "failed: ${failures[*]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
