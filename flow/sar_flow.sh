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

# slack, one corner and one extraction at a time
# the kit's OpenRCX sets: maximum at slow, minimum at fast
rc_rules=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/librelane/openrcx
for rc in max min; do
  [ -s "$rc_rules/ihp-sg13g2.$rc.magic.rules" ] || fail "missing $rc_rules/ihp-sg13g2.$rc.magic.rules"
done
number='-?[0-9]+\.[0-9]+'
for run in slow:nominal slow:max fast:nominal fast:min; do
  corner=${run%:*}
  rc=${run#*:}
  rules=()
  [ "$rc" = nominal ] || rules=(SLACK_RC_RULES="$rc_rules/ihp-sg13g2.$rc.magic.rules")
  flow run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM="7_slack_${corner}_$rc" \
    SLACK_CORNER=$corner SLACK_RC=$rc "${rules[@]}" > "$work/slack_${corner}_$rc.log" 2>&1 || true
  grep -E '^Error|^\[ERROR' "$work/slack_${corner}_$rc.log" >&2 || true
done

slack() {
  sed -n -E "s/^corner $1 rc $2 $3_slack_ns ($number)$/\1/p" "$work/slack_$1_$2.log"
}
declare -A found
for key in slow:nominal:setup slow:max:setup fast:nominal:hold fast:min:hold; do
  IFS=: read -r corner rc side <<< "$key"
  found[$key]=$(slack "$corner" "$rc" "$side")
  [ -n "${found[$key]}" ] || fail "no $side slack at $corner with the $rc extraction, see $work/slack_${corner}_$rc.log"
done

# The kit's maximum and minimum sets bracket its own nominal magic set, not the flow's nominal
# rules, so each row takes the worse of the flow's extraction and the corner's set.
worse() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}

echo "route_violations = $violations"
echo "setup_slack_ns = $(worse "${found[slow:nominal:setup]}" "${found[slow:max:setup]}")"
echo "hold_slack_ns = $(worse "${found[fast:nominal:hold]}" "${found[fast:min:hold]}")"
echo "setup_slack_nominal_rc_ns = ${found[slow:nominal:setup]}"
echo "setup_slack_max_rc_ns = ${found[slow:max:setup]}"
echo "hold_slack_nominal_rc_ns = ${found[fast:nominal:hold]}"
echo "hold_slack_min_rc_ns = ${found[fast:min:hold]}"
echo "sar_flow: $(( $(date +%s) - start )) s in $work" >&2
