#!/usr/bin/env bash
# cosim_build.sh [--top TOP] [--param NAME=VALUE]... DIR: builds the d_cosim library of a logic wrapper and the modules it
# instantiates into DIR with `ngspice vlnggen` (Verilator), and prints the library's full path as its
# only stdout line; all else goes to stderr. Works from any folder and with an empty HOME.
#   TOP = sasra_loop_cosim (the default): the loop's filter, modulator and decoders (the loop benches);
#   TOP = sasra_ctrl_cosim: the whole logic, sasra_ctrl (sequencer, searches, lock, drift);
#   TOP = sasra_bringup_cosim: the product's top sasra_top (regs + sasra_ctrl) with the C bring-up code's
#         bus master (sw/bus_master.sv, DPI) and the C code itself (sw/bringup.c, sw/bringup_dpi.c), built
#         with g++ here; vlnggen links its own objects only, so the library is linked again with the C code's.
#
#   --param NAME=VALUE sets one of the wrapper's parameters (Verilator -G): the settings that the register
#   block will hold, such as the lock window; Verilator stops on a name the wrapper does not have.
#
# vlnggen names the library after the first .v file among its arguments; with .sv sources only it
# writes DIR/.so (a hidden name), so the library is renamed TOP.so here. vlnggen exits 0 even when
# Verilator or the compiler fails, so success is judged by the library and the port lists.
# Its shim handles ports of at most 32 bits: each wrapper splits its vectors into ports declared from
# the top down, and the port order that the shim reads is checked below (d_cosim's node lists follow
# it, each port msb first).
set -euo pipefail

top=sasra_loop_cosim
params=()
while [ $# -ge 2 ]; do
  case "$1" in
    --top) top=$2; shift 2 ;;
    --param)
      [[ "$2" =~ ^[A-Z_][A-Z0-9_]*=[0-9]+$ ]] || { echo "cosim_build: --param takes NAME=NUMBER, not '$2'" >&2; exit 2; }
      params+=("-G$2"); shift 2 ;;
    *) break ;;
  esac
done
if [ $# -ne 1 ]; then
  echo "usage: cosim_build.sh [--top sasra_loop_cosim|sasra_ctrl_cosim] [--param NAME=VALUE]... DIR" >&2
  exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
dir=$(cd "$1" && pwd)
cd "$dir"

# A fresh build: vlnggen refuses to run beside stale headers, and a stale library must not pass.
rm -rf _obj_dir verilated_obj_dir "${top}_obj_dir" .so verilated.so "$top.so" \
  inputs.h outputs.h inouts.h vlnggen.log c_obj
c_objs=()

rtl="$root/rtl"
case "$top" in
  sasra_loop_cosim)
    sources=("$rtl/sasra_loop_cosim.sv" "$rtl/early_capture.sv" "$rtl/run_gear.sv" "$rtl/pi_filter.sv" "$rtl/dsm2.sv"
      "$rtl/therm.sv")
    want_in='VL_DATA(,din,27,0)'
    want_out=$'VL_DATA(,dout_hi,24,0)\nVL_DATA(,dout_mid,23,0)\nVL_DATA(,dout_lo,23,0)'
    ;;
  sasra_ctrl_cosim)
    sources=("$rtl/sasra_ctrl_cosim.sv" "$rtl/sasra_ctrl.sv" "$rtl/seq.sv" "$rtl/freq_count.sv"
      "$rtl/band_search.sv" "$rtl/udiv.sv" "$rtl/gain_norm.sv" "$rtl/run_gear.sv" "$rtl/gain_run.sv" "$rtl/lock_detect.sv" "$rtl/drift.sv"
      "$rtl/early_capture.sv" "$rtl/pi_filter.sv" "$rtl/dsm2.sv" "$rtl/therm.sv")
    want_in=$'VL_DATA(,din_hi,22,0)\nVL_DATA(,din_mid,22,0)\nVL_DATA(,din_lo,22,0)'
    want_out=$'VL_DATA(,dout_3,20,0)\nVL_DATA(,dout_2,23,0)\nVL_DATA(,dout_1,23,0)\nVL_DATA(,dout_0,23,0)'
    ;;
  sasra_bringup_cosim)
    sw="$root/sw"
    sources=("$sw/sasra_bringup_cosim.sv" "$sw/bus_master.sv" "$rtl/sasra_top.sv" "$rtl/regs.sv"
      "$rtl/sasra_ctrl.sv" "$rtl/seq.sv" "$rtl/freq_count.sv" "$rtl/band_search.sv" "$rtl/udiv.sv"
      "$rtl/gain_norm.sv" "$rtl/run_gear.sv" "$rtl/gain_run.sv" "$rtl/lock_detect.sv" "$rtl/drift.sv" "$rtl/early_capture.sv" "$rtl/pi_filter.sv"
      "$rtl/dsm2.sv" "$rtl/therm.sv")
    want_in='VL_DATA(8,din,3,0)'
    want_out=$'VL_DATA(,dout_3,24,0)\nVL_DATA(,dout_2,23,0)\nVL_DATA(,dout_1,23,0)\nVL_DATA(,dout_0,23,0)'
    # the C code, compiled with g++ (no inherited flags), position-independent for the shared library
    mkdir -p c_obj
    c_objs=()
    for c in bringup bringup_dpi; do
      [ -f "$sw/$c.c" ] || { echo "cosim_build: missing $sw/$c.c" >&2; exit 1; }
      env -u CFLAGS -u CXXFLAGS -u CPPFLAGS g++ -x c++ -std=c++17 -O2 -fPIC -Wall -Wextra -Werror \
        -I"$sw" -c "$sw/$c.c" -o "c_obj/$c.o" >&2 || { echo "cosim_build: g++ failed on sw/$c.c" >&2; exit 1; }
      c_objs+=("$dir/c_obj/$c.o")
    done
    ;;
  *)
    echo "cosim_build: unknown top '$top' (sasra_loop_cosim, sasra_ctrl_cosim or sasra_bringup_cosim)" >&2
    exit 2
    ;;
esac
for f in "${sources[@]}"; do
  [ -f "$f" ] || { echo "cosim_build: missing $f" >&2; exit 1; }
done

# No inherited compiler flags (nothing like -march=native reaches the build); one job.
status=0
env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u OPT -u OPT_FAST -u OPT_SLOW -u OPT_GLOBAL \
  -u MAKEFLAGS ngspice vlnggen -- --top-module "$top" ${params[@]+"${params[@]}"} "${sources[@]}" \
  ${c_objs[@]+"${c_objs[@]}"} >vlnggen.log 2>&1 || status=$?

lib=""
for cand in .so verilated.so; do
  [ -f "$cand" ] && lib="$cand"
done
if [ "$status" -ne 0 ] || [ -z "$lib" ] || grep -q -E '%Error|error:' vlnggen.log; then
  cat vlnggen.log >&2
  echo "cosim_build: vlnggen failed (exit $status), no library in $dir" >&2
  exit 1
fi
if grep -q -e '-march=native' vlnggen.log; then
  echo "cosim_build: the build used -march=native" >&2
  exit 1
fi

# The port lists that the shim was built from: the input and output vectors' ports, in this order.
got_in=$(grep -v '^/\*' _obj_dir/inputs.h)
got_out=$(grep -v '^/\*' _obj_dir/outputs.h)
if [ "$got_in" != "$want_in" ] || [ "$got_out" != "$want_out" ] || grep -q VL_DATA _obj_dir/inouts.h; then
  echo "cosim_build: unexpected d_cosim port lists:" >&2
  cat _obj_dir/inputs.h _obj_dir/outputs.h _obj_dir/inouts.h >&2
  exit 1
fi

if [ ${#c_objs[@]} -gt 0 ]; then
  # vlnggen's own link (its objects and the Verilated archive) with the C code's objects added; the
  # library must then define every DPI import that the Verilated model calls
  objs=(_obj_dir/verilator_shim.o _obj_dir/verilated.o _obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a)
  for o in "${objs[@]}"; do
    [ -f "$o" ] || { echo "cosim_build: vlnggen left no $o to link" >&2; exit 1; }
  done
  g++ --shared "${objs[@]}" "${c_objs[@]}" -pthread -lpthread -o "$lib" >&2 ||
    { echo "cosim_build: the link with the C code failed" >&2; exit 1; }
  for f in sasra_dpi_cycle sasra_dpi_phase; do
    nm -D --defined-only "$lib" | grep -q " T $f\$" || { echo "cosim_build: $f is not defined in $lib" >&2; exit 1; }
  done
fi
mv -f "$lib" "$top.so"
echo "$dir/$top.so"
