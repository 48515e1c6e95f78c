#!/usr/bin/env bash
# CI stages
set -u
cd "$(dirname "$0")/.."
SPEC=ci-stress
B=build/$SPEC
KITS="sky130hd sky130hdll"
# Signoff configurations: CI's stress spec on every cell, and the default spec's o21ai_2 sample
SIGNOFF_CONFIGS="sky130hd sky130hdll sky130hd-default sky130hdll-default"
JOBS=${JOBS:-$(nproc)}
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long and TERM unset
# The Makefile's ccache settings, with CCACHE_DIR exported so that signoff's fault copies share the cache
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD" CCACHE_SLOPPINESS=locale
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

# Copy one kit's sessions twice and lower one aged pMOS-driven delay below the fresh one in the
# second copy. The library rule's check must pass the first copy and stop the second, naming the cell.
tampered_points() {
  local kit=sky130hd cell=o21ai_2 work=$B/ci/tampered
  rm -rf "$work"
  mkdir -p "$work/kept/runs" "$work/edited/runs" || return 1

  echo "-- copy $B/runs/$kit twice"
  cp -a "$B/runs/$kit" "$work/kept/runs/" || return 1
  cp -a "$B/runs/$kit" "$work/edited/runs/" || return 1

  echo "-- check the unedited copy"
  make "invariants-$kit" SPEC=$SPEC B="$work/kept" || { echo "the unedited copy fails"; return 1; }

  echo "-- edit $cell"
  python3 - "$work/edited/runs/$kit/$cell/points.csv" <<'PY' || return 1
import csv
import sys

path = sys.argv[1]
with open(path, newline="") as f:
    rows = list(csv.DictReader(f))
fields = list(rows[0].keys())

# Lower the first rise at the largest alpha and age, every pMOS shifted, below its fresh delay
top = max((float(r["alpha"]), float(r["age_s"])) for r in rows)
key = lambda r: (r["arc"], r["state"], r["slew_s"], r["load_f"])
fresh = {key(r): float(r["delay_s"]) for r in rows if r["out_edge"] == "rise" and float(r["alpha"]) == 0}
row = next(r for r in rows if r["out_edge"] == "rise" and r["group"] == "all" and (float(r["alpha"]), float(r["age_s"])) == top)
before = row["delay_s"]
row["delay_s"] = repr(0.9 * fresh[key(row)])
print(f"{row['arc']} rise, state {row['state']}, alpha {row['alpha']}, age {row['age_s']} s, slew {row['slew_s']} s, "
      f"load {row['load_f']} F: delay {before} s lowered to {row['delay_s']} s (fresh {fresh[key(row)]} s)")

with open(path, "w", newline="") as f:
    writer = csv.DictWriter(f, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
PY

  echo "-- check the edited copy"
  if make "invariants-$kit" SPEC=$SPEC B="$work/edited" > "$work/edited.log" 2>&1; then
    cat "$work/edited.log"
    echo "the edited copy passes"
    return 1
  fi
  grep "^FAIL" "$work/edited.log"
  if ! grep -q "^FAIL $kit $cell .*delay falls" "$work/edited.log"; then
    cat "$work/edited.log"
    echo "no failure names $cell"
    return 1
  fi
  echo "the edited copy fails on $cell"
}

# Kill the hd bench with SIGTERM part way: the rule must fail and leave no VCD, a re-run must
# simulate again, and a third make must say the FIR is up to date.
fir_killed() {
  local kit=sky130hd log=$B/ci/fir-killed-make.log vvp_pid="" make_pid tries=0
  rm -f "build/fir/$kit/fir.vcd"

  echo "-- simulate and kill vvp once it has run 1.5 s"
  make "build/fir/$kit/fir.vcd" > "$log" 2>&1 &
  make_pid=$!
  while [ -z "$vvp_pid" ] && [ $tries -lt 600 ]; do
    vvp_pid=$(pgrep -f "vvp -n build/fir/$kit/fir_tb.vvp" | head -n 1)
    tries=$((tries + 1))
    sleep 0.1
  done
  [ -n "$vvp_pid" ] || { cat "$log"; echo "vvp never started"; return 1; }
  sleep 1.5
  kill -TERM "$vvp_pid"
  if wait "$make_pid"; then
    cat "$log"
    echo "make accepted the killed simulation"
    return 1
  fi
  grep "fir-simulate:" "$log"
  [ ! -e "build/fir/$kit/fir.vcd" ] || { echo "a VCD was left behind"; return 1; }

  echo "-- run again"
  make fir KITS=$kit > "$log" 2>&1 || { cat "$log"; return 1; }
  grep -q "$kit: simulating" "$log" || { cat "$log"; echo "the re-run did not simulate"; return 1; }
  grep "fir-simulate:" "$log"

  echo "-- run a third time"
  make fir KITS=$kit > "$log" 2>&1 || { cat "$log"; return 1; }
  grep -q "$kit: the FIR is up to date" "$log" || { cat "$log"; echo "no up-to-date line"; return 1; }
  grep "$kit: the FIR" "$log"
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
# Map the FIR, simulate it against the convolution, read its VCD and read the SAIF back, then run
# every instance's transistors at switch level with the self-check, per kit
for kit in $KITS; do
  stage "fir-map-$kit" make "build/fir/$kit/fir_t_csa.v"
  stage "fir-simulate-$kit" make "build/fir/$kit/fir.vcd"
  stage "fir-activity-$kit" make "build/fir/$kit/fir.saif"
  stage "fir-switch-$kit" make -j"$JOBS" "build/fir/$kit/pmos-alpha.csv"
done
stage switch-cases make check-switch
stage fir-killed fir_killed
stage characterise characterise_both
stage tampered-points tampered_points
for kit in $KITS; do
  stage "invariants-$kit" make "invariants-$kit" SPEC=$SPEC
  stage "alpha-zero-$kit" make "alpha-zero-$kit" SPEC=$SPEC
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
# The held-out h3 transition of o21ai_2 B1->Y at the default spec against hand-deck runs of every side state
for kit in $KITS; do
  stage "transition-h3-$kit" make "transition-check-$kit"
done
stage yosys-map map_all
stage signoff signoff_all
for kit in $KITS; do
  stage "stress-case-$kit" build/cmake/husk stress-check --kit "$kit" --spec config/$SPEC.toml \
    --report "build/signoff/$kit/report.json" --model "$B" --listed "$B/reports/$kit-stress-case.md" \
    --heldout tests/cases/heldout.toml
done
# The one unmet-figure list, printed; a row naming an accuracy check fails CI.
stage pending build/cmake/husk pending-check --pending signoff/pending

# Print the verdict last. A stage that cannot run counts as failed, and none is skipped.
[ ${#failures[@]} -gt 0 ] && echo "failed: ${failures[*]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
