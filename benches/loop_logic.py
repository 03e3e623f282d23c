"""lt_ctrl in the transistor loop: its Icarus image for d_cosim, and its own lock flag judged on the run."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ltsim  # noqa: E402
import measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
TOP = "loop_logic"
IMAGE = "loop_logic.vvp"
REPORT = "logic_report.txt"
STATE_ACQUIRE = 5
WINDOW_CYCLES = 16
WINDOW = re.compile(r"^logic_window(\d+)_ns$")


def build(folder, band, code, ratio, counts):
    """Compile the cosim top and the unchanged RTL into folder, with the preset and the calibration counts
    (v1, vmid, v2) that its start-up replays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {"BAND": band, "CODE": code, "RATIO": ratio, "COUNT_V1": counts[0], "COUNT_MID": counts[1],
              "COUNT_V2": counts[2]}
    sources = [BENCHES / f"{TOP}.sv"] + sorted((ROOT / "rtl").glob("lt_*.sv"))
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(folder / IMAGE)]
    command += [f"-P{TOP}.{name}={int(value)}" for name, value in params.items()]
    command += [str(path) for path in sources]
    (folder / REPORT).unlink(missing_ok=True)
    started = time.time()
    with open(folder / "logic_build.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ltsim.SimError(f"cannot start iverilog: {error}") from error
        _, status, usage = os.wait4(process.pid, 0)
    print(f"# {TOP} build: {time.time() - started:.1f} s wall, {usage.ru_utime + usage.ru_stime:.1f} s CPU",
          file=sys.stderr)
    if os.waitstatus_to_exitcode(status) != 0 or not (folder / IMAGE).is_file():
        raise ltsim.SimError(f"iverilog failed on {TOP}; see {folder / 'logic_build.log'}")


def judged_windows(report):
    """Times (s) of the count windows that lt_lock judged, in order; a window without its time is an error."""
    numbers = sorted(int(match.group(1)) for match in map(WINDOW.match, report) if match)
    if numbers != list(range(1, len(numbers) + 1)):
        raise measure.MeasureError(f"the cosim's windows are numbered {numbers}")
    return [report[f"logic_window{number}_ns"] * 1e-9 for number in numbers]


def held_cycles(rise, end, windows, fref):
    """Reference cycles from the lock flag's rise to the last count window judged after it, up to the end;
    0 when no window was judged after the rise. The window that raised the flag is judged half a cycle
    before it at the latest (the flag arrives through d_cosim's delay)."""
    after = [moment for moment in windows if rise + 0.5 / fref < moment <= end]
    return (max(after) - rise) * fref if after else 0.0


def judge(folder, wave, vdd, band, code, ratio, ref_first, fref):
    """lt_ctrl's start-up and its lock flag over the run: it must hand over in state 5 at the preset, drive
    the presets from the first reference edge, report lock before the end and hold it over at least one
    whole count window judged after the rise, and raise no irq."""
    path = Path(folder) / REPORT
    if not path.is_file():
        raise measure.MeasureError(f"the cosim wrote no {path}")
    report = ltsim.read_figures(path)
    expected = {"logic_start_state": STATE_ACQUIRE, "logic_start_band": band, "logic_start_code": code,
                "logic_start_n": ratio, "logic_ref_low": 1, "logic_release_agree": 1}
    missing = [name for name in expected if name not in report]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    problems = [f"{name} = {report[name]:g}, not {value}" for name, value in expected.items()
                if report[name] != value]
    windows = judged_windows(report)

    locked = wave["locked"] > vdd / 2
    if np.any(wave["irq"] > vdd / 2):
        problems.append("lt_ctrl raised irq")
    lock_cycles = float("nan")
    held = 0.0
    if not locked[-1]:
        problems.append("lt_ctrl does not report lock at the end")
    else:
        rises = measure.crossings(wave["time"], wave["locked"], vdd / 2)
        falls = measure.crossings(wave["time"], wave["locked"], vdd / 2, rising=False)
        if rises.size != 1 or falls.size:
            problems.append(f"lt_ctrl's lock flag rose {rises.size} and fell {falls.size} times")
        if rises.size:
            lock_cycles = (rises[0] - ref_first) * fref
            held = held_cycles(rises[-1], wave["time"][-1], windows, fref)
            if held < WINDOW_CYCLES:
                problems.append(f"lt_ctrl's lock flag was held over {held:.1f} cycles of judged windows, "
                                f"fewer than {WINDOW_CYCLES}")
    return {"held": not problems, "lock_cycles": lock_cycles, "held_cycles": held, "windows": len(windows),
            "problems": problems,
            "release_ns": report["logic_release_ns"] if "logic_release_ns" in report else float("nan")}
