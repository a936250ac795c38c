"""Comparator offset bench tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "comparator_with_offset.spice"


def run_offset_bench(folder, offset_volts):
    """Run benches/comparator.sp at tt with the behavioural comparator, return every offset_mv printed."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include")]
    header = [lines[0], f".lib {library} tt", ".temp 27", ".param vdd=1.8", f".param offset={offset_volts}",
              f".include {FIXTURE}"]
    (folder / "deck.sp").write_text("\n".join(header + body) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    print(f"running the offset bench with {offset_volts * 1e3:g} mV of offset", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return re.findall(r"(?m)^offset_mv = (\S+)", done.stdout)


@pytest.mark.parametrize("offset_mv", [3.7, -2.2])
def test_offset_bench_finds_a_known_offset_with_its_sign(tmp_path, offset_mv):
    printed = run_offset_bench(tmp_path, offset_mv * 1e-3)
    assert printed, "the bench printed no offset"
    assert float(printed[-1]) == pytest.approx(offset_mv, abs=0.05)


def test_offset_bench_voids_a_comparator_that_never_trips(tmp_path):
    printed = run_offset_bench(tmp_path, 0.1)
    assert printed[-1] == "failed"
