#!/usr/bin/env bash
# arleq speed on the kit's sky130_fd_sc_hd (446 GDS cells), all-pairs abutment.
# A benchmark, not a test: its findings are real and need not be zero.
set -u
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
OUT=build/arleq/bench-sky130_fd_sc_hd
start=$(date +%s%N)
RAYON_NUM_THREADS=${RAYON_NUM_THREADS:-2} ./target/release/arleq check "$HD" --profile sky130-hd \
  --gds "$HD/gds/sky130_fd_sc_hd.gds" --lef "$HD/lef/sky130_fd_sc_hd.lef" --out "$OUT" -q
rc=$?
end=$(date +%s%N)
[ $rc -le 1 ] || { echo "bench: arleq failed (exit $rc)"; exit $rc; }
echo "bench: $(( (end-start)/1000000 )) ms wall, exit $rc (1 = findings, expected on the kit)"
grep -o 'abutment: [^|]*' "$OUT/summary.md" | head -1
