#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/window_tb}
mkdir -p "$run_dir"
cd "$run_dir"

iverilog -g2012 -Wall -o window_tb.vvp "$root/rtl/window.sv" "$root/rtl/window_tb.sv"
vvp -n window_tb.vvp > window_tb.log

# A figure counts only from a run that reached its end.
grep -q '^window_tb finished$' window_tb.log || { echo "window_tb did not finish" >&2; exit 1; }
status=0
for figure in checks failures unknowns_after_reset; do
    line=$(grep -E "^$figure = [0-9]+$" window_tb.log || true)
    if [ -z "$line" ]; then
        echo "window_tb printed no $figure" >&2
        status=1
    else
        echo "$line"
    fi
done
grep '^FAIL\|^UNKNOWN' window_tb.log | head -20 >&2 || true
exit $status
