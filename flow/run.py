#!/usr/bin/env python3
"""The logic's flow bench: lt_ctrl through the stock OpenROAD flow on sky130hd, judged on the routed design."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
MODEL = ROOT / "model"
TABLES = ROOT / "tests" / "cases" / "tables_tt"

NUM_CORES = 2
DESIGN = "lt_ctrl"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
SLOW_LIB = f"{LIBRARY}/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = f"{LIBRARY}/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
TYPICAL_LIB = f"{LIBRARY}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = f"{LIBRARY}/spice/sky130_fd_sc_hd.spice"

# the locked case whose first two monitor windows in lock give the activity
ACTIVITY_CASE = "monitor"
ACTIVITY_SCOPE = "tb_cases.pll.ctrl"
MODEL_BLOCKS = ["lt_model_pkg.sv", "lt_bias_m.sv", "lt_ring_m.sv", "lt_presc16_m.sv", "lt_mmd_m.sv",
                "lt_pfd_m.sv", "lt_phwin_m.sv", "lt_cp_m.sv", "lt_lpf_m.sv", "lt_vwin_m.sv", "lt_postdiv_m.sv",
                "lt_clkbuf_m.sv", "lt_core_m.sv", "lt_pll_m.sv"]
PORTS = ["clk_ref", "rst_n", "psel", "penable", "pwrite", "paddr", "pwdata", "prdata", "pready", "pslverr", "irq",
         "ring16", "guard_lo", "guard_hi", "edge_lo", "edge_hi", "slip", "en", "frc_en", "frc_sel", "cp_en", "band",
         "code", "p", "ext", "sel", "gate", "clr"]

# KLayout's GDS from the flow carries pins on datatype 16 alone; these metal pins are copied to drawing (20)
PIN_LAYERS = [67, 68, 69, 70, 71, 72]

TOOLS = ["make", "openroad", "yosys", "klayout", "magic", "netgen", "iverilog", "vvp"]


class FlowError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None, what=None):
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{what or command[0]} exited {result.returncode} (see {log})")
    return time.time() - started


def check_setup():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    pdk = Path(os.environ["PDK_ROOT"])
    for path in (SLOW_LIB, FAST_LIB, TYPICAL_LIB, CELL_SPICE):
        if not (pdk / path).is_file():
            raise FlowError(f"{pdk / path}: missing")


def check_signoff_inputs():
    """Under signoff both inputs must be readable, though this bench simulates nothing analog."""
    present = False
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        value = os.environ.get(name)
        if value is None:
            continue
        present = True
        path = Path(value)
        if not path.is_file() or not os.access(path, os.R_OK):
            raise FlowError(f"${name} ({value}) is not a readable file")
        path.read_bytes()
    if present:
        print("# the flow bench reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER and uses neither: "
              "it has no analog simulation")


# workload
def activity(out):
    """RTL VCD of lt_ctrl in the locked case, from the model's testbench in Icarus."""
    folder = out / "activity"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_cases.vvp"
    sources = ([MODEL / name for name in MODEL_BLOCKS] + sorted((ROOT / "rtl").glob("*.sv"))
               + [MODEL / "tb_cases.sv", FLOW / "activity.sv"])
    for path in sources:
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    run(["iverilog", "-g2012", "-s", "tb_cases", "-s", "lt_flow_activity", "-o", str(image)]
        + [str(path) for path in sources], folder / "build.log", what="iverilog")
    vcd = folder / "rtl.vcd"
    log = folder / "run.log"
    run(["vvp", "-n", str(image), f"+tables={TABLES}", f"+case={ACTIVITY_CASE}", f"+vcd={vcd}"], log,
        what="the activity run")
    text = log.read_text()
    if "activity_locked = 1" not in text or not vcd.is_file():
        raise FlowError(f"the activity run ended without a locked dump (see {log})")
    return vcd


# flow
def flow_env(work):
    env = dict(os.environ)
    env.update({"TMPDIR": "/tmp", "LT_ROOT": str(ROOT), "WORK_HOME": str(work)})
    return env


def orfs(work, log_folder):
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    wall = run(command, log_folder / "flow.log", cwd=work, env=flow_env(work), what="the flow")
    results = work / "results" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")
    return results, wall


def openroad(script, log, env):
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, env=env,
        what=f"openroad {script.name}")
    return log.read_text()


def figures_of(text, source):
    found = {}
    for match in re.finditer(r"^lt_figure (\w+) (\S+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FlowError(f"{source}: '{match.group(0)}' is not a number") from None
    return found


def final_checks(results, out, env):
    pdk = Path(os.environ["PDK_ROOT"])
    env = dict(env, LT_RESULTS=str(results), LT_WORK=str(out), LT_SDC_FILE=str(FLOW / "lt_ctrl.sdc"),
               LT_SLOW_LIB=str(pdk / SLOW_LIB), LT_FAST_LIB=str(pdk / FAST_LIB))
    log = out / "final.log"
    text = openroad(FLOW / "final.tcl", log, env)
    found = figures_of(text, log)
    for name in ("setup_slack_ns", "hold_slack_ns", "area_um2"):
        if name not in found:
            raise FlowError(f"no {name} in {log}")
    report = out / "antenna.rpt"
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins or not report.is_file():
        raise FlowError(f"check_antennas gave no count (see {log})")
    found["notes"] = re.findall(r"^lt_note (.*)$", text, re.M)
    found["antenna_violations"] = int(nets[-1])
    found["antenna_pins"] = int(pins[-1])
    if not (out / "lvs.v").is_file():
        raise FlowError(f"final.tcl wrote no lvs.v (see {log})")
    return found


# drc
def drc(results, out):
    pdk = Path(os.environ["PDK_ROOT"])
    folder = out / "drc"
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{DESIGN}.gds"
    script = folder / "pins.py"
    script.write_text(
        "import klayout.db as db\n"
        f"layout = db.Layout()\nlayout.read({str(results / '6_final.gds')!r})\n"
        f"top = layout.cell({DESIGN!r})\n"
        f"for number in {PIN_LAYERS!r}:\n"
        "    pin = layout.find_layer(number, 16)\n"
        "    if pin is None:\n        continue\n"
        "    drawing = layout.layer(number, 20)\n"
        "    top.shapes(drawing).insert(top.shapes(pin))\n"
        f"layout.write({str(gds)!r})\n")
    run([sys.executable, str(script)], folder / "pins.log", what="the pin copy")
    report = folder / "drc.lyrdb"
    deck = pdk / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={DESIGN}",
         "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
        folder / "drc.log", what="KLayout's DRC")
    if not report.is_file():
        raise FlowError(f"KLayout's DRC wrote no report (see {folder / 'drc.log'})")
    try:
        tree = ElementTree.parse(report)
    except ElementTree.ParseError as error:
        raise FlowError(f"{report}: {error}") from None
    categories = tree.getroot().find("categories")
    items = tree.getroot().find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise FlowError(f"{report}: no rule categories or no items section")
    rules = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "?").strip("'")
        rules[rule] = rules.get(rule, 0) + 1
    return sum(rules.values()), rules


# lvs
def lvs(results, out):
    pdk = Path(os.environ["PDK_ROOT"])
    folder = out / "lvs"
    folder.mkdir(parents=True, exist_ok=True)
    layout = folder / f"{DESIGN}.spice"
    extract = folder / "extract.tcl"
    extract.write_text(
        f"gds read {results / '6_final.gds'}\n"
        f"load {DESIGN}\n"
        "select top cell\n"
        f"extract path {folder}\n"
        "extract no all\n"
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -o {layout}\n"
        "quit -noprompt\n")
    magicrc = pdk / "sky130A/libs.tech/magic/sky130A.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(extract)], folder / "extract.log",
        cwd=folder, what="Magic's extraction")
    if not layout.is_file():
        raise FlowError(f"Magic wrote no netlist (see {folder / 'extract.log'})")
    report = folder / "lvs.rpt"
    compare = folder / "compare.tcl"
    compare.write_text(
        f"set layout [readnet spice {layout}]\n"
        f"set source [readnet spice {pdk / CELL_SPICE}]\n"
        f"readnet verilog {out / 'lvs.v'} $source\n"
        f"lvs \"$layout {DESIGN}\" \"$source {DESIGN}\" {pdk / 'sky130A/libs.tech/netgen/sky130A_setup.tcl'} "
        f"{report} -json\n")
    run(["netgen", "-batch", "source", str(compare)], folder / "compare.log", cwd=folder, what="Netgen")
    if not report.is_file():
        raise FlowError(f"Netgen wrote no report (see {folder / 'compare.log'})")
    return lvs_errors(report, report.with_suffix(".json"))


def lvs_errors(report, data):
    text = report.read_text()
    if "Final result" not in text:
        raise FlowError(f"{report}: no final result")
    final = text[text.rindex("Final result"):].splitlines()[0]
    if "Circuits match uniquely" in final:
        return 0, final
    # nets, devices and pins of the top cell that the comparison could not match, at least one
    try:
        top = json.loads(data.read_text())[-1]
    except (OSError, ValueError, IndexError) as error:
        raise FlowError(f"{data}: {error}") from None
    count = len(top.get("badnets", [])) + len(top.get("badelements", []))
    pins = top.get("pins", [[], []])
    count += sum("(no matching pin)" in pair for pair in zip(*pins)) if len(pins) == 2 else 0
    return max(1, count), final


# power
def power(results, out, vcd, env):
    pdk = Path(os.environ["PDK_ROOT"])
    pins_vcd = out / "activity" / "pins.vcd"
    mapping = subprocess.run([sys.executable, str(FLOW / "vcd_pins.py"), str(vcd), str(results / "6_final.v"),
                              str(pins_vcd), ACTIVITY_SCOPE] + PORTS, capture_output=True, text=True)
    (out / "activity" / "pins.log").write_text(mapping.stdout + mapping.stderr)
    if mapping.returncode != 0:
        raise FlowError(f"vcd_pins failed: {mapping.stderr.strip()[-300:]}")
    counts = dict(re.findall(r"^(flops_\w+) = (\d+)$", mapping.stdout, re.M))
    if "flops_mapped" not in counts or int(counts["flops_mapped"]) == 0:
        raise FlowError("no flip-flop of the netlist took the RTL activity")
    env = dict(env, LT_RESULTS=str(results), LT_SDC_FILE=str(FLOW / "lt_ctrl.sdc"),
               LT_TT_LIB=str(pdk / TYPICAL_LIB), LT_VCD=str(pins_vcd),
               LT_VCD_SCOPE=ACTIVITY_SCOPE.replace(".", "/"))
    log = out / "power.log"
    text = openroad(FLOW / "power.tcl", log, env)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    annotated = re.search(r"^vcd\s+(\d+)", text, re.M)
    if not total or not annotated:
        raise FlowError(f"no total power or activity annotation in {log}")
    try:
        watts = float(total.group(4))
    except ValueError:
        raise FlowError(f"{log}: total power '{total.group(4)}' is not a number") from None
    return watts * 1e3, int(annotated.group(1)), counts


def main():
    started = time.time()
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = out / "orfs"
    try:
        check_setup()
        check_signoff_inputs()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        workload = {}

        def simulate():
            try:
                workload["vcd"] = activity(out)
            except FlowError as error:
                workload["error"] = error

        thread = threading.Thread(target=simulate)
        thread.start()
        results, flow_wall = orfs(work, out)
        print(f"# flow: {flow_wall:.0f} s wall")
        thread.join()
        if "error" in workload:
            raise workload["error"]

        env = flow_env(work)
        final = final_checks(results, out, env)
        checks = {}

        def layout_check(name, function):
            try:
                checks[name] = function(results, out)
            except FlowError as error:
                checks[name] = error

        threads = [threading.Thread(target=layout_check, args=(name, function))
                   for name, function in (("drc", drc), ("lvs", lvs))]
        for thread in threads:
            thread.start()
        power_mw, annotated, counts = power(results, out, workload["vcd"], env)
        for thread in threads:
            thread.join()
        for value in checks.values():
            if isinstance(value, FlowError):
                raise value
    except FlowError as error:
        sys.exit(f"flow: {error}")

    drc_errors, rules = checks["drc"]
    lvs_count, lvs_final = checks["lvs"]
    for note in final["notes"]:
        print(f"# {note}")
    for rule, count in sorted(rules.items()):
        print(f"# drc {rule}: {count}")
    print(f"# lvs: {lvs_final}")
    print(f"# antennas: {final['antenna_pins']} pins on {final['antenna_violations']} nets")
    print(f"# power workload: case {ACTIVITY_CASE} in lock at N = 24, {counts['flops_mapped']} flip-flops from the "
          f"RTL dump, {counts.get('flops_unmatched', '0')} left to OpenSTA, {annotated} pins annotated")
    print(f"setup_slack_ns = {final['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {final['hold_slack_ns']:.4f}")
    print(f"drc_errors = {drc_errors}")
    print(f"lvs_errors = {lvs_count}")
    print(f"antenna_violations = {final['antenna_violations']}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"area_um2 = {final['area_um2']:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# flow bench: {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")


if __name__ == "__main__":
    main()
