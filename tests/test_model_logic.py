import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_coverage_counts_only_rtl_lines():
    rtl = ROOT / "rtl"
    text = "\n".join([
        f"SF:{rtl / 'lt_seq.sv'}", "DA:10,3", "DA:11,0", "DA:12,1", "end_of_record",
        f"SF:{ROOT / 'model' / 'lt_ring_m.sv'}", "DA:5,0", "DA:6,0", "end_of_record",
    ])
    assert logic.coverage_of(text, rtl) == pytest.approx(200 / 3)


def test_coverage_without_rtl_lines_fails():
    with pytest.raises(logic.model.ModelError):
        logic.coverage_of(f"SF:{ROOT / 'model' / 'x.sv'}\nDA:1,1\n", ROOT / "rtl")


def test_unreadable_signoff_input_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(logic.model.ModelError, match="SIGNOFF_NETLIST"):
        logic.check_signoff_inputs()


def test_readable_signoff_inputs_are_named(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* x\n")
        monkeypatch.setenv(name, str(path))
    logic.check_signoff_inputs()
    assert "uses neither" in capsys.readouterr().out
