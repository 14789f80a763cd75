#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
  echo "sar_flow: $*" >&2
  exit 1
}

# flow location
flow_home=/opt/orfs/flow
if [ -n "${FLOW_HOME:-}" ]; then
  if [ -f "$FLOW_HOME/Makefile" ]; then
    flow_home=$FLOW_HOME
  else
    echo "sar_flow: FLOW_HOME=$FLOW_HOME holds no flow, trying $flow_home" >&2
  fi
fi
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow in \$FLOW_HOME or $flow_home"
export FLOW_HOME=$flow_home

# the same folder that flow/config.mk picks
if [ -n "${SIGNOFF_DIR:-}" ]; then
  SIGNOFF_DIR=$(cd "$SIGNOFF_DIR" && pwd)
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
design=ihp-sg13g2/portis_sar/base
results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design

# make runs in the work folder, because some steps write into the current one
flow() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@")
}

start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"

# synthesis to final
if ! flow finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# detailed-route violations
# the router leaves its report empty when the routing is clean
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
unknown=$(grep -c -v -E '^violation type: |^[[:space:]]+srcs: |^[[:space:]]+bbox = ' "$drc_report" || true)
[ "$unknown" -eq 0 ] || fail "$unknown unparsed lines in $drc_report"
violations=$(grep -c '^violation type: ' "$drc_report" || true)
logged=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $logs/5_2_route.log"
[ "$logged" -eq "$violations" ] || fail "$drc_report lists $violations violations, the router logged $logged"

# slack, one corner at a time
number='-?[0-9]+\.[0-9]+'
for corner in slow fast; do
  flow run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM="7_slack_$corner" \
    SLACK_CORNER=$corner > "$work/slack_$corner.log" 2>&1 || true
  grep -E '^Error|^\[ERROR' "$work/slack_$corner.log" >&2 || true
done
setup=$(sed -n -E "s/^corner slow setup_slack_ns ($number)$/\1/p" "$work/slack_slow.log")
hold=$(sed -n -E "s/^corner fast hold_slack_ns ($number)$/\1/p" "$work/slack_fast.log")
[ -n "$setup" ] || fail "no setup slack at the slow corner, see $work/slack_slow.log"
[ -n "$hold" ] || fail "no hold slack at the fast corner, see $work/slack_fast.log"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "sar_flow: $(( $(date +%s) - start )) s in $work" >&2
