#!/usr/bin/env python3
"""Retention output over temperature with the code found at 27 C"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402
from tempco import BenchError, deck_head, environment, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# The trim clock runs until the search has ended, then stops low, and RET rises.
CLOCK_STOP = 52e-6
RET_RISE = 56e-6
RUN_END = 72e-6

# Loads of the retention range
LOADS = {"light": 1e-5, "full": 1e-3}

# Largest gap allowed between the transient's retention level and the DC copy at 27 C
AGREEMENT = 2e-3


def clock_source():
    """TCLK at 250 kHz from 2 us, stopped low after CLOCK_STOP."""
    points = ["0 0"]
    for rise in range(2000, round(CLOCK_STOP * 1e9) - 1999, 4000):
        points += [f"{rise}n 0", f"{rise + 10}n {{vdd}}", f"{rise + 2000}n {{vdd}}", f"{rise + 2010}n 0"]
    return "vclk tclk_src 0 pwl(" + " ".join(points) + ")"


def search_deck(head):
    """The trim deck at 27 C with the clock stopped after the search and RET raised."""
    body = (ROOT / "benches" / "trim.sp").read_text().splitlines()[1:]
    body = [line for line in body if not line.startswith(".include") and line.strip().lower() != ".end"]
    text = "\n".join(body)
    replacements = [
        (r"(?m)^vclk tclk_src 0 pulse\(.*\)$", clock_source()),
        (r"(?m)^(xdut vin 0 vout tref tclk rst_n trim 0 0) 0 (code4 .* diotra)$", r"\1 ret \2"),
        (r"(?m)^\.tran (\S+) 60u$", rf".tran \1 {RUN_END * 1e6:g}u"),
        (r"(?m)^\.save (.*)$", r".save \1 v(xdut.xbody.reti)"),
        (r"(?m)^meas tran vout avg v\(vout\) from=56u to=60u$", "meas tran vout_search avg v(vout) from=48u to=52u"),
        (r"(?m)^(meas tran \w+ find v\(\w+\)) at=59\.9u$", r"\1 at=51.9u"),
        (r'(?m)^  echo "vout = 0"$', '  echo "search_failed = 1"'),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count == 0 or (count > 1 and "find" not in pattern):
            raise BenchError(f"the trim deck no longer matches '{pattern}'")
    # RET rises in 100 ns. With a 10 ns edge at ss_cold ngspice rejected a time step just
    # after the logic had taken the edge, and Icarus' shim reported a time reversal.
    ret = (f"vret ret_src 0 pwl(0 0 {RET_RISE * 1e6:g}u 0 {RET_RISE * 1e6 + 0.1:g}u {{vdd}})\n"
           "rret ret_src ret 1k\n")
    retention = ("meas tran vout_retention avg v(vout) from=" f"{(RUN_END - 4e-6) * 1e6:g}u to={RUN_END * 1e6:g}u\n"
                 f"meas tran reti_end find v(xdut.xbody.reti) at={(RUN_END - 0.1e-6) * 1e6:g}u\n"
                 "let entered = reti_end gt half_vdd\n"
                 'echo "entered = $&entered"\n'
                 'echo "vout_transient = $&vout_retention"\n')
    text = text.replace("* unprogrammed part", ret + "\n* unprogrammed part", 1)
    text = text.replace(".endc", retention + ".endc", 1)
    return f"* retention entry after the search\n{head}.temp 27\n{text}\n.end\n"


def search(head, folder):
    """Run the search and the entry at 27 C; return the code and the output in retention at 1 mA."""
    log = simulate(search_deck(head), folder, "search")
    found = dict(re.findall(r"(?m)^(code|done|entered|vout_transient|search_failed)\s*=\s*(\S+)", log))
    if found.get("done") != "1" or "code" not in found or "search_failed" in found:
        raise BenchError(f"search: the search did not finish ({found})")
    if found.get("entered") != "1":
        raise BenchError("search: reti did not follow RET with the trim clock stopped")
    return int(float(found["code"])), float(found["vout_transient"])


def sweep(head, folder, name, code, load):
    """DC sweep of temperature with the logic's outputs in retention held on the analog core."""
    bits = " ".join("vin" if code >> bit & 1 else "0" for bit in range(4, -1, -1))
    deck = f"""* retention over temperature {name}
{head}
vin vin 0 {{vdd}}
iload vout 0 {load:g}
cload vout 0 200p
vtref tref 0 1.2
vclk tclk 0 0
xdut vin 0 vout tref tclk dec {bits} vin vin diotra_analog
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
        code, vout_transient = search(head, folder)
        print(f"code = {code}")
        print(f"vout_transient = {vout_transient:.5f}")
        lowest, highest = [], []
        for name, load in LOADS.items():
            temperature, vout = sweep(head, folder, name, code, load)
            print(f"vout_min_{name} = {vout.min():.5f}")
            print(f"vout_max_{name} = {vout.max():.5f}")
            lowest.append(vout.min())
            highest.append(vout.max())
            if name == "full":
                gap = abs(float(np.interp(27.0, temperature, vout)) - vout_transient)
                print(f"dc_gap_mv = {gap * 1e3:.3f}")
                if gap > AGREEMENT:
                    raise BenchError(f"the DC copy lies {gap * 1e3:.1f} mV from the transient's retention level")
        print(f"vout_min = {min(lowest):.5f}")
        print(f"vout_max = {max(highest):.5f}")
    except (BenchError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
