#!/usr/bin/env bash
# the whole circuit at typical: trim search, mode changes with the tone, then the S-parameters
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/typ

signoff sim signoff/portis.toml system sparam --corner typ --out "$out"
status=$?

# signoff sim exits 1 on a missed row as well as on a run that failed; the circuit has run
# where every row got a value
table=$out/spec/table.md
if [ ! -s "$table" ] || grep -q "not measured" "$table"; then
  echo "typ: a bench did not run; see the lines above and $out" >&2
  exit $(( status == 0 ? 1 : status ))
fi
if [ "$status" -ne 0 ]; then
  echo "typ: the circuit ran, and the rows marked missed above are not met; signoff/pending gives the reason of each open row:"
  cat signoff/pending
fi
exit 0
