#!/usr/bin/env bash
# The modulator's bench as the signoff bench `mash`: builds and runs tb/citrell_mash_tb.sv in
# Icarus from the repository root and passes on its figures (failures, fifo_failures,
# reset_unknowns). Exits non-zero when the bench cannot build or run, or prints no figures.
set -euo pipefail
out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/citrell_mash_tb.vvp" -s citrell_mash_tb rtl/citrell_mash.sv tb/citrell_mash_tb.sv
rc=0
vvp -n "$out/citrell_mash_tb.vvp" > "$out/citrell_mash_tb.log" 2>&1 || rc=$?
for name in failures fifo_failures reset_unknowns; do
  grep -E "^$name = [0-9]+$" "$out/citrell_mash_tb.log" || { echo "run_mash: no '$name = N' line; see $out/citrell_mash_tb.log" >&2; exit 1; }
done
# A failing bench still gives its figures (signoff judges them); a crash gives none.
if [ $rc -ne 0 ] && ! grep -qE '^failures = [1-9]' "$out/citrell_mash_tb.log"; then
  echo "run_mash: vvp exited $rc without a failure count" >&2; exit 1
fi
