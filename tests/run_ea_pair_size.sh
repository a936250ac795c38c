#!/usr/bin/env bash
# Amplifier pair fault against the model's spread
set -euo pipefail
cd "$(dirname "$0")/.."

# signoff cannot aim a planted fault at a [[goal]], so this script plants
# tests/faults/ea_pair_size.patch in a copy and holds the model's figure to the goal itself.
copy=build/faults/ea_pair_size
log=$copy.log
rm -rf "$copy"
mkdir -p "$copy"

# Copy the sources and plant the fault
echo "ea_pair_size: copying the project to $copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"
(cd "$copy" && patch -p1 --batch --forward -i tests/faults/ea_pair_size.patch)

# Build and run the model at tt
echo "ea_pair_size: running the model bench at tt (log in $log)"
(cd "$copy" && make logic layout && signoff sim signoff/diotra.toml model --corner tt --samples 0 -j 1 --out build/signoff/model) > "$log" 2>&1 || {
    tail -n 20 "$log" >&2
    echo "ea_pair_size: the model bench failed in the copy, which is no catch" >&2
    exit 1
}

# Compare the spread with the goal's bound
python3 - "$copy/build/signoff/model/spec/model/tt/command.log" signoff/diotra.toml <<'PYTHON'
import re
import sys
import tomllib

log, config = sys.argv[1:]
found = re.findall(r"(?m)^untrimmed_3sigma_pct = (\S+)$", open(log).read())
goals = [goal for goal in tomllib.load(open(config, "rb")).get("goal", []) if goal.get("figure") == "spec.untrimmed_spread"]
if len(found) != 1 or len(goals) != 1 or "max" not in goals[0]:
    sys.exit(f"ea_pair_size: expected one untrimmed_3sigma_pct line and one bounded goal, found {len(found)} and {len(goals)}")
spread, bound = float(found[0]), float(goals[0]["max"])
if not spread > bound:
    sys.exit(f"ea_pair_size: missed, untrimmed_3sigma_pct is {spread:.2f}% against the goal's {bound:g}%")
print(f"ea_pair_size: caught, untrimmed_3sigma_pct is {spread:.2f}% against the goal's {bound:g}%")
PYTHON
