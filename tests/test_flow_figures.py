"""Flow figure tests"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "figures.py"

MARKER = """  violation type: Short
    srcs: net12 net15
    bbox = ( 10.1, 12.2 ) - ( 10.3, 12.4 ) on Layer met1
"""


def write_reports(folder, setup=(1.5, 2.5), hold=(0.3, 0.2), antenna="2", markers=3, drc="4\n", done=True, extra=""):
    report = folder / "report.log"
    lines = ["Startpoint: rst_n (input port clocked by tclk)"]
    lines += [f"report: setup slow {setup[0]}", f"report: hold slow {hold[0]}"]
    lines += [f"report: setup fast {setup[1]}", f"report: hold fast {hold[1]}"]
    lines += [f"report: antenna {antenna}"]
    if extra:
        lines.append(extra)
    if done:
        lines.append("report: done")
    report.write_text("\n".join(lines) + "\n")
    routing = folder / "5_route_drc.rpt"
    routing.write_text(MARKER * markers)
    count = folder / "6_drc_count.rpt"
    count.write_text(drc)
    return report, routing, count


def run(paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_known_reports_give_worst_slacks_and_summed_violations(tmp_path):
    result = figures.figures(*write_reports(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(1.5)
    assert result["hold_slack_ns"] == pytest.approx(0.2)
    assert result["violations"] == 3 + 4 + 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_found_at_either_corner(tmp_path, order):
    result = figures.figures(*write_reports(tmp_path, setup=(-0.4, 3.0)[::order], hold=(0.05, 0.9)[::order]))
    assert result["setup_slack_ns"] == pytest.approx(-0.4)
    assert result["hold_slack_ns"] == pytest.approx(0.05)


def test_clean_reports_print_zero_violations(tmp_path):
    done = run(write_reports(tmp_path, antenna="0", markers=0, drc="0\n"))
    assert done.returncode == 0
    assert "setup_slack_ns = 1.5000" in done.stdout
    assert "hold_slack_ns = 0.2000" in done.stdout
    assert "violations = 0" in done.stdout


@pytest.mark.parametrize(
    "damage",
    [
        {"done": False},
        {"setup": (1.5, "nan")},
        {"hold": ("0.3x", 0.2)},
        {"setup": (1.5, "1e+30")},
        {"antenna": "1.5"},
        {"drc": ""},
        {"drc": "some\n"},
        {"extra": "report: hold fast 0.1"},
    ],
)
def test_garbled_reports_fail_without_a_figure(tmp_path, damage):
    done = run(write_reports(tmp_path, **damage))
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_a_missing_report_fails_without_a_figure(tmp_path, missing):
    paths = write_reports(tmp_path)
    paths[missing].unlink()
    done = run(paths)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_a_missing_corner_line_fails(tmp_path):
    report, routing, count = write_reports(tmp_path)
    report.write_text("\n".join(line for line in report.read_text().splitlines() if "setup fast" not in line) + "\n")
    with pytest.raises(figures.ReportError, match="setup fast"):
        figures.figures(report, routing, count)
