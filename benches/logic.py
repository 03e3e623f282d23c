#!/usr/bin/env python3
"""Logic bench: lt_ctrl closed around the block models on the committed typical tables."""

import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run as model  # noqa: E402

sys.path.insert(0, str(ROOT / "rtl"))
import run_tests as unit  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "tables_tt"
RESET_BENCH = ROOT / "rtl" / "tb" / "tb_reset.sv"
UNIT_BENCHES = ("regs", "count", "trim", "search", "ctrl")
FIGURE_PLACES = 3

# cases run two at a time in each simulator, the two simulators and the unit testbenches side by side
JOBS = int(os.environ.get("LT_BENCH_JOBS", "2"))


def check_signoff_inputs():
    """Under signoff both inputs must be readable, though this bench simulates nothing analog."""
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        value = os.environ.get(name)
        if value is None:
            continue
        path = Path(value)
        if not path.is_file() or not os.access(path, os.R_OK):
            raise model.ModelError(f"${name} ({value}) is not a readable file")
        path.read_bytes()
    if "SIGNOFF_NETLIST" in os.environ or "SIGNOFF_HEADER" in os.environ:
        print("# the logic bench reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER and uses neither: "
              "it has no analog simulation")


def line_coverage(data_files, out):
    """Line coverage of rtl/ from Verilator's coverage files, in percent."""
    info = out / "coverage.info"
    result = subprocess.run(["verilator_coverage", "--write-info", str(info)] + [str(f) for f in data_files],
                            capture_output=True, text=True)
    if result.returncode != 0 or not info.is_file():
        raise model.ModelError(f"verilator_coverage failed: {result.stderr.strip()[-200:]}")
    return coverage_of(info.read_text(), ROOT / "rtl")


def coverage_of(text, folder):
    hit = found = 0
    source = None
    for line in text.splitlines():
        if line.startswith("SF:"):
            source = Path(line[3:]).resolve()
        elif line.startswith("DA:") and source is not None and folder.resolve() in source.parents:
            count = int(line[3:].split(",")[1])
            found += 1
            hit += count > 0
    if found == 0:
        raise model.ModelError("no line of rtl/ in the coverage data")
    return 100.0 * hit / found


def reset_test(out):
    """Icarus reset test of the logic, when rtl/ has one: unknown outputs after reset."""
    if not RESET_BENCH.is_file():
        return None
    folder = out / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(RESET_BENCH)]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(RESET_BENCH.parent), "-s", "tb_reset", "-o",
                             str(image)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise model.ModelError(f"reset test build failed: {result.stderr.strip()[-300:]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = model.figures_of(result.stdout)
    if result.returncode != 0 or "reset_unknown_outputs" not in found:
        raise model.ModelError(f"reset test gave no reset_unknown_outputs (see {folder / 'run.log'})")
    return int(found["reset_unknown_outputs"])


def rounded(figures):
    return {name: round(value, FIGURE_PLACES) for name, value in figures.items()}


def steps(result):
    return [(start, end, round(relock, FIGURE_PLACES)) for start, end, relock in result["inband"]]


def main():
    started = time.time()
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    model.BUILD = out / "build"
    try:
        check_signoff_inputs()
        with ThreadPoolExecutor(2 + len(UNIT_BENCHES)) as pool:
            verilator_run = pool.submit(model.run_cases, TABLES, out / "verilator", "verilator",
                                        coverage=True, jobs=JOBS)
            icarus_run = pool.submit(model.run_cases, TABLES, out / "icarus", "icarus", jobs=JOBS)
            # the unit testbenches of rtl/, each in Icarus and Verilator with the same result
            unit_runs = {name: pool.submit(unit.bench, name, out / "unit") for name in UNIT_BENCHES}
            verilator, icarus = verilator_run.result(), icarus_run.result()
            units = {name: run.result() for name, run in unit_runs.items()}
        coverage = line_coverage(sorted((out / "verilator").glob("*.dat")), out)
        unknown = reset_test(out)
    except model.ModelError as error:
        sys.exit(f"logic: {error}")

    unit_failed = 0
    for name in UNIT_BENCHES:
        passed, _, reason = units[name]
        print(f"# unit testbench {name}: {'passed' if passed else 'failed, ' + reason}")
        unit_failed += not passed

    failures = 0
    mismatches = 0
    disturbed = 0
    for name in model.CASES:
        first, second = verilator[name], icarus[name]
        failures += first["failures"]
        disturbed += first["disturbed"]
        state = "passed" if first["failures"] == 0 else f"failed ({first['failures']} checks)"
        print(f"# case {name}: {state} in Verilator")
        if first["disturbed"]:
            print(f"# case {name}: {first['disturbed']} reference cycles above the tile's bound while the "
                  "testbench disturbed the ring")
        if (first["failures"], first["disturbed"]) != (second["failures"], second["disturbed"]) \
                or rounded(first["figures"]) != rounded(second["figures"]) \
                or first["decided"] != second["decided"] or steps(first) != steps(second):
            mismatches += 1
            print(f"# case {name}: Icarus differs: {second['failures']} failed checks, "
                  f"{second['disturbed']} disturbed cycles, figures {second['figures']} against "
                  f"{first['figures']}, decided {second['decided']} against {first['decided']}")
    print(f"tile_faults_disturbed = {disturbed}")
    print(f"unit_benches_failed = {unit_failed}")
    failures += unit_failed
    print(f"line_coverage_pct = {coverage:.1f}")
    print(f"icarus_mismatches = {mismatches}")
    failures += mismatches
    if unknown is None:
        print("# no reset test in rtl/tb, so none was run")
    else:
        print(f"reset_unknown_outputs = {unknown}")
        failures += unknown != 0
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# logic: {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
