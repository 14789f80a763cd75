#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

case "${1:-}" in
    bench) name=sar_bench; figure=failures; sources=(benches/sar_bench.sv model/portis_sense.sv rtl/portis_sar.sv) ;;
    reset) name=sar_reset; figure=unknown_outputs; sources=(benches/sar_reset.sv rtl/portis_sar.sv) ;;
    *) echo "usage: logic.sh bench|reset" >&2; exit 1 ;;
esac

out=${SIGNOFF_DIR:-build/$name}
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/$name.vvp" "${sources[@]}"; then
    echo "$name: compilation failed" >&2
    exit 1
fi

vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
status=$?
cat "$out/$name.log"
if [ "$status" -ne 0 ]; then
    echo "$name: vvp exited with status $status" >&2
    exit 1
fi

# exactly one figure line, and it must be a whole number
lines=$(grep -c "^$figure\b" "$out/$name.log")
figures=$(grep -Ec "^$figure = [0-9]+$" "$out/$name.log")
if [ "$lines" -ne 1 ] || [ "$figures" -ne 1 ]; then
    echo "$name: expected one line '$figure = N', found $lines $figure lines ($figures well formed)" >&2
    exit 1
fi
