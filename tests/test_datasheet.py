import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_area_sums_devices_through_the_hierarchy():
    totals, circuits = datasheet.block_areas([(CASES / "area.sp").read_text()])
    assert totals["leaf"]["fets"] == pytest.approx(2 * 0.5 + 1 * 0.15 * 2)
    assert totals["leaf"]["resistors"] == pytest.approx(0.35 * 10)
    assert totals["leaf"]["capacitors"] == 0
    assert totals["top"]["fets"] == pytest.approx(2 * 1.3)
    assert totals["top"]["resistors"] == pytest.approx(7.0)
    assert totals["top"]["capacitors"] == pytest.approx(300.0)
    assert circuits["top"][1] == ["leaf", "leaf"]


def test_area_stops_on_an_undefined_subcircuit():
    text = ".subckt top a vss\nx1 a vss nowhere\n.ends top\n"
    with pytest.raises(ValueError, match="nowhere"):
        datasheet.block_areas([text])


def test_area_stops_on_a_device_without_length():
    text = ".subckt top a vss\nxm1 a a vss vss sky130_fd_pr__nfet_01v8 w=1\n.ends top\n"
    with pytest.raises(ValueError, match="without l"):
        datasheet.block_areas([text])


def test_spice_numbers_take_suffixes():
    assert datasheet.spice_number("0.42") == pytest.approx(0.42)
    assert datasheet.spice_number("2u") == pytest.approx(2e-6)
    assert datasheet.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        datasheet.spice_number("{wn}")


def test_every_figure_has_one_known_class():
    allowed = {"model", "schematic", "extracted"}
    for row in datasheet.ROWS:
        for figure in row.figures:
            kinds = datasheet.figure_class(figure).split(", ")
            assert set(kinds) <= allowed, figure
    with pytest.raises(KeyError):
        datasheet.figure_class("blocks.no_such_figure")


def test_every_row_of_the_specification_is_in_the_table():
    named = {name for row in datasheet.ROWS for name in row.rows}
    for path in datasheet.LIMITS.values():
        limits = tomllib.loads(path.read_text())
        for spec in limits["spec"]:
            assert spec["name"] in named, spec["name"]
            row = next(row for row in datasheet.ROWS if spec["name"] in row.rows)
            assert spec["figure"] in row.figures or spec["figure"].replace("spec.", "") in row.figures


def test_results_replace_only_the_marked_lines():
    text = f"# title\n\nopening\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nrest\n"
    new = datasheet.replace_marked(text, ["new table"])
    assert new == f"# title\n\nopening\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nrest\n"
    with pytest.raises(datasheet.Missing):
        datasheet.replace_marked("no markers\n", ["table"])


def test_core_ports_are_grouped_and_described():
    lines = datasheet.core_ports((ROOT / "analog" / "lt_core.sp").read_text())
    assert "| p[3:0] | in | 4 |" in "\n".join(lines)
    assert any(line.startswith("| out | out | 1 |") for line in lines)


def test_a_missing_run_stops_and_writes_nothing(tmp_path):
    before = datasheet.README.read_text()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "--run", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "report.json" in result.stderr
    assert datasheet.README.read_text() == before
