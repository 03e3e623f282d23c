import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import vcd_pins  # noqa: E402

# flow/run.py under its own name, because model/run.py is imported as run by other tests
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

VCD = """$timescale 1fs $end
$scope module tb $end
$scope module ctrl $end
$var wire 1 ! clk_ref $end
$var wire 2 " band [1:0] $end
$scope module u_count $end
$var wire 3 # ring_hold [2:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b00 "
b000 #
$end
#10
1!
b10 "
b101 #
#20
0!
b11 "
"""

NETLIST = """module lt_ctrl (clk_ref, band);
  sky130_fd_sc_hd__dfrtp_1 \\band[0]$_DFF_PN0_  (
  sky130_fd_sc_hd__dfrtp_1 \\band[1]$_DFF_PN0_  (
  sky130_fd_sc_hd__dfrtp_1 \\u_count.ring_hold[2]$_DFFE_PN0P_  (
  sky130_fd_sc_hd__dfstp_1 \\u_seq.gone[0]$_DFF_PN1_  (
  sky130_fd_sc_hd__nand2_1 _100_ (
endmodule
"""


def convert(tmp_path):
    source = tmp_path / "rtl.vcd"
    netlist = tmp_path / "final.v"
    target = tmp_path / "pins.vcd"
    source.write_text(VCD)
    netlist.write_text(NETLIST)
    mapped, unmatched = vcd_pins.convert(source, netlist, target, "tb.ctrl", ["clk_ref", "band"])
    return mapped, unmatched, target.read_text()


def test_register_bits_land_on_their_flops(tmp_path):
    mapped, unmatched, text = convert(tmp_path)
    assert mapped == 3
    assert unmatched == ["u_seq.gone[0]$_DFF_PN1_"]
    assert "$scope module u_count.ring_hold[2]$_DFFE_PN0P_ $end" in text
    assert "$var wire 1" in text and " band[1] $end" in text


def test_only_changed_bits_are_written(tmp_path):
    _, _, text = convert(tmp_path)
    header = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["$var"]:
            header.setdefault(words[4], []).append(words[3])
    hold_code = header["Q"][-1]
    changes = []
    now = None
    for line in text.split("$enddefinitions $end")[1].splitlines():
        if line.startswith("#") and line[1:].isdigit():
            now = int(line[1:])
        elif line[1:] == hold_code:
            changes.append((now, line[0]))
    # ring_hold[2] starts at 0, rises at 10 and holds at 20
    assert changes == [(0, "0"), (10, "1")]


def test_missing_port_fails(tmp_path):
    (tmp_path / "rtl.vcd").write_text(VCD)
    (tmp_path / "final.v").write_text(NETLIST)
    with pytest.raises(vcd_pins.VcdError):
        vcd_pins.convert(tmp_path / "rtl.vcd", tmp_path / "final.v", tmp_path / "pins.vcd", "tb.ctrl", ["psel"])


def test_lvs_match_counts_zero(tmp_path):
    report = tmp_path / "lvs.rpt"
    report.write_text("Circuit 1 contains 5 devices\nFinal result: Circuits match uniquely.\n")
    assert run.lvs_errors(report, tmp_path / "lvs.json")[0] == 0


def test_lvs_mismatch_counts_nets_devices_and_pins(tmp_path):
    report = tmp_path / "lvs.rpt"
    report.write_text("Final result: Top level cell failed pin matching.\n")
    data = tmp_path / "lvs.json"
    data.write_text(json.dumps([{"name": ["lt_ctrl", "lt_ctrl"], "badnets": [1, 2], "badelements": [3],
                                 "pins": [["a", "b", "(no matching pin)"], ["a", "(no matching pin)", "c"]]}]))
    assert run.lvs_errors(report, data)[0] == 5


def test_lvs_report_without_result_fails(tmp_path):
    report = tmp_path / "lvs.rpt"
    report.write_text("Netgen stopped\n")
    with pytest.raises(run.FlowError):
        run.lvs_errors(report, tmp_path / "lvs.json")


def test_config_hooks_exist():
    text = (ROOT / "flow" / "config.mk").read_text()
    paths = re.findall(r"\$\(LT_ROOT\)/(\S+)", text)
    assert "flow/grt_antennas.tcl" in paths and "flow/drt_antennas.tcl" in paths
    for path in paths:
        if "*" not in path:
            assert (ROOT / path).is_file(), path
