#!/usr/bin/env bash
# RTL bench of the loop logic (the sign-off bench `logic`, and `make test`). From the repository root,
# whatever the current folder:
#   1. tb/tb_logic.sv on Icarus Verilog (-g2012): known answers, decoders, the modulator's mean,
#      shaping and range, the capture latency, the loop wrapper's vector map;
#   2. tb/tb_ctrl.sv on Icarus: the counter, the searches, the gain scaling, lock, drift hops, the
#      sequence on a behavioural loop, the whole logic's wrapper (sasra_ctrl_cosim);
#   2b. tb/tb_regs.sv on Icarus: the register block through the product's top sasra_top (resets and ranges
#      from the register map, refused N and gains, review case 5 through the bus, a fixed-seed fuzz);
#   3. Verilator lint (-Wall) of the synthesisable sources, under each wrapper and sasra_top as top;
#   4. each d_cosim library built by benches/cosim_build.sh and driven by ngspice (tb/cosim_smoke.sp for
#      sasra_loop_cosim, tb/ctrl_smoke.sp for sasra_ctrl_cosim).
# Each failed case is one line on stderr; the last stdout line, and the only one, is "failures = N".
# Exits 0 when everything ran (whatever N), non-zero when something could not be built or run.
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root" || exit 2
work=$(mktemp -d -t sasra_logic.XXXXXX) || exit 2
trap 'rm -rf "$work"' EXIT

rtl=(rtl/early_capture.sv rtl/therm.sv rtl/run_gear.sv rtl/pi_filter.sv rtl/dsm2.sv rtl/sasra_loop_cosim.sv)
rtl_ctrl=(rtl/early_capture.sv rtl/therm.sv rtl/pi_filter.sv rtl/dsm2.sv rtl/freq_count.sv rtl/udiv.sv
  rtl/gain_norm.sv rtl/run_gear.sv rtl/gain_run.sv rtl/band_search.sv rtl/lock_detect.sv rtl/drift.sv rtl/seq.sv rtl/sasra_ctrl.sv
  rtl/sasra_ctrl_cosim.sv)
rtl_top=(rtl/early_capture.sv rtl/therm.sv rtl/pi_filter.sv rtl/dsm2.sv rtl/freq_count.sv rtl/udiv.sv
  rtl/gain_norm.sv rtl/run_gear.sv rtl/gain_run.sv rtl/band_search.sv rtl/lock_detect.sv rtl/drift.sv rtl/seq.sv rtl/sasra_ctrl.sv
  rtl/regs.sv rtl/sasra_top.sv)
failures=0

# 1, 2. Icarus benches: each prints "failures = N" as its last line
run_bench() {  # run_bench NAME SOURCES...
  local name=$1 line
  shift
  if ! iverilog -g2012 -I tb -o "$work/$name.vvp" "$@" "tb/$name.sv" >&2; then
    echo "run.sh: the RTL bench $name does not build" >&2
    exit 3
  fi
  vvp -n "$work/$name.vvp" >"$work/$name.out" || { echo "run.sh: vvp failed on $name" >&2; exit 3; }
  line=$(grep -E '^failures = [0-9]+$' "$work/$name.out" | tail -n 1)
  grep -v -E '^failures = [0-9]+$' "$work/$name.out" >&2
  if [ -z "$line" ]; then
    echo "run.sh: the RTL bench $name did not finish" >&2
    exit 3
  fi
  failures=$((failures + ${line#failures = }))
}
run_bench tb_logic "${rtl[@]}"
run_bench tb_ctrl "${rtl_ctrl[@]}"
run_bench tb_regs "${rtl_top[@]}"

# 3. Verilator lint, all warnings on
for top in sasra_loop_cosim sasra_ctrl_cosim sasra_top; do
  case "$top" in
    sasra_loop_cosim) srcs=("${rtl[@]}") ;;
    sasra_ctrl_cosim) srcs=("${rtl_ctrl[@]}") ;;
    *) srcs=("${rtl_top[@]}") ;;
  esac
  if ! verilator --lint-only -Wall --top-module "$top" "${srcs[@]}" >"$work/lint.log" 2>&1; then
    echo "FAIL verilator lint -Wall ($top):" >&2
    grep -E '^%' "$work/lint.log" >&2
    failures=$((failures + 1))
  fi
done

# 4. d_cosim libraries and their ngspice smoke decks (each run beside its library: the deck loads ./)
smoke() {  # smoke TOP DECK
  local top=$1 deck=$2 lib nsmoke
  if ! lib=$(bash benches/cosim_build.sh --top "$top" "$work/$top"); then
    echo "run.sh: the d_cosim library $top does not build" >&2
    exit 4
  fi
  echo "info: d_cosim library built as $(basename "$lib")" >&2
  (cd "$work/$top" && ngspice -b "$root/$deck" >smoke.log 2>&1)
  if ! grep -q '^smoke_done' "$work/$top/smoke.log" ||
    grep -q -i -E 'could not|cannot|error' "$work/$top/smoke.log"; then
    cat "$work/$top/smoke.log" >&2
    echo "run.sh: the d_cosim smoke deck $deck did not run" >&2
    exit 4
  fi
  grep '^smoke: ' "$work/$top/smoke.log" | sed "s/^/info: $top /" >&2
  nsmoke=$(grep -c '^smoke_fail' "$work/$top/smoke.log")
  grep '^smoke_fail' "$work/$top/smoke.log" | sed "s/^smoke_fail: /FAIL cosim $top /" >&2
  failures=$((failures + nsmoke))
}
smoke sasra_loop_cosim tb/cosim_smoke.sp
smoke sasra_ctrl_cosim tb/ctrl_smoke.sp

# the run's CPU seconds for CI's minutes table (benches/run_minutes.py), when run by the sign-off
if [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ]; then
  times >"$work/times"
  awk '{for (i = 1; i <= NF; i++) {split($i, a, /[ms]/); s += a[1] * 60 + a[2]}} END {printf "%.1f\n", s}' \
    "$work/times" >"$SIGNOFF_DIR/cpu_s.txt"
fi
echo "failures = $failures"
exit 0
