#!/usr/bin/env python3
"""Loop gain in retention, entered through the RET pin"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, phase_margin, read_table  # noqa: E402
from tempco import BenchError, deck_head, environment, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def entry_deck(head):
    """Power up a trimmed part with the trim clock stopped, raise RET and read the logic's outputs."""
    return f"""* retention entry through the RET pin
{head}
.include {ROOT / "benches" / "programmed_links.spice"}
.csparam vdd_cs={{vdd}}
vin vin 0 pwl(0 0 10u {{vdd}})
iload vout 0 pwl(0 0 12u 0 13u 10u)
cload vout 0 200p
vtref tref 0 1.2
vret ret_src 0 pwl(0 0 14u 0 14.01u {{vdd}})
rret ret_src ret 1k
xdut vin 0 vout tref 0 vin 0 0 0 ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0 diotra_body
xlinks vin f5 f4 f3 f2 f1 f0 links_code18
.save v(vout) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.half) v(xdut.reti)
.control
tran 100n 20u
let half_vdd = 0.5 * vdd_cs
let last = length(v(vout)) - 1
let code = 16*(v(code4)[last] gt half_vdd) + 8*(v(code3)[last] gt half_vdd) + 4*(v(code2)[last] gt half_vdd) + 2*(v(code1)[last] gt half_vdd) + (v(code0)[last] gt half_vdd)
let half = v(xdut.half)[last] gt half_vdd
let reti = v(xdut.reti)[last] gt half_vdd
let vout_end = v(vout)[last]
echo "code = $&code"
echo "half = $&half"
echo "reti = $&reti"
echo "vout_end = $&vout_end"
.endc
.end
"""


def entry(head, folder):
    """Return the code, HALF and reti that the logic holds in retention."""
    log = simulate(entry_deck(head), folder, "entry")
    found = dict(re.findall(r"(?m)^(code|half|reti|vout_end)\s*=\s*(\S+)", log))
    if set(found) != {"code", "half", "reti", "vout_end"}:
        raise BenchError(f"entry: the logic's outputs were not printed ({found})")
    if found["reti"] != "1":
        raise BenchError("entry: reti did not follow RET with the trim clock stopped")
    if not 0.8 < float(found["vout_end"]) < 1.0:
        raise BenchError(f"entry: the output sits at {float(found['vout_end']):.3f} V, not at the retention level")
    return int(float(found["code"])), found["half"] == "1"


def loop_deck(head, code, half, load):
    """The loop deck with the logic's outputs held and the load of this run."""
    text = (ROOT / "benches" / "loop.sp").read_text().splitlines()[1:]
    text = "\n".join(line for line in text if not line.startswith(".include") and line.strip().lower() != ".end")
    bits = " ".join("hi" if code >> bit & 1 else "lo" for bit in range(4, -1, -1)) + (" hi" if half else " lo")
    replacements = [
        (r"(?m)^\.param iload=\S+$", f".param iload={load:g}"),
        (r"(?m)^(xladder vin 0 dtop dbot fb) hi lo lo lo lo hi (ladder)$", rf"\1 {bits} \2"),
        (r"(?m)^(xea vin 0 fbx vref vret gate vout ibn isns) lo (ea)$", r"\1 hi \2"),
        (r"(?m)^(xpass vin 0 gate vout vout dtop dbot isns) lo (pass)$", r"\1 hi \2"),
        # Start at 0.1 Hz, because in retention the dominant pole falls near 10 Hz at 1 mA
        (r"(?m)^ac dec 40 10 1g$", "ac dec 40 0.1 1g"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise BenchError(f"the loop deck no longer matches '{pattern}'")
    return f"* loop gain in retention\n{head}\n{text}\n.end\n"


def main():
    try:
        header, netlist, folder = environment()
        load = float(os.environ.get("SIGNOFF_ILOAD", "1e-3"))
        head = deck_head(header, netlist, folder)
        code, half = entry(head, folder)
        print(f"code = {code}")
        simulate(loop_deck(head, code, half, load), folder, "loop")
        frequency, real, imaginary = read_table(folder / "loop.txt", [0, 1, 2])
        margin, crossing = phase_margin(frequency, real + 1j * imaginary)
        print(f"pm_deg = {margin:.2f}")
        print(f"ugf_hz = {crossing:.5g}")
    except (BenchError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"retention_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
