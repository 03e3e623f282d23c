#!/usr/bin/env python3
"""Build and run the lt_ctrl unit testbenches in Icarus and Verilator."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = RTL / "tb"
DESIGN = sorted(str(path) for path in RTL.glob("*.sv"))

BENCHES = {
    "regs": ["lt_regs.sv"],
    "count": ["lt_sync.sv", "lt_count.sv"],
    "trim": ["lt_trim.sv"],
    "search": ["lt_trim.sv", "lt_search.sv"],
    "reset": None,
    "ctrl": None,
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+)\s*$")


def run(command, log, cwd=ROOT):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def sources(name):
    parts = BENCHES[name]
    design = DESIGN if parts is None else [str(RTL / part) for part in parts]
    return design + [str(BENCH / f"tb_{name}.sv")]


def icarus(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sim.vvp"
    build = ["iverilog", "-g2012", "-I", str(BENCH), "-s", f"tb_{name}", "-o", str(image)]
    if run(build + sources(name), folder / "build.log") != 0:
        return None, "icarus build failed"
    if run(["vvp", "-n", str(image)], folder / "run.log") != 0:
        return None, "icarus run failed"
    return figures(folder / "run.log"), ""


def verilator(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    build = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps",
             "-Wno-fatal", "-Wno-lint", "-Wno-style", "-I" + str(BENCH),
             "--top-module", f"tb_{name}", "-Mdir", str(folder / "obj"), "-o", "sim"]
    if run(build + sources(name), folder / "build.log") != 0:
        return None, "verilator build failed"
    if run([str(folder / "obj" / "sim")], folder / "run.log") != 0:
        return None, "verilator run failed"
    return figures(folder / "run.log"), ""


def bench(name, out):
    results = {}
    for simulator, runner in (("icarus", icarus), ("verilator", verilator)):
        found, error = runner(name, out / name / simulator)
        if found is None:
            return False, {}, error
        results[simulator] = found
    first, second = results["icarus"], results["verilator"]
    if "failures" not in first:
        return False, first, "no result printed"
    if first != second:
        differ = sorted(key for key in set(first) | set(second) if first.get(key) != second.get(key))
        return False, first, "simulators differ on " + ", ".join(differ)
    if first["failures"] != "0":
        return False, first, f"{first['failures']} checks failed"
    return True, first, ""


def lint(out):
    folder = out / "lint"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "lint.log"
    code = run(["verilator", "--lint-only", "-Wall", "--top-module", "lt_ctrl"] + DESIGN, log)
    warnings = sum(1 for line in log.read_text().splitlines() if line.startswith("%Warning"))
    return code == 0 and warnings == 0, {"lint_warnings": str(warnings)}, "" if code == 0 else "lint failed"


def synth(out):
    folder = out / "synth"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "yosys.log"
    script = f"read_slang {' '.join(DESIGN)}; synth -top lt_ctrl; select -assert-none t:$dlatch t:$_DLATCH_*; stat"
    code = run(["yosys", "-q", "-l", str(log), "-p", script], folder / "run.log")
    text = log.read_text() if log.exists() else ""
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", text, re.MULTILINE)
    found = {"synth_cells": cells[-1]} if cells else {}
    return code == 0 and bool(cells), found, "" if code == 0 else "yosys failed"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="benches to run (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "rtl"), help="build folder")
    args = parser.parse_args()

    out = Path(args.out)
    names = args.names or ["lint", "synth"] + list(BENCHES)
    passed = failed = 0
    for name in names:
        if name == "lint":
            ok, found, error = lint(out)
        elif name == "synth":
            ok, found, error = synth(out)
        elif name in BENCHES:
            ok, found, error = bench(name, out)
        else:
            ok, found, error = False, {}, "unknown bench"
        for key, value in found.items():
            print(f"{name}.{key} = {value}")
        print(f"{name}: {'passed' if ok else 'FAILED ' + error}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
