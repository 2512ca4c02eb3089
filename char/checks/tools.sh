#!/usr/bin/env bash
# OpenSTA and Yosys read every Liberty file in LIBDIR; OpenSTA times checks/chain.v.
# Fails on any OpenSTA warning/error, on a missing path, or a Yosys error.
# Usage: bash checks/tools.sh LIBDIR OUTDIR
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
libdir=$1; out=$2; mkdir -p "$out"
rc=0
for lib in "$libdir"/ARLEQ_RH_SKY130A__*.lib; do
  k=$(basename "$lib" .lib)
  LIB=$(realpath "$lib") CHAIN=$here/chain.v sta -no_init -exit "$here/sta.tcl" > "$out/$k.sta.log" 2>&1 || { echo "tools: sta failed on $k"; rc=1; }
  if grep -Eiq '^(warning|error)|warning:|error:' "$out/$k.sta.log"; then
    echo "tools: OpenSTA warnings/errors on $k:"; grep -Ei 'warning|error' "$out/$k.sta.log" | head; rc=1; fi
  if ! grep -q 'data arrival time' "$out/$k.sta.log"; then echo "tools: no timed path on $k"; rc=1; fi
  arr=$(awk '/data arrival time/{print $1; exit}' "$out/$k.sta.log")
  yosys -q -l "$out/$k.yosys.log" -p "read_liberty -lib $(realpath "$lib"); read_verilog $here/chain.v; hierarchy -top chain; stat" >/dev/null 2>&1 \
    || { echo "tools: yosys failed on $k (see $out/$k.yosys.log)"; rc=1; }
  if grep -qi 'warning' "$out/$k.yosys.log"; then echo "tools: yosys warnings on $k"; grep -i warning "$out/$k.yosys.log" | head; rc=1; fi
  echo "tools: $k read by OpenSTA and Yosys; chain in->out max arrival ${arr:-?} ns"
done
exit $rc
