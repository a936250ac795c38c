#!/usr/bin/env python3
"""Area estimate of the undrawn blocks"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("comparator", "por", "efuse", "fuse_links")

# Wells, taps, guard rings and routing double the device footprint of a hand-drawn analog block
OVERHEAD = 2.0


def parameters(line):
    return {name: float(value) for name, value in re.findall(r"\b(w|l|nf)=([0-9.eE+-]+)", line)}


def footprint(line):
    """Drawn footprint of one device in um2, from its W, L and finger count."""
    size = parameters(line)
    if "_cap_mim_" in line:
        return (size["w"] + 2.0) * (size["l"] + 2.0)
    if "_res_high_po" in line or "_res_generic_po" in line:
        return (size["w"] + 1.5) * (size["l"] + 4.0)
    if "fet_" in line:
        fingers = size.get("nf", 1.0)
        return (size["w"] / fingers + 0.6) * fingers * (size["l"] + 0.6)
    raise ValueError(f"no footprint rule for: {line.strip()}")


def block_area(name):
    lines = [line for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
             if line.lower().startswith("x") and "sky130_fd_pr__" in line]
    if not lines:
        raise ValueError(f"cells/{name}.spice has no kit devices")
    capacitors = sum(footprint(line) for line in lines if "_cap_mim_" in line)
    others = sum(footprint(line) for line in lines if "_cap_mim_" not in line)
    return len(lines), capacitors, others * OVERHEAD


def main():
    total = 0.0
    print("| Block | Devices | MIM capacitors (um2) | Other devices with overhead (um2) | Estimate (um2) |")
    print("|---|---|---|---|---|")
    for name in BLOCKS:
        try:
            count, capacitors, others = block_area(name)
        except (OSError, KeyError, ValueError) as error:
            print(f"area: {error}", file=sys.stderr)
            return 1
        total += capacitors + others
        print(f"| `{name}` | {count} | {capacitors:,.0f} | {others:,.0f} | {capacitors + others:,.0f} |")
    print(f"| Total | | | | {total:,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
