#!/usr/bin/env python3
"""Ladder cell generator"""

import sys
from pathlib import Path

OUT = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent / "ladder.spice"
SWITCH_L = 0.15

# level: (select bit, width um, reason)
LEVELS = [
    ("half", 3, "2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies"),
    ("code0", 4, "1.9 kohm at ss_cold, 32 copies"),
    ("code1", 5, "1.4 kohm at ss_cold, 16 copies"),
    ("code2", 6, "1.1 kohm at ss_cold, 8 copies"),
    ("code3", 8, "0.84 kohm at ss_cold, 4 copies"),
    ("code4", 10, "0.67 kohm at ss_cold, widest as only 2 copies load fb"),
]


def junctions(w):
    area = f"{w * 0.29:.4g}"
    perimeter = f"{2 * (w + 0.29):.4g}"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def tap(k):
    return "dbot" if k == 0 else "dtop" if k == 64 else f"t{k}"


lines = [
    "* Trim ladder and tap tree",
    "* Written by cells/ladder_gen.py, edit that instead",
    "",
    ".subckt ladder vin vss dtop dbot fb code4 code3 code2 code1 code0 half",
    "",
    "* Invert the select bits",
]
for bit, _, _ in LEVELS:
    lines.append(f"xinvp_{bit} {bit}_n {bit} vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                 f"{junctions(0.84)} $ small, switches only during trim")
    lines.append(f"xinvn_{bit} {bit}_n {bit} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                 f"{junctions(0.42)} $ small, switches only during trim")

lines += [
    "",
    "* Stack the half steps from dbot (tap 0) to dtop (tap 64)",
    "* Each step is one wide unit with its own contact head, so the steps stay equal",
    "* over process and temperature. One unit is also the smallest choice, because",
    "* below about 1.5 um the head alone exceeds 210 ohm and series units add heads.",
]
for k in range(64):
    lines.append(f"xr{k} {tap(k)} {tap(k + 1)} vss sky130_fd_pr__res_high_po w=5.73 l=2.42 "
                 f"$ 210 ohm half step, 59 ohm head and 151 ohm body")

lines += [
    "",
    "* Select the tap, leaf level first",
    "* Widths grow toward fb roughly as one over the square root of the copies per",
    "* level, which keeps the total width least for 10 kohm in series at ss_cold.",
    "* Note that the switches left on in unselected branches tie every tree node to",
    "* the ladder, so fb sees the capacitance of the whole tree, not of one path.",
]
inputs = [tap(k) for k in range(64)]
for level, (bit, width, reason) in enumerate(LEVELS, start=1):
    count = len(inputs) // 2
    outputs = ["fb"] if count == 1 else [f"s{level}_{j}" for j in range(count)]
    lines.append("")
    lines.append(f"* Switch on {bit}")
    for j in range(count):
        low, high = inputs[2 * j], inputs[2 * j + 1]
        lines.append(f"xs{level}_{2 * j} {outputs[j]} {bit}_n {low} vss sky130_fd_pr__nfet_01v8 "
                     f"w={width} l={SWITCH_L} {junctions(width)} $ {reason}")
        lines.append(f"xs{level}_{2 * j + 1} {outputs[j]} {bit} {high} vss sky130_fd_pr__nfet_01v8 "
                     f"w={width} l={SWITCH_L} {junctions(width)} $ {reason}")
    inputs = outputs

lines += ["", ".ends ladder"]
Path(OUT).write_text("\n".join(lines) + "\n")
print(f"wrote {OUT}")
