#!/usr/bin/env bash
# VCD reader benchmark
# Times husk's reader against OpenSTA's read_vcd on the FIR's VCD of each kit, each command run
# whole and in turn RUNS times, and prints the median wall time and the peak memory. Both read
# the kit Liberty and the mapped netlist first. Run after `make fir`: tools/bench-vcd.sh [KIT...]
set -euo pipefail
cd "$(dirname "$0")/.."
runs=${RUNS:-5}
kits=${*:-sky130hd sky130hdll}
work=build/bench-vcd
mkdir -p "$work"

# median FILE: the middle of the numbers in FILE, one a line
median() { sort -g "$1" | awk '{v[NR] = $1} END {print (NR % 2) ? v[(NR + 1) / 2] : (v[NR / 2] + v[NR / 2 + 1]) / 2}'; }

# measure NAME COMMAND...: one run of COMMAND under /usr/bin/time, appending wall seconds and peak kB
measure() {
  local name=$1
  shift
  /usr/bin/time -f "%e %M" -o "$work/$name.time" "$@" > "$work/$name.out" 2>&1 || { echo "$name failed; see $work/$name.out" >&2; exit 1; }
  awk '{print $1}' "$work/$name.time" >> "$work/$name.wall"
  awk '{print $2}' "$work/$name.time" >> "$work/$name.rss"
}

echo "| kit | VCD (MB) | husk activity (s) | peak (MB) | OpenSTA read_vcd (s) | peak (MB) | OpenSTA / husk |"
echo "|---|---:|---:|---:|---:|---:|---:|"
for kit in $kits; do
  folder=build/fir/$kit
  vcd=$folder/fir.vcd
  [ -f "$vcd" ] || { echo "no $vcd: run make fir first" >&2; exit 1; }
  lib=$(make -s --no-print-directory print-fir-lib KIT="$kit")
  printf 'set lib {%s}\nset netlist {%s}\nset top fir_t_csa\nset period 10\nset vcd {%s}\nset scope fir_tb/dut\nsource tcl/read_vcd_bench.tcl\n' \
    "$lib" "$folder/fir_t_csa.v" "$vcd" > "$work/$kit.tcl"
  rm -f "$work/$kit"-*.wall "$work/$kit"-*.rss
  for run in $(seq "$runs"); do
    echo "$kit: run $run of $runs" >&2
    measure "$kit-husk" build/cmake/husk activity --vcd "$vcd" --scope fir_tb.dut --reset rst_n --netlist "$folder/fir_t_csa.v" \
      --lib "$lib" --saif "$work/$kit.saif" --pins "$work/$kit-pins.csv"
    measure "$kit-sta" sta -no_splash -no_init -exit "$work/$kit.tcl"
  done
  husk_s=$(median "$work/$kit-husk.wall")
  sta_s=$(median "$work/$kit-sta.wall")
  husk_mb=$(sort -g "$work/$kit-husk.rss" | tail -n 1 | awk '{printf "%.0f", $1 / 1024}')
  sta_mb=$(sort -g "$work/$kit-sta.rss" | tail -n 1 | awk '{printf "%.0f", $1 / 1024}')
  size=$(stat -c %s "$vcd" | awk '{printf "%.1f", $1 / 1e6}')
  ratio=$(awk -v a="$sta_s" -v b="$husk_s" 'BEGIN{printf "%.2f", a / b}')
  echo "| $kit | $size | $husk_s | $husk_mb | $sta_s | $sta_mb | $ratio |"
done
