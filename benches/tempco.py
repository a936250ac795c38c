#!/usr/bin/env python3
"""Output over temperature with the code found at 27 C"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, drift_ppm, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# The tester reference is also moved by 9 mV either way, which is three
# sigma of comparator offset, so the row covers a part that trims off centre.
TREF_SHIFTS = {"nominal": 0.0, "high": 9e-3, "low": -9e-3}


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this through signoff: {', '.join(missing)} not set")
    return [Path(os.environ[name]) for name in names]


def deck_head(header, netlist, folder):
    """Models without the corner's temperature, the cells, and the top level."""
    lines = [line for line in header.read_text().splitlines() if not line.lower().startswith(".temp")]
    logic = folder / "diotra_ctl"
    if not logic.exists():
        logic.symlink_to(ROOT / "build" / "logic" / "diotra_ctl")
    top = (ROOT / "cells" / "diotra.spice").read_text().replace("$ROOT/build/logic/diotra_ctl", "./diotra_ctl")
    return "\n".join(lines) + f"\n.include {netlist}\n" + top + "\n"


def simulate(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"{Path(sys.argv[0]).stem}: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def search(head, folder, name, shift):
    """Run the transistor-level trim deck at 27 C with TREF moved by shift; return the code."""
    body = (ROOT / "benches" / "trim.sp").read_text().splitlines()[1:]
    body = [line for line in body if not line.startswith(".include") and line.strip().lower() != ".end"]
    text = "\n".join(body)
    text, count = re.subn(r"(?m)^vtref tref_src 0 1\.2$", f"vtref tref_src 0 {1.2 + shift:.4f}", text)
    if count != 1:
        raise BenchError("the trim deck no longer has its tester reference line")
    log = simulate(f"* trim search {name}\n{head}.temp 27\n{text}\n.end\n", folder, f"search_{name}")
    found = dict(re.findall(r"(?m)^(code|done)\s*=\s*(\S+)", log))
    if found.get("done") != "1" or "code" not in found:
        raise BenchError(f"search_{name}: the search did not finish ({found})")
    return int(float(found["code"]))


def sweep(head, folder, name, code):
    bits = " ".join("vin" if code >> bit & 1 else "0" for bit in range(4, -1, -1))
    deck = f"""* temperature sweep {name}
{head}
vin vin 0 {{vdd}}
iload vout 0 1m
cload vout 0 200p
vtref tref 0 1.2
vclk tclk 0 0
xdut vin 0 vout tref tclk dec {bits} vin 0 diotra_analog
.control
dc temp -40 85 5
wrdata sweep_{name}.txt v(vout)
.endc
.end
"""
    simulate(deck, folder, f"sweep_{name}")
    temperature, vout = read_table(folder / f"sweep_{name}.txt", [0, 1])
    if temperature[0] > -39.9 or temperature[-1] < 84.9:
        raise BenchError(f"sweep_{name}: the sweep does not reach both ends of the range")
    return temperature, vout


def main():
    try:
        header, netlist, folder = environment()
        head = deck_head(header, netlist, folder)
        lowest, highest = [], []
        for name, shift in TREF_SHIFTS.items():
            code = search(head, folder, name, shift)
            temperature, vout = sweep(head, folder, name, code)
            print(f"code_{name} = {code}")
            print(f"vout_min_{name} = {vout.min():.5f}")
            print(f"vout_max_{name} = {vout.max():.5f}")
            lowest.append(vout.min())
            highest.append(vout.max())
            if name == "nominal":
                print(f"drift_ppm = {drift_ppm(temperature, vout):.2f}")
        print(f"vout_min = {min(lowest):.5f}")
        print(f"vout_max = {max(highest):.5f}")
    except (BenchError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
