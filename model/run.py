#!/usr/bin/env python3
"""Real-number models of the analog blocks around the real logic: cases, calibration sweep, step run and
the calibration code of one band."""

import argparse
import concurrent.futures
import hashlib
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "model"

BLOCKS = ["lt_model_pkg.sv", "lt_bias_m.sv", "lt_ring_m.sv", "lt_presc16_m.sv", "lt_mmd_m.sv",
          "lt_pfd_m.sv", "lt_phwin_m.sv", "lt_cp_m.sv", "lt_lpf_m.sv", "lt_vwin_m.sv", "lt_postdiv_m.sv",
          "lt_clkbuf_m.sv", "lt_core_m.sv"]

CASES = ["cold_start", "cold_12_p4", "inband_23_24", "inband_24_20", "cold_13_12", "crossband_16_24", "no_band",
         "no_band_cold", "refused", "np_together", "locked_100us", "slowed", "slip", "monitor", "above_v2", "slowed_23_24",
         "requests_1us", "widest", "widest_12", "widest_18", "widest_24", "jump", "pump_stuck", "ring16_stuck",
         "gain_zero", "gain_negative", "no_lock", "gate_first", "request_search", "request_gain", "power_down",
         "override_above_vhi", "p_at_lock_cold", "p_at_lock_crossband", "p_at_lock_inband"]
CUT_CASES = {"no_band", "no_band_cold"}
INBAND_CASES = {"inband_23_24", "inband_24_20", "cold_13_12", "above_v2", "slowed_23_24", "widest", "widest_12",
                "widest_18", "widest_24"}
TRIM_RTL = ["lt_sync.sv", "lt_count.sv", "lt_regs.sv", "lt_trim.sv"]

FREF = 50e6
RATIOS = range(12, 25)
PHASES = 3

# the cold start to N = 24 again over start phases half a ring period apart across one ring16 period, on the
# table as measured and scaled by 0.3 % either way (the ring's own configuration reads 0.21 % faster than the
# table at ss_rc_low): the count windows see every phase, and a choice that turns on a fraction of a count shows
SPREAD_PHASES = 32
SPREAD_SCALES = (0.997, 1.0, 1.003)
CUT_MARGIN = 0.98
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.eE+-]+)\s*$")
INBAND_STEP = re.compile(r"^inband_step (\d+) (\d+) (-?[0-9.eE+-]+)\s*$")


class ModelError(Exception):
    pass


# tables the runner itself needs: the band curves and the window
def read_rows(path, fields):
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != fields:
            raise ModelError(f"{path}:{number}: {len(parts)} fields where {fields} are needed")
        rows.append((number, parts))
    if not rows:
        raise ModelError(f"{path}: no data")
    return rows


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}:{line}: '{text}' is not finite")
    return value


def read_scalars(folder):
    path = Path(folder) / "scalars.txt"
    return {parts[0]: number(path, line, parts[1]) for line, parts in read_rows(path, 2)}


def read_bands(folder):
    path = Path(folder) / "ring.txt"
    bands = {}
    for line, parts in read_rows(path, 3):
        band = int(number(path, line, parts[0]))
        bands.setdefault(band, []).append((number(path, line, parts[1]), number(path, line, parts[2])))
    if sorted(bands) != list(range(16)):
        raise ModelError(f"{path}: bands {sorted(bands)}, not 0 to 15")
    for band, points in bands.items():
        if len(points) < 5:
            raise ModelError(f"{path}: band {band} has {len(points)} points, fewer than five")
    return bands


def interpolate(points, volt):
    points = sorted(points)
    if volt <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if volt <= v1:
            return f0 + (f1 - f0) * (volt - v0) / (v1 - v0)
    return points[-1][1]


def lock_voltage(points, freq):
    """Control voltage at which a band's curve crosses freq, on the same straight pieces as interpolate."""
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= freq <= f1 and f1 > f0:
            return v0 + (v1 - v0) * (freq - f0) / (f1 - f0)
    return points[0][0] if freq < points[0][1] else points[-1][0]


def sweep_entries(folder):
    """(n, band) for every band whose curve holds n x 50 MHz between vlo and vhi."""
    scalars = read_scalars(folder)
    for name in ("vlo", "vhi"):
        if name not in scalars:
            raise ModelError(f"{folder}/scalars.txt: no value for {name}")
    bands = read_bands(folder)
    entries = []
    for n in RATIOS:
        for band in range(16):
            low = interpolate(bands[band], scalars["vlo"])
            high = interpolate(bands[band], scalars["vhi"])
            if low <= n * FREF <= high:
                entries.append((n, band))
    return entries


def write_cut_tables(folder, out):
    """Copy of the tables with every band slowed until band 0 ends 2 % under N = 24 at vhi."""
    scalars = read_scalars(folder)
    bands = read_bands(folder)
    scale = CUT_MARGIN * 24 * FREF / interpolate(bands[0], scalars["vhi"])
    out.mkdir(parents=True, exist_ok=True)
    for name in ("pump.txt", "divider.txt", "scalars.txt"):
        shutil.copyfile(Path(folder) / name, out / name)
    lines = ["# band vctrl freq, every band scaled by %.6f so that no band holds N = 24" % scale]
    for band in range(16):
        for volt, freq in bands[band]:
            lines.append(f"{band} {volt:.9g} {freq * scale:.9g}")
    (out / "ring.txt").write_text("\n".join(lines) + "\n")
    return out


# builds
def sources(top):
    files = [MODEL / name for name in BLOCKS]
    if top == "tb_cases":
        files += [MODEL / "lt_pll_m.sv"] + sorted(RTL.glob("*.sv"))
    if top == "tb_trim_code":
        files = [MODEL / "lt_model_pkg.sv"] + [RTL / name for name in TRIM_RTL]
    return files + [MODEL / f"{top}.sv"]


def fingerprint(files, extra):
    digest = hashlib.sha256(" ".join(extra).encode())
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def build(top, simulator, coverage=False, log=sys.stderr):
    """Build one testbench into the run's own build folder; a build of the same sources is reused."""
    files = sources(top)
    for path in files:
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    folder = BUILD / (simulator + ("_coverage" if coverage else "")) / top
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "verilator":
        image = folder / "obj" / top
        command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1fs", "-Wno-fatal",
                   "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--top-module", top, "-Mdir", str(folder / "obj"),
                   "-o", top] + (["--coverage-line"] if coverage else [])
    else:
        image = folder / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    stamp = folder / "fingerprint"
    key = fingerprint(files, command)
    if image.exists() and stamp.exists() and stamp.read_text() == key:
        return image

    started = time.time()
    result = subprocess.run(command + [str(path) for path in files], capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"{simulator} build of {top} failed (see {folder / 'build.log'})")
    stamp.write_text(key)
    print(f"# built {top} in {simulator}: {time.time() - started:.1f} s", file=log)
    return image


def simulate(image, simulator, plusargs, log_path, extra=()):
    command = ([str(image)] if simulator == "verilator" else ["vvp", "-n", str(image)])
    command += [f"+{arg}" for arg in plusargs] + list(extra)
    started = time.time()
    result = subprocess.run(command, capture_output=True, text=True)
    wall = time.time() - started
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model error" in result.stdout:
        detail = [line for line in result.stdout.splitlines() if "model error" in line][:1]
        raise ModelError(f"{Path(log_path).stem} exited {result.returncode}"
                         f"{': ' + detail[0] if detail else ''} (see {log_path})")
    return result.stdout, wall


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_case(image, simulator, name, tables, out, extra=()):
    text, wall = simulate(image, simulator, [f"tables={tables}", f"case={name}"], out / f"{name}.log", extra)
    found = figures_of(text)
    for count in ("failures", "tile_faults_disturbed"):
        if count not in found:
            raise ModelError(f"case {name} printed no {count} (see {out / (name + '.log')})")
    decided = [line[len("decided: "):] for line in text.splitlines() if line.startswith("decided: ")]
    if not decided:
        raise ModelError(f"case {name} printed no decided line (see {out / (name + '.log')})")
    steps = [(int(match.group(1)), int(match.group(2)), float(match.group(3)))
             for match in map(INBAND_STEP.match, text.splitlines()) if match]
    return {"name": name, "failures": int(found.pop("failures")),
            "disturbed": int(found.pop("tile_faults_disturbed")), "figures": found, "wall": wall, "text": text,
            "decided": decided[-1], "inband": steps}


def run_cases(tables, out, simulator="verilator", names=CASES, jobs=1, coverage=False, log=sys.stderr):
    image = build("tb_cases", simulator, coverage, log)
    out.mkdir(parents=True, exist_ok=True)
    cut = write_cut_tables(tables, out / "tables_cut")
    results = {}

    def one(name):
        extra = [f"+verilator+coverage+file+{out / (name + '.dat')}"] if coverage else []
        return run_case(image, simulator, name, cut if name in CUT_CASES else tables, out, extra)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(one, names):
            results[result["name"]] = result
    return results


def run_spread(tables, out, jobs=1):
    """The cold start over start phases and ring scales: (worst cold start, its phase and scale, failed runs)."""
    image = build("tb_cases", "verilator")
    folder = out / "spread"
    folder.mkdir(parents=True, exist_ok=True)
    work = [(phase, scale) for scale in SPREAD_SCALES for phase in range(SPREAD_PHASES)]

    def one(entry):
        phase, scale = entry
        plusargs = [f"tables={tables}", "case=cold_start", f"phases={SPREAD_PHASES}", f"phase={phase}",
                    f"scale={scale}"]
        log = folder / f"p{phase}_s{scale}.log"
        text, _ = simulate(image, "verilator", plusargs, log)
        found = figures_of(text)
        for name in ("coldstart_us", "failures"):
            if name not in found:
                raise ModelError(f"spread run at phase {phase}, scale {scale} printed no {name} (see {log})")
        return found["coldstart_us"], int(found["failures"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(zip(work, pool.map(one, work)))
    (phase, scale), (worst, _) = max(results, key=lambda item: item[1][0])
    failed = [entry for entry, (_, failures) in results if failures]
    return worst, phase, scale, failed, len(results)


def run_sweep(tables, out, calibration, jobs=1):
    image = build("tb_cases", "verilator")
    folder = out / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    work = [(n, band, phase) for n, band in sweep_entries(tables) for phase in range(PHASES)]

    def one(entry):
        n, band, phase = entry
        plusargs = [f"tables={tables}", "case=sweep", f"n={n}", f"band={band}", f"phase={phase}"]
        if phase == 0:
            plusargs.append("monitor")
        text, _ = simulate(image, "verilator", plusargs, folder / f"n{n}_b{band}_p{phase}.log")
        line = [row.split()[1:] for row in text.splitlines() if row.startswith("calibration ")]
        monitor = [float(row.split()[3]) for row in text.splitlines() if row.startswith("monitor ")]
        if not line:
            raise ModelError(f"sweep entry {entry} printed no calibration line")
        return line[0], monitor

    # a monitor reading counts against the row only where the entry locked inside [v1, v2], as the loop
    # rows do: a lock outside it (reached only through the band override) may trip the edge and halt
    scalars = read_scalars(tables)
    rows, monitor_errors, monitor_outside = [], [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for (n, band, phase), (line, monitor) in zip(work, pool.map(one, work)):
            # an entry is keyed by the band it forced: one that failed reads back the band it ended in
            rows.append([line[0], str(band)] + line[2:])
            inside = scalars["v1"] <= float(line[4]) <= scalars["v2"]
            (monitor_errors if inside else monitor_outside).extend(monitor)
    text = "# n band phase code vlock locked (model calibration sweep)\n"
    text += "".join(" ".join(row) + "\n" for row in rows)
    Path(calibration).write_text(text)
    return rows, monitor_errors, monitor_outside


def run_step(tables, out, options):
    simulator = getattr(options, "simulator", "verilator")
    image = build("tb_step", simulator)
    out.mkdir(parents=True, exist_ok=True)
    step_file = out / "step.txt"
    plusargs = [f"tables={tables}", f"out={step_file}", f"band={options.band}", f"code={options.code}",
                f"vctrl={options.vctrl}", f"dstep={options.dstep}", f"nstep={options.nstep}",
                f"cycles={options.cycles}", f"n={options.n}"]
    if options.vc2 is not None:
        plusargs.append(f"vc2={options.vc2}")
    text, _ = simulate(image, simulator, plusargs, out / "step.log")
    for name, value in figures_of(text).items():
        print(f"{name} = {value:g}")
    print(f"# per-cycle phase error written to {step_file}")


def run_trim(tables, out, options):
    simulator = getattr(options, "simulator", "verilator")
    image = build("tb_trim_code", simulator)
    out.mkdir(parents=True, exist_ok=True)
    plusargs = [f"tables={tables}", f"band={options.band}", f"n={options.n}",
                f"count_phase={options.count_phase}"]
    text, _ = simulate(image, simulator, plusargs, out / "trim.log")
    found = figures_of(text)
    if "trim_code" not in found:
        raise ModelError(f"the trim run printed no trim_code (see {out / 'trim.log'})")
    for line in text.splitlines():
        if line.startswith("# "):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value:g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", help="folder of block tables")
    parser.add_argument("out", help="output folder")
    parser.add_argument("--cases", nargs="*", default=None, help="cases to run (default every case)")
    parser.add_argument("--no-sweep", action="store_true", help="skip the calibration sweep")
    parser.add_argument("--no-spread", action="store_true",
                        help="skip the cold start over start phases and ring scales")
    parser.add_argument("--calibration", default=None, help="calibration file (default beside the tables)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--step", action="store_true", help="step run of the analog models alone")
    parser.add_argument("--trim", action="store_true",
                        help="code that lt_trim gives at a cold start's calibration of --n in --band")
    parser.add_argument("--count-phase", type=float, default=0.5,
                        help="first ring16 edge after a count window opens, in ring16 periods")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator",
                        help="simulator of the step and trim runs; Icarus spares Verilator's build of "
                             "about 20 s for a single short run")
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--vc2", type=float, default=None)
    parser.add_argument("--dstep", type=float, default=200e-12)
    parser.add_argument("--nstep", type=int, default=10)
    parser.add_argument("--cycles", type=int, default=55)
    parser.add_argument("--n", type=int, default=24)
    args = parser.parse_args()

    tables = Path(args.tables).resolve()
    out = Path(args.out).resolve()
    global BUILD
    BUILD = out / "build"
    started = time.time()
    try:
        if args.step and args.trim:
            raise ModelError("--step and --trim are separate runs")
        if args.trim:
            if args.band is None:
                raise ModelError("the trim run needs --band")
            run_trim(tables, out, args)
            return
        if args.step:
            if args.band is None or args.code is None or args.vctrl is None:
                raise ModelError("the step run needs --band, --code and --vctrl")
            run_step(tables, out, args)
            return
        names = args.cases if args.cases else CASES
        unknown = [name for name in names if name not in CASES]
        if unknown:
            raise ModelError(f"unknown cases: {', '.join(unknown)}")
        results = run_cases(tables, out, names=names, jobs=args.jobs)
        passed = failed = disturbed = 0
        monitor_errors = []
        inband = []
        for name in names:
            result = results[name]
            for figure, value in result["figures"].items():
                if figure != "monitor_err_pct":
                    print(f"{figure} = {value:g}")
            if figure_ok(result):
                passed += 1
            else:
                failed += 1
            state = "passed" if figure_ok(result) else f"failed ({result['failures']} checks)"
            print(f"# case {name}: {state}, {result['wall']:.2f} s wall")
            print(f"# case {name} decided: {result['decided']}")
            for start, end, relock in result["inband"]:
                print(f"# case {name}: in band {start} -> {end}, relock {relock:.3f} us")
                inband.append((relock, name, start, end))
            if result["disturbed"]:
                print(f"# case {name}: {result['disturbed']} reference cycles above the tile's bound while "
                      "the testbench disturbed the ring")
            disturbed += result["disturbed"]
            if "monitor_err_pct" in result["figures"]:
                monitor_errors.append(result["figures"]["monitor_err_pct"])
        # every retune that the logic decided in band counts; cases meant to serve one that ran and served
        # none at all are a failure, because the row would then judge nothing
        if inband:
            relock, name, start, end = max(inband)
            print(f"relock_worst_us = {relock:g}")
            print(f"# relock_worst: {start} -> {end} in case {name}, over {len(inband)} in-band steps")
        elif any(name in INBAND_CASES for name in names):
            print("# no case served an in-band step, so relock_worst_us has nothing to judge")
            failed += 1
        if not args.no_spread:
            worst, phase, scale, spread_failed, runs = run_spread(tables, out, args.jobs)
            print(f"coldstart_spread_us = {worst:g}")
            print(f"coldstart_spread_failures = {len(spread_failed)}")
            print(f"# coldstart_spread: worst at start phase {phase} of {SPREAD_PHASES} and ring scale {scale}, "
                  f"over {runs} cold starts")
            for phase, scale in spread_failed:
                print(f"# coldstart_spread: failed checks at start phase {phase}, ring scale {scale}")
        if not args.no_sweep:
            calibration = Path(args.calibration) if args.calibration else tables / "calibration.txt"
            rows, sweep_monitor, outside_monitor = run_sweep(tables, out, calibration, args.jobs)
            # an entry that locks outside [v1, v2] is reached only through the band override, where the guard
            # may re-band it before lock; like the loop budget, the row counts only those inside the window
            scalars, bands = read_scalars(tables), read_bands(tables)
            unlocked, unlocked_outside = [], []
            for row in rows:
                if row[5] == "1":
                    continue
                volt = lock_voltage(bands[int(row[1])], int(row[0]) * FREF)
                inside = scalars["v1"] <= volt <= scalars["v2"]
                (unlocked if inside else unlocked_outside).append(row)
                print(f"# sweep entry not locked: n {row[0]} band {row[1]} phase {row[2]}, lock at {volt:.4f} V, "
                      f"{'inside' if inside else 'outside'} [v1, v2]")
            print(f"sweep_entries = {len(rows)}")
            print(f"sweep_unlocked = {len(unlocked)}")
            print(f"sweep_unlocked_outside = {len(unlocked_outside)}")
            monitor_errors += [abs(value) for value in sweep_monitor]
            print(f"monitor_entries_outside = {len(outside_monitor)}")
            if outside_monitor:
                print(f"monitor_err_outside_pct = {max(abs(value) for value in outside_monitor):.4f}")
            if unlocked:
                failed += 1
            else:
                passed += 1
            print(f"# calibration sweep: {len(rows)} cold starts written to {calibration}")
        print(f"tile_faults_disturbed = {disturbed}")
        if monitor_errors:
            print(f"monitor_err_pct = {max(monitor_errors):.4f}")
        print(f"model_failures = {failed}")
        print(f"# model: {time.time() - started:.1f} s wall")
        print(f"{passed} passed, {failed} failed")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


def figure_ok(result):
    return result["failures"] == 0


if __name__ == "__main__":
    main()
