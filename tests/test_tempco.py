"""Temperature bench tests"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tempco  # noqa: E402


def test_tempco_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tempco.main() == 1
    assert "run this through signoff" in capsys.readouterr().err


def test_tempco_refuses_a_trim_deck_without_its_reference_line(monkeypatch, tmp_path):
    monkeypatch.setattr(tempco, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trim.sp").write_text("title\nvtref tref_src 0 1.25\n.end\n")
    try:
        tempco.search("", tmp_path, "nominal", 0.0)
    except tempco.BenchError as error:
        assert "tester reference" in str(error)
    else:
        raise AssertionError("a trim deck without its reference line was accepted")

