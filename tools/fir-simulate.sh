#!/usr/bin/env bash
# FIR bench run
set -u
if [ $# -ne 4 ]; then
  echo "usage: tools/fir-simulate.sh VVP_FILE VCD CYCLES LOG" >&2
  exit 2
fi
vvp_file=$1
vcd=$2
cycles=$3
log=$4
part="$vcd.part"

fail() {
  rm -f "$part"
  echo "fir-simulate: $1; no VCD written (see $log)" >&2
  exit "${2:-1}"
}

# Remove the last run's outputs, so nothing stale is taken as this run's
rm -f "$vcd" "$part" "$log" "$(dirname "$log")/sim.status"
mkdir -p "$(dirname "$vcd")" "$(dirname "$log")"

# Run vvp in the background and forward a signal to it. vvp catches SIGTERM, writes out the VCD
# and exits 0, so a forwarded signal fails the run whatever vvp's status.
caught=""
vvp -n "$vvp_file" +vcd="$part" > "$log" 2>&1 &
vvp_pid=$!
trap 'caught=TERM; kill -TERM $vvp_pid 2> /dev/null' TERM
trap 'caught=INT; kill -INT $vvp_pid 2> /dev/null' INT
tail -n +1 -s 0.2 -f --pid=$vvp_pid "$log" &
tail_pid=$!

# Wait for vvp; a trapped signal ends a wait early, so wait again until it is reaped
status=0
while :; do
  wait "$vvp_pid"
  status=$?
  kill -0 "$vvp_pid" 2> /dev/null || break
done
wait "$tail_pid" 2> /dev/null
case "$caught" in
  TERM) fail "killed by SIGTERM during the simulation" 143 ;;
  INT) fail "interrupted by SIGINT during the simulation" 130 ;;
esac
[ "$status" -eq 0 ] || fail "vvp exited with $status"

# Take the bench's PASS line and the simulator's $finish after it
pass_lines=$(grep -c '^fir_tb: PASS, ' "$log")
[ "$pass_lines" -eq 1 ] || fail "the bench printed $pass_lines PASS lines, not 1"
pass=$(grep '^fir_tb: PASS, ' "$log")
if [[ ! "$pass" =~ ^fir_tb:\ PASS,\ ([0-9]+)\ cycles\ compared\ of\ ([0-9]+)\ \(from\ cycle\ ([0-9]+)\), ]]; then
  fail "unparsed PASS line: $pass"
fi
compared=${BASH_REMATCH[1]}
asked=${BASH_REMATCH[2]}
first=${BASH_REMATCH[3]}
sed -n '/^fir_tb: PASS, /,$p' "$log" | grep -q '\$finish called at ' || fail "no \$finish after the PASS line"

# Check the bench ran the cycles it was asked for and compared every one after the first
[ "$asked" -eq "$cycles" ] || fail "the bench ran $asked cycles, not the $cycles asked for"
expected=$((cycles - first + 1))
[ "$compared" -eq "$expected" ] || fail "the bench compared $compared cycles, not $expected (cycles $first to $cycles)"
[ -s "$part" ] || fail "vvp wrote no VCD"

mv -f "$part" "$vcd"
echo "fir-simulate: $compared of $cycles cycles compared; wrote $vcd"
