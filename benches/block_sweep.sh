#!/usr/bin/env bash
# dc block side against the rf rows, on the schematic core with the estimated arm loop
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/block_sweep
drawn=$(grep -o 'cap_rfcmim w=[0-9.]*u l=[0-9.]*u' spice/portis_arm.sp | sort -u)
[ "$(echo "$drawn" | wc -l)" = 1 ] || { echo "block_sweep: expected one block size in spice/portis_arm.sp"; exit 1; }

for side in ${SIDES:-8 9 10 11 12}; do
  copy=$out/$side
  rm -rf "$copy"
  mkdir -p "$copy"
  cp -r spice benches signoff "$copy"/
  sed -i "s/$drawn/cap_rfcmim w=${side}u l=${side}u/" "$copy/spice/portis_arm.sp"
  grep -q "cap_rfcmim w=${side}u l=${side}u" "$copy/spice/portis_arm.sp"
  (cd "$copy" && signoff sim signoff/portis.toml sparam --schematic --corner typ,slow,fast -j 1 --out sim) \
    | grep '^sparam' | sed "s/^/side ${side} um, /"
done
