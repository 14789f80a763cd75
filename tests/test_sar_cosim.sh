#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
thresholds=(1 6 16 15 8 9 2 12 0)

run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT

# build
if ! make -C "$root" -f rtl/Makefile.inc cosim > "$run/build.log" 2>&1; then
    tail -n 30 "$run/build.log"
    echo "sar_cosim: build failed"
    exit 1
fi

# simulate
cp "$root/tests/cases/sar_cosim.sp" "$run/"
ln -s "$root/build/cosim/portis_sar_cosim.so" "$run/portis_sar_cosim.so"
echo "set num_threads=1" > "$run/.spiceinit"
(cd "$run" && ngspice -b sar_cosim.sp > sim.log 2>&1) || true

result() {
    sed -n "s/^$1 = \([-0-9.e+]*\)\$/\1/p" "$run/sim.log" | tail -n 1
}

# check
failed=0
for threshold in "${thresholds[@]}"; do
    expect_code=$threshold
    expect_nosat=0
    expect_fault=0

    # the stuck case follows a reset, so its start edge reads the comparator on code 0
    if (( threshold < 1 )); then
        expect_code=0
        expect_fault=1
    elif (( threshold > 15 )); then
        expect_code=15
        expect_nosat=1
    fi

    code=$(result "thr${threshold}_code")
    done_flag=$(result "thr${threshold}_done")
    nosat=$(result "thr${threshold}_nosat")
    fault=$(result "thr${threshold}_fault")
    edges=$(result "thr${threshold}_edges")

    status=ok
    if [[ "$code" != "$expect_code" || "$done_flag" != 1 || "$nosat" != "$expect_nosat" \
          || "$fault" != "$expect_fault" || "$edges" != 5 ]]; then
        status=FAIL
        failed=$((failed + 1))
    fi
    printf 'sar_cosim threshold %-2s code %-2s done %-1s nosat %-1s fault %-1s edges %-1s (expect code %s nosat %s fault %s) %s\n' \
        "$threshold" "${code:-?}" "${done_flag:-?}" "${nosat:-?}" "${fault:-?}" "${edges:-?}" \
        "$expect_code" "$expect_nosat" "$expect_fault" "$status"
done

if (( failed > 0 )); then
    grep -i -E 'error|fail' "$run/sim.log" | head -n 20 || true
    exit 1
fi
