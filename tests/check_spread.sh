#!/usr/bin/env bash
# Untrimmed spread against its goal
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/spread-check
log=$out/spec/model/tt/command.log

# Run the model bench at tt
echo "spread: running the model bench at tt (results in $out)"
rm -rf "$out"
mkdir -p build
signoff sim signoff/diotra.toml model --corner tt --samples 0 -j 1 --out "$out" > "$out.log" 2>&1 || {
    tail -n 20 "$out.log" >&2
    echo "spread: the model bench failed" >&2
    exit 1
}

# Compare the spread with the goal's bound
python3 - "$log" signoff/diotra.toml <<'PYTHON'
import re
import sys
import tomllib

log, config = sys.argv[1:]
found = re.findall(r"(?m)^untrimmed_3sigma_pct = (\S+)$", open(log).read())
goals = [goal for goal in tomllib.load(open(config, "rb")).get("goal", []) if goal.get("figure") == "spec.untrimmed_spread"]
if len(found) != 1 or len(goals) != 1 or "max" not in goals[0]:
    sys.exit(f"spread: expected one untrimmed_3sigma_pct line and one bounded goal, found {len(found)} and {len(goals)}")
spread, bound = float(found[0]), float(goals[0]["max"])
if spread > bound:
    sys.exit(f"spread: untrimmed spread above the goal, {spread:.2f}% against {bound:g}%")
print(f"spread: untrimmed spread within the goal, {spread:.2f}% against {bound:g}%")
PYTHON
