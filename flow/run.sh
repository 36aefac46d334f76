#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# FRESH RUN
# Make runs from the run folder so that nothing the tools write lands in the flow's own tree.
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES="${NUM_CORES:-1}" finish > flow.log 2>&1 || { tail -30 flow.log >&2; exit 1; }

# FIGURES
# The finish stage's metrics hold the worst slack over both corners after extraction.
logs=$run/logs/ihp-sg13g2/sequencer/base
python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'PY'
import json, math, sys
figures = [
    ("setup_slack_ns", sys.argv[1], "finish__timing__setup__ws", float),
    ("hold_slack_ns", sys.argv[1], "finish__timing__hold__ws", float),
    ("route_violations", sys.argv[2], "detailedroute__route__drc_errors", int),
]
lines = []
for name, path, key, kind in figures:
    try:
        value = json.load(open(path))[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {key} in {path} ({error})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is not a number")
    lines.append(f"{name} = {kind(value)}")
print("\n".join(lines))
PY

# CPU TIME
times > times.txt
awk -v wall="$SECONDS" 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); cpu += 60 * part[1] + part[2] }
    printf "flow CPU time %.0f s, wall time %d s\n", cpu, wall }' times.txt
