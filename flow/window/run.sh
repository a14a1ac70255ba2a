#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/window_flow}
mkdir -p "$work"
cd "$work"

# FLOW
# The flow runs from its own Makefile, with every result under this folder.
rm -rf logs objects reports results
export WINDOW_ROOT=$root
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/window/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1 || { tail -40 flow.log >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow_minutes = $(awk -v s=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }')"

# ROUTED DRC
# The count is the detailed router's own, after its last iteration.
route_metrics=$work/logs/sky130hd/window/base/5_2_route.json
python3 -c 'import json, sys; print("drc_violations =", json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$route_metrics"

# SLACK AT BOTH CORNERS
WINDOW_RESULTS=$work/results/sky130hd/window/base openroad -no_init -exit "$root/flow/window/slack.tcl" > slack.log 2>&1 || { cat slack.log >&2; exit 1; }
status=0
for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    line=$(grep -E "^$figure = -?[0-9.]+(e-?[0-9]+)?$" slack.log || true)
    if [ -z "$line" ]; then
        echo "slack.tcl printed no $figure" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
