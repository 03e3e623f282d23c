import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_logic  # noqa: E402
from measure import MeasureError  # noqa: E402

# calibration counts at N = 24 for which lt_trim gives code 11
COUNTS = (270, 192, 310)
CODE = 11
BAND = 3

BENCH = """`timescale 1ps / 1fs
module tb_loop_logic;
  logic clk_ref = 0, ring16 = 0;
  logic [19:0] drive;
  initial begin
    #30000;
    forever begin clk_ref = 1; #10000; clk_ref = 0; #10000; end
  end
  initial begin
    #1234;
    forever begin ring16 = 1; #(RING_HALF); ring16 = 0; #(RING_HALF); end
  end
  loop_logic #(.BAND(%d), .CODE(%d), .RATIO(24), .COUNT_V1(%d), .COUNT_MID(%d), .COUNT_V2(%d)) top (
    .pins({clk_ref, ring16, 5'b0}), .drive);
  always @(drive) $display("drive %%0t %%b", $time, drive);
  initial begin #1500000; $finish; end
endmodule
"""


def run_top(folder, ring_half_ps):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    bench = folder / "tb_loop_logic.sv"
    bench.write_text(BENCH.replace("RING_HALF", f"{ring_half_ps}") % ((BAND, CODE) + COUNTS))
    sources = [str(bench), str(ROOT / "benches" / "loop_logic.sv")]
    sources += [str(path) for path in sorted((ROOT / "rtl").glob("lt_*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_loop_logic", "-o", "tb.vvp"] + sources, cwd=folder,
                   check=True)
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    changes = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("drive ")]
    report = dict(line.split(" = ") for line in (folder / loop_logic.REPORT).read_text().splitlines())
    return [(int(moment) * 1e-15, int(bits, 2)) for moment, bits in changes], report


def test_top_hands_over_at_the_preset_and_locks(tmp_path):
    changes, report = run_top(tmp_path, 20000.0 / 3)
    assert report["logic_start_state"] == "5"
    assert report["logic_start_code"] == str(CODE)
    assert report["logic_start_band"] == str(BAND)
    assert report["logic_ref_low"] == "1"
    assert report["logic_release_agree"] == "1"

    # cp_en alone differs from the preset from the first reference edge, then lock follows one count window
    released = [moment for moment, bits in changes if bits >> 2 == 1 << 13]
    assert released and released[0] == pytest.approx(30e-9, abs=1e-12)
    locked = [moment for moment, bits in changes if bits & 2]
    assert locked and 20 <= (locked[0] - 30e-9) * 50e6 <= 26
    assert all(bits & 1 == 0 for _, bits in changes)


def test_top_does_not_lock_off_frequency(tmp_path):
    changes, report = run_top(tmp_path, 20000.0 / 3 * 24 / 27)
    assert report["logic_release_agree"] == "1"
    assert not any(bits & 2 for _, bits in changes)


def report_file(folder, windows=(520.0, 980.0), **changes):
    values = {"logic_start_state": 5, "logic_start_band": BAND, "logic_start_code": CODE, "logic_start_n": 24,
              "logic_ref_low": 1, "logic_release_agree": 1, "logic_release_ns": 60.0}
    for number, moment in enumerate(windows, 1):
        values[f"logic_window{number}_ns"] = moment
        values[f"logic_window{number}_clean"] = 1
    values.update(changes)
    (folder / loop_logic.REPORT).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def flag_wave(lock_at=None, fall_at=None, irq_at=None):
    time = np.arange(0, 1e-6, 1e-10)
    locked = np.zeros(time.size)
    if lock_at is not None:
        locked[time >= lock_at] = 1.8
    if fall_at is not None:
        locked[time >= fall_at] = 0.0
    irq = np.zeros(time.size)
    if irq_at is not None:
        irq[time >= irq_at] = 1.8
    return {"time": time, "locked": locked, "irq": irq}


def judge(folder, wave):
    return loop_logic.judge(folder, wave, 1.8, BAND, CODE, 24, 60e-9, 50e6)


def test_judge_counts_lock_held_to_the_end(tmp_path):
    report_file(tmp_path)
    result = judge(tmp_path, flag_wave(lock_at=520.4e-9))
    assert result["held"]
    assert result["lock_cycles"] == pytest.approx(23.02, abs=0.01)
    assert result["held_cycles"] == pytest.approx(22.98, abs=0.01)


def test_judge_needs_a_whole_window_judged_after_the_rise(tmp_path):
    report_file(tmp_path, windows=(520.0,))
    result = judge(tmp_path, flag_wave(lock_at=520.4e-9))
    assert result["held_cycles"] == 0
    assert not result["held"]
    report_file(tmp_path, windows=(520.0, 1010.0))
    assert not judge(tmp_path, flag_wave(lock_at=520.4e-9))["held"]
    report_file(tmp_path, windows=(520.0, 820.0))
    result = judge(tmp_path, flag_wave(lock_at=520.4e-9))
    assert result["held_cycles"] == pytest.approx(14.98, abs=0.01)
    assert not result["held"]


def test_held_cycles_take_the_windows_in_either_order():
    assert loop_logic.held_cycles(520e-9, 1e-6, [980e-9, 520e-9], 50e6) == pytest.approx(23)
    assert loop_logic.held_cycles(520e-9, 1e-6, [520e-9, 980e-9], 50e6) == pytest.approx(23)


def test_judge_refuses_lock_lost_or_late_or_irq(tmp_path):
    report_file(tmp_path)
    assert not judge(tmp_path, flag_wave())["held"]
    assert not judge(tmp_path, flag_wave(lock_at=520e-9, fall_at=700e-9))["held"]
    assert not judge(tmp_path, flag_wave(lock_at=520e-9, irq_at=800e-9))["held"]


def test_judge_refuses_a_start_off_the_preset(tmp_path):
    report_file(tmp_path, logic_start_code=CODE + 1)
    assert not judge(tmp_path, flag_wave(lock_at=520e-9))["held"]
    report_file(tmp_path, logic_release_agree=0)
    assert not judge(tmp_path, flag_wave(lock_at=520e-9))["held"]


def test_judge_refuses_gaps_in_the_windows(tmp_path):
    report_file(tmp_path, windows=())
    (tmp_path / loop_logic.REPORT).write_text((tmp_path / loop_logic.REPORT).read_text()
                                              + "logic_window1_ns = 520.0\nlogic_window3_ns = 980.0\n")
    with pytest.raises(MeasureError):
        judge(tmp_path, flag_wave(lock_at=520.4e-9))


def test_judge_fails_without_a_report(tmp_path):
    with pytest.raises(MeasureError):
        judge(tmp_path, flag_wave(lock_at=520e-9))
    (tmp_path / loop_logic.REPORT).write_text("logic_start_state = 5\n")
    with pytest.raises(MeasureError):
        judge(tmp_path, flag_wave(lock_at=520e-9))
