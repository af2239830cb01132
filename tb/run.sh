#!/usr/bin/env bash
# RTL bench of the loop logic (the sign-off bench `logic`, and `make test`). From the repository root,
# whatever the current folder:
#   1. tb/tb_logic.sv on Icarus Verilog (-g2012): known answers, decoders, the modulator's mean,
#      shaping and range, the capture latency, the d_cosim wrapper's vector map;
#   2. Verilator lint (-Wall) of the synthesisable sources;
#   3. the d_cosim library built by benches/cosim_build.sh and driven by ngspice (tb/cosim_smoke.sp).
# Each failed case is one line on stderr; the last stdout line, and the only one, is "failures = N".
# Exits 0 when everything ran (whatever N), non-zero when something could not be built or run.
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root" || exit 2
work=$(mktemp -d -t sasra_logic.XXXXXX) || exit 2
trap 'rm -rf "$work"' EXIT

rtl=(rtl/early_capture.sv rtl/therm.sv rtl/pi_filter.sv rtl/dsm2.sv rtl/sasra_loop_cosim.sv)
failures=0

# 1. Icarus bench
if ! iverilog -g2012 -o "$work/tb_logic.vvp" "${rtl[@]}" tb/tb_logic.sv >&2; then
  echo "run.sh: the RTL bench does not build" >&2
  exit 3
fi
vvp -n "$work/tb_logic.vvp" >"$work/tb_logic.out" || { echo "run.sh: vvp failed" >&2; exit 3; }
line=$(grep -E '^failures = [0-9]+$' "$work/tb_logic.out" | tail -n 1)
grep -v -E '^failures = [0-9]+$' "$work/tb_logic.out" >&2
if [ -z "$line" ]; then
  echo "run.sh: the RTL bench did not finish" >&2
  exit 3
fi
failures=$((failures + ${line#failures = }))

# 2. Verilator lint, all warnings on
if ! verilator --lint-only -Wall --top-module sasra_loop_cosim "${rtl[@]}" >"$work/lint.log" 2>&1; then
  echo "FAIL verilator lint -Wall:" >&2
  grep -E '^%' "$work/lint.log" >&2
  failures=$((failures + 1))
fi

# 3. d_cosim library and the ngspice smoke deck (run beside the library: the deck loads ./)
if ! lib=$(bash benches/cosim_build.sh "$work/cosim"); then
  echo "run.sh: the d_cosim library does not build" >&2
  exit 4
fi
echo "info: d_cosim library built as $(basename "$lib")" >&2
(cd "$work/cosim" && ngspice -b "$root/tb/cosim_smoke.sp" >smoke.log 2>&1)
if ! grep -q '^smoke_done' "$work/cosim/smoke.log" ||
  grep -q -i -E 'could not|cannot|error' "$work/cosim/smoke.log"; then
  cat "$work/cosim/smoke.log" >&2
  echo "run.sh: the d_cosim smoke deck did not run" >&2
  exit 4
fi
grep '^smoke: ' "$work/cosim/smoke.log" | sed 's/^/info: /' >&2
nsmoke=$(grep -c '^smoke_fail' "$work/cosim/smoke.log")
grep '^smoke_fail' "$work/cosim/smoke.log" | sed 's/^smoke_fail: /FAIL cosim /' >&2
failures=$((failures + nsmoke))

echo "failures = $failures"
exit 0
