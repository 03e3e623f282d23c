"""Block benches, tables, model and budget at one corner, the long block sweeps, and the closed transistor
loop."""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import header  # noqa: E402
import loop_logic  # noqa: E402
import ltsim  # noqa: E402
import measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
CORNERS = {name: corner[1] for name, corner in header.CORNERS.items()}

FREF = 50e6
RATIO = 24
TARGET = RATIO * FREF
RATIOS = range(12, 25)
RING_LOW, RING_HIGH = 600e6, 1200e6
TAPS = ("vlo", "v1", "vmid", "v2", "vhi")

# lock: phase error steady within 50 ps over the last 40 reference cycles, static error within
# the specification's 300 ps, and the output's mean frequency within 0.1 % of the target
LOCK_HOLD = 40
LOCK_RIPPLE = 50e-12
LOCK_STATIC = 300e-12
LOCK_FREQ = 1e-3

# two-run form: a fitted settling run, then the whole transistor deck started in lock with a
# reference phase step. the step response peaks 9 to 13 cycles after the step and then decays with the
# filter zero's time constant (R2 C2, about 21 cycles), so 30 cycles after the step hold the peak and one
# time constant of the tail for the agreement, the lock and the power. where the spur binds, 45 cycles
# follow the step, so that the spur is taken over the last 40
AGREE_CYCLES = 30
SPUR_CORNERS = ("ss",)
POWER_HOLD = 20
REFINE_STEPS = 2
PWL_POINTS = 9
SETTLE_CYCLES = 125
STEP_PS = 200
PRESTEP_CYCLES = 5
LOOP_TRACES = ["ref", "fb", "out", "vctrl", "isupply", "locked", "irq"]

# lt_ctrl releases the pump on the first reference edge and qualifies lock on a clean 16-cycle count window,
# about 23 cycles later, and judges the next window about 23 cycles after that. the run lasts at least 47
# cycles from the first reference edge, so that the flag is held over one whole window inside it
LOGIC_CYCLES = 47

# the arm is the divider's first regular edge, 16 to 19 ns into the transistor run, and the run ends cycles + 3
# reference cycles and the step after the latest arm allowed here. a later arm would lose the last cycle, which
# is refused
ARM_LATEST = 21e-9

# the transistor run's phase error over the cycles before the step is printed as its span (prestep_drift_ps). a
# start off its own steady state carries into the step response, whose difference from the model's is bound at
# 20 % of the 200 ps step (40 ps), and a quarter of that, 10 ps, is the aim for the start. the span gates nothing
# yet: with the preset on the whole core's ring, the run at tt still starts about 16 ps away from its own static
# phase error, which differs from the settling run's
PRESTEP_LIMIT = 10e-12

# the whole core's ring runs 0.03 to 0.05 % faster than the single points at the same voltage, because its time
# steps are cut by the truncation error of other nodes, not by the 16 ps limit. the core point runs the transistor
# run's start with the filter held, because the pump's turn-on and the ring's bias filter let go move the ring by
# 0.006 and 0.011 %, and counts one divider cycle from the first output edge after the pump is enabled
CORE_COUNT_DELAY = 1e-9

# the transistor run's operating point starts from the core point's: every node of the core that the core
# point's log gives, less the nodes that the deck sets by .ic
NODESET = "loop_nodeset.sp"
HELD_NODES = {"xcore.vctrl", "xcore.cpo", "xcore.xlpf.c2", "xcore.up", "xcore.dn"}

# decks and model cases run two at a time, each on one thread. the blocks bench runs the decks whose tables
# the model reads, then the model and budget; the sweeps bench runs the long sweeps that no table needs
JOBS = int(os.environ.get("LT_BENCH_JOBS", "2"))
TABLE_DECKS = ("ring_band.sp", "mmd_delay.sp", "phwin.sp", "cp_current.sp", "vwin.sp", "pfd_reset.sp",
               "bias_force.sp", "lpf_ac.sp")
SWEEP_DECKS = ("div_speed.sp", "mmd_reload.sp", "clkbuf_gate.sp", "postdiv_select.sp")

# figures that bind at some corners only, or at none (the ring's drift, the bank's settling check of design
# review D6): elsewhere they run with --all-figures ('make reported'), outside CI
JITTER_CORNERS = ("ss",)


def integrate(values, time_axis):
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    return trapezoid(values, time_axis)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def window_points(taps):
    """Seven control voltages over the window: the taps and the midpoints beside vmid."""
    return [taps["vlo"], taps["v1"], (taps["v1"] + taps["vmid"]) / 2, taps["vmid"],
            (taps["vmid"] + taps["v2"]) / 2, taps["v2"], taps["vhi"]]


class Corner:
    def __init__(self, corner, workdir, vdd, name=None):
        self.name = name or corner or "tt"
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = ltsim.corner_files(corner, self.workdir)
        self.vdd = vdd
        self.tables = self.workdir / "tables"

    def run(self, deck, params=None, name=None, figures=True):
        name = name or Path(deck).stem
        return ltsim.run_deck(BENCHES / deck, self.workdir / name, params, self.header,
                              self.netlist, name=name, figures=figures)

    def path(self, deck, filename):
        return self.workdir / Path(deck).stem / filename

    def tool(self, command, name):
        """Run a project script and return its figures; a non-zero exit is a failure."""
        log = self.workdir / f"{name}.log"
        errors = self.workdir / f"{name}.err"
        started = time.time()
        with open(log, "w") as out, open(errors, "w") as err:
            process = subprocess.Popen([sys.executable] + command, cwd=ROOT, stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        print(f"# {name}: {time.time() - started:.1f} s wall, {usage.ru_utime + usage.ru_stime:.1f} s CPU",
              file=sys.stderr)
        stdout, stderr = log.read_text(), errors.read_text()
        if code != 0:
            tail = (stderr.strip() or stdout.strip()).splitlines()[-1:] or ["no output"]
            raise measure.MeasureError(f"{name} exited {code}: {tail[0]} (see {log} and {errors})")
        return ltsim.parse_figures(stdout)


def bias_taps(corner):
    figures = corner.run("bias_start.sp")
    return {tap: figures[f"{tap}_v"] for tap in TAPS}, figures


def pump_current(table, code, vctrl):
    """Mean of up and down current of one code, interpolated at vctrl."""
    rows = table[table[:, 0] == code]
    if rows.shape[0] < 2:
        raise measure.MeasureError(f"pump table has no rows for code {code}")
    rows = rows[np.argsort(rows[:, 1])]
    up = np.interp(vctrl, rows[:, 1], rows[:, 2])
    down = np.interp(vctrl, rows[:, 1], rows[:, 3])
    return 0.5 * (up + down)


def merge_points(volts, freqs, extra):
    """Band curve with measured points added: PWL_POINTS pairs, sorted, strictly rising in voltage."""
    points = sorted(list(zip(volts, freqs)) + list(extra))
    kept = [points[0]]
    for volt, freq in points[1:]:
        if volt - kept[-1][0] > 1e-4:
            kept.append((volt, freq))
    while len(kept) < PWL_POINTS:
        volt, freq = kept[-1]
        kept.append((volt + 0.01, freq))
    if len(kept) > PWL_POINTS:
        raise measure.MeasureError(f"band curve has {len(kept)} points, more than {PWL_POINTS}")
    return kept


def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def write_table(path, header, rows):
    lines = [f"# {header}"] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_tables(folder, ring, pump, delays, scalars):
    """The block tables that the models and the budget read (doc/tables.md)."""
    folder.mkdir(parents=True, exist_ok=True)
    ring = ring[np.lexsort((ring[:, 1], ring[:, 0]))]
    write_table(folder / "ring.txt", "band vctrl freq", ring)
    if pump is not None:
        pump = pump[np.lexsort((pump[:, 1], pump[:, 0]))]
        write_table(folder / "pump.txt", "code vctrl iup idn", np.abs(pump))
    write_table(folder / "divider.txt", "n delay", [(n, delays[n]) for n in sorted(delays)])
    (folder / "scalars.txt").write_text(
        "# name value\n" + "".join(f"{name} {value:.9g}\n" for name, value in scalars.items()))


def measure_tables(corner, faults, results, taps, bias):
    """Figures of the decks whose tables the model reads, and the tables themselves."""
    ring_figures = results["ring_band.sp"]
    ring = measure.read_table(corner.path("ring_band.sp", "ring_table.txt"), 3)
    if ring_figures.get("ring_failed_points", 0) != 0:
        faults.append(f"ring_band: {ring_figures['ring_failed_points']:g} points did not oscillate")
    curves = measure.band_curves(ring)
    emit("ring_fmin_mhz", ring[:, 2].min() / 1e6)
    emit("ring_fmax_mhz", ring[:, 2].max() / 1e6)
    emit("band_overlap_min_pct", measure.band_overlap_min_pct(ring, RING_LOW, RING_HIGH))
    if "ring_power_mw" in ring_figures:
        emit("ring_power_mw", ring_figures["ring_power_mw"])
    gains = []
    for band, (volts, freqs) in curves.items():
        gain = np.interp(taps["vmid"], volts, np.gradient(freqs, volts)) / \
            np.interp(taps["vmid"], volts, freqs)
        gains.append(gain)
    emit("ring_kf_min", min(gains))
    emit("ring_kf_max", max(gains))
    emit("ring_kf_window_min", ring_figures["ring_kf_window_min"])
    band0 = curves[0]
    emit("ring_band0_v2_mhz", np.interp(taps["v2"], *band0) / 1e6)

    delays = results["mmd_delay.sp"]
    per_ratio = {n: delays[f"mmd_delay_ps_N{n}"] * 1e-12 for n in RATIOS}
    emit("mmd_delay_spread_ps", measure.spread(per_ratio.values()) * 1e12)
    emit("mmd_ratio_errors", delays["mmd_ratio_errors"])
    if delays["mmd_ratio_errors"] != 0:
        faults.append(f"mmd_delay: {delays['mmd_ratio_errors']:g} division cycles at a wrong ratio")

    pump_figures = results["cp_current.sp"]
    pump = measure.read_table(corner.path("cp_current.sp", "cp_table.txt"), 4)
    for code in (1, 8, 15):
        emit(f"cp_i_code{code}_ua", pump_current(pump, code, taps["vmid"]) * 1e6)
    for name in ("cp_mismatch_max_pct", "cp_leak_na"):
        emit(name, pump_figures[name])

    pfd = results["pfd_reset.sp"]
    emit("pfd_min_pulse_ps", pfd["pfd_min_pulse_ps"])

    lpf = results["lpf_ac.sp"]
    for name in ("lpf_zero_khz", "lpf_pole3_mhz", "lpf_ctot_pf", "lpf_frc_ohm"):
        emit(name, lpf[name])

    window = results["vwin.sp"]
    for name in ("vwin_err_mv", "vwin_delay_ns", "vwin_power_uw"):
        emit(name, window[name])

    phase_window = results["phwin.sp"]
    for name in ("phwin_threshold_ns", "phwin_slip_cycles", "phwin_false_flags", "phwin_slip_missed",
                 "phwin_unstable"):
        emit(name, phase_window[name])
    if phase_window["phwin_threshold_ns"] < 0:
        faults.append("phwin: the narrowest pulse of the sweep already flagged a slip")
    for name, what in (("phwin_false_flags", "slip flags with the loop aligned"),
                       ("phwin_slip_missed", "cycles of 1.6 ns or more left unflagged"),
                       ("phwin_unstable", "slip changes inside the sampling window")):
        if phase_window[name] != 0:
            faults.append(f"phwin: {phase_window[name]:g} {what}")

    force = results["bias_force.sp"]
    emit("force_settle_us", force["force_settle_us"])

    scalars = {"vdd": corner.vdd}
    scalars.update(taps)
    for tap in ("vlo", "v1", "v2", "vhi"):
        scalars[f"thr_{tap}"] = window[f"vwin_thr_{tap}_v"]
    scalars["pfd_reset"] = pfd["pfd_min_pulse_ps"] * 1e-12
    scalars["phwin_threshold"] = phase_window["phwin_threshold_ns"] * 1e-9
    for element in ("r2_ohm", "c2_f", "c1_f", "r3_ohm", "c3_f"):
        scalars[element.split("_")[0]] = lpf[f"lpf_{element}"]
    scalars["force_settle"] = force["force_settle_us"] * 1e-6
    scalars["bias_settle"] = bias["bias_settle_us"] * 1e-6
    write_tables(corner.tables, ring, pump, per_ratio, scalars)


def report_sweeps(faults, results, ring_fmax):
    """Figures of the long sweeps, which no table needs."""
    reload = results["mmd_reload.sp"]
    emit("mmd_bad_cycles", reload["mmd_bad_cycles"])
    emit("mmd_reload_cases", reload["mmd_reload_cases"])

    speed = results["div_speed.sp"]
    for name, value in speed.items():
        if name.endswith("_fmax_mhz") and name != "presc16_fmax_mhz":
            emit(name, value)
    emit("presc16_margin", speed["presc16_fmax_mhz"] / (ring_fmax / 1e6))
    emit("div_ratio_errors_below_fmax", speed["div_ratio_errors_below_fmax"])
    if speed["div_ratio_errors_below_fmax"] != 0:
        faults.append(f"div_speed: {speed['div_ratio_errors_below_fmax']:g} wrong periods below fmax")

    # the narrowest output pulse, gated and ungated or at a select step
    gate = results["clkbuf_gate.sp"]
    select = results["postdiv_select.sp"]
    emit("out_min_pulse_pct", min(gate["out_min_pulse_pct"], select["select_min_pulse_pct"]))
    emit("gate_min_pulse_pct", gate["out_min_pulse_pct"])
    emit("clkbuf_edge_ps", gate["clkbuf_edge_ps"])
    for name in ("select_min_pulse_pct", "select_steps", "select_first_settle_ps", "select_wrong_steps",
                 "select_runts", "select_uncovered"):
        emit(name, select[name])
    for name, what in (("select_wrong_steps", "select steps with a wrong ratio after them"),
                       ("select_runts", "output runts at select steps"),
                       ("select_uncovered", "select sweeps that miss a side of the aperture")):
        if select[name] != 0:
            faults.append(f"postdiv_select: {select[name]:g} {what}")


def run_blocks(corner, faults, every):
    """Table decks, then the model and budget on the tables."""
    taps, bias = bias_taps(corner)
    for name in ("bias_settle_us", "ibias_ua", "iref_ua", "iref_r2_v", "bias_power_mw", "frc_r_kohm"):
        emit(name, bias[name])
    extra = ("ring_drift.sp",) if every else ()
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {deck: pool.submit(corner.run, deck) for deck in TABLE_DECKS + extra}
        measure_tables(corner, faults, {deck: runs[deck].result() for deck in TABLE_DECKS}, taps, bias)
        if every:
            emit("ring_drift_pct", runs["ring_drift.sp"].result()["ring_drift_pct"])
    run_model_and_budget(corner, every)


def run_sweeps(corner, faults):
    """The long sweeps, with the fastest band's top for the prescaler's margin: band 0 at vhi."""
    taps, _ = bias_taps(corner)
    with ThreadPoolExecutor(JOBS) as pool:
        top = pool.submit(ring_point, corner, 0, taps["vhi"], "ring_top", 1.5e9)
        runs = {deck: pool.submit(corner.run, deck) for deck in SWEEP_DECKS}
        ring_fmax = top.result()
        emit("ring_top_mhz", ring_fmax / 1e6)
        report_sweeps(faults, {deck: runs[deck].result() for deck in SWEEP_DECKS}, ring_fmax)


def run_model_and_budget(corner, every):
    """The model's cases and calibration sweep, then the loop budget and the jitter estimate on them."""
    model = ["model/run.py", str(corner.tables), str(corner.workdir / "model"), "--jobs", str(JOBS)]
    for name, value in corner.tool(model, "model").items():
        emit(name, value)
    for name, value in corner.tool(["budget/loop.py", str(corner.tables)], "budget_loop").items():
        emit(name, value)
    if not every and corner.name not in JITTER_CORNERS:
        return
    jitter = ["budget/jitter.py", str(corner.tables), "--header", str(corner.header),
              "--netlist", str(corner.netlist), "--workdir", str(corner.workdir / "jitter")]
    for name, value in corner.tool(jitter, "budget_jitter").items():
        emit(name, value)


def phase_track(wave, vdd, least=LOCK_HOLD + 2):
    """Reference edges and feedback-minus-reference phase error for every reference cycle."""
    level = vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], level)
    fb = measure.crossings(wave["time"], wave["fb"], level)
    ref_times, errors = measure.phase_errors(ref, fb, 1 / FREF)
    if ref_times.size < least:
        raise measure.MeasureError(f"only {ref_times.size} reference cycles with a feedback edge")
    return ref_times, errors


def judge_settling(wave, vdd):
    """Settling run: lock, lock time and static error from the phase error of every cycle."""
    ref_times, errors = phase_track(wave, vdd)
    final = float(np.mean(errors[-LOCK_HOLD:]))
    settled, lock_at = measure.lock_time(ref_times, errors - final, LOCK_RIPPLE, LOCK_HOLD)
    cycles = (wave["phase"][-1] - np.interp(ref_times[-LOCK_HOLD - 1], wave["time"], wave["phase"]))
    freq = cycles / (wave["time"][-1] - ref_times[-LOCK_HOLD - 1])
    locked = settled and abs(final) <= LOCK_STATIC and abs(freq / TARGET - 1) <= LOCK_FREQ
    return {
        "locked": locked,
        "lock_time_us": (lock_at - ref_times[0]) * 1e6 if settled else math.nan,
        "static_error_ps": final * 1e12,
        "vctrl": float(wave["vctrl"][-1]),
        "c2": float(wave["c2"][-1]),
    }


def judge_step(wave, vdd, step_cycle, hold, spur=True):
    """Transistor run started in lock with a reference phase step: count, correction, power over the last
    `hold` cycles, and the spur over them if asked."""
    ref_times, errors = phase_track(wave, vdd, hold + 2)
    after = np.nonzero(ref_times > ref_times[0] + (step_cycle - 0.5) / FREF)[0]
    if after.size < hold:
        raise measure.MeasureError(f"only {after.size} cycles after the phase step")
    before = errors[: after[0]]
    if before.size < 4:
        raise measure.MeasureError(f"only {before.size} cycles before the phase step")
    hit = errors[after[0]]
    final = errors[-1]
    step = hit - before[-1]
    # the correction is the change of the error's slope at the step, so that a drift already under
    # way before the step does not hide or fake it
    first = after[0]
    slope_before = (errors[first - 1] - errors[first - 4]) / 3
    slope_after = (errors[first + 3] - hit) / 3
    right_sign = np.sign(slope_after - slope_before) == -np.sign(step)
    converging = abs(final) < abs(hit)

    start = ref_times[-hold - 1]
    stop = ref_times[-1]
    out = measure.crossings(wave["time"], wave["out"], vdd / 2)
    window = out[(out >= start) & (out < stop)]
    if window.size < hold:
        raise measure.MeasureError(f"only {window.size} output edges in the last {hold} cycles")
    freq = measure.frequency(window)
    spur_dbc = measure.spur_dbc(window[: hold * RATIO], FREF) if spur else None

    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    current = integrate(wave["isupply"][inside], wave["time"][inside]) / (stop - start)
    count_right = abs(freq / TARGET - 1) <= LOCK_FREQ
    span = prestep_drift(before)
    return {
        "held": bool(count_right and right_sign and converging and abs(final) <= LOCK_STATIC),
        "start_held": span <= PRESTEP_LIMIT,
        "cycles": int(ref_times.size),
        "step_ps": step * 1e12,
        "final_error_ps": final * 1e12,
        "final_freq_mhz": freq / 1e6,
        "power_mw": abs(current) * vdd * 1e3,
        "spur_dbc": spur_dbc,
        "drift_ps_per_cycle": float(np.mean(np.diff(before))) * 1e12,
        "prestep_drift_ps": span * 1e12,
        "errors": errors[:],
        "first": int(first),
    }


def prestep_drift(errors):
    """Span of the phase error over the cycles before the step: the largest difference of any two."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"no drift from {errors.size} phase errors before the step")
    return float(np.max(errors) - np.min(errors))


def model_error_pct(transistor, model, step, before=PRESTEP_CYCLES):
    """Largest per-cycle difference of the step responses, as a share of the step.

    Each run's response is its phase error less its own mean over the cycles just before the step, so a
    static error (its own row) is not counted as a difference in the response. Both arrays start
    `before` cycles ahead of the step.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size <= before or model.size < transistor.size:
        raise measure.MeasureError(f"model gives {model.size} cycles around the step, transistors "
                                   f"{transistor.size}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))) or step == 0:
        raise measure.MeasureError("phase errors must be finite and the step non-zero")
    level = (np.mean(transistor[:before]), np.mean(model[:before])) if before else (0.0, 0.0)
    transistor = transistor[before:] - level[0]
    model = model[before: before + transistor.size] - level[1]
    return float(np.max(np.abs(model - transistor)) / abs(step) * 100)


def operating_point(log):
    """Node voltages of the core from the initial transient solution that ngspice prints in a run's log."""
    lines = Path(log).read_text(errors="replace").splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise measure.MeasureError(f"{log}: no initial transient solution") from None
    nodes = {}
    for line in lines[start + 1:]:
        parts = line.split()
        if len(parts) == 2 and parts[0].startswith("xcore.") and measure_number(parts[1]):
            if "#" not in parts[0] and parts[0] not in HELD_NODES:
                nodes[parts[0]] = float(parts[1])
        elif nodes and len(parts) != 2:
            break
    if not nodes:
        raise measure.MeasureError(f"{log}: no node of the core in the initial transient solution")
    return nodes


def measure_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def write_nodeset(folder, nodes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NODESET).write_text("* operating point guess\n" + "".join(
        f".nodeset v({name})={value:.9g}\n" for name, value in nodes.items()))


def core_point(corner, band, code, counts, vctrl, name):
    """Ring frequency in the whole transistor deck with the filter held at vctrl, after the start that the
    transistor run has (the arm, the bias filter let go, the pump enabled), and the deck's operating point."""
    folder = corner.workdir / name
    loop_logic.build(folder, band, code, RATIO, counts)
    write_nodeset(folder, {})
    params = {"vpre": f"{vctrl:.5f}", "vc2": f"{vctrl:.5f}", "free": 0,
              "tstop": f"{ARM_LATEST + 1 / FREF + CORE_COUNT_DELAY + (RATIO + 3) / TARGET:.4g}"}
    params.update(bits(band, 4, "b"))
    params.update(bits(code, 4, "c"))
    corner.run("loop.sp", params, name=name, figures=False)
    wave = measure.read_wrdata(folder / "loop_wave.txt", LOOP_TRACES)
    ref = measure.crossings(wave["time"], wave["ref"], corner.vdd / 2)
    if ref.size == 0:
        raise measure.MeasureError(f"{name}: no reference edge, so the pump was never enabled")
    start = ref[0] + CORE_COUNT_DELAY
    edges = measure.crossings(wave["time"], wave["out"], corner.vdd / 2)
    edges = edges[edges >= start]
    if edges.size <= RATIO:
        raise measure.MeasureError(f"{name}: only {edges.size} output edges after "
                                   f"{start * 1e9:.1f} ns in band {band} at {vctrl:.4f} V")
    return RATIO / (edges[RATIO] - edges[0]), operating_point(folder / f"{name}.log")


def ring_point(corner, band, vctrl, name, guess=400e6):
    """Ring frequency at one point, run for about 24 periods at the guessed frequency after 8 ns."""
    params = {"vc": f"{vctrl:.5f}", "tstop": f"{8e-9 + 24 / guess:.4g}"}
    params.update(bits(band, 4, "bit"))
    figures = corner.run("loop_point.sp", params, name=name)
    if "ring_freq_hz" not in figures:
        raise measure.MeasureError(f"{name}: the ring did not oscillate in band {band} at {vctrl:.3f} V")
    return figures["ring_freq_hz"]


def preset_band(corner, vmid):
    """Band that lt_search keeps, by a binary search on single points, and its frequency at vmid: of the last
    band that reaches the target at vmid and the next slower one, the slower where the target lies within 0.4
    of the step between them from its frequency."""
    band = 0
    found = {}
    for bit in (8, 4, 2, 1):
        trial = band | bit
        found[trial] = ring_point(corner, trial, vmid, f"search_b{trial}", 0.8 * TARGET)
        if found[trial] >= TARGET:
            band = trial
    for neighbour in (band, band + 1):
        if neighbour <= 15 and neighbour not in found:
            found[neighbour] = ring_point(corner, neighbour, vmid, f"search_b{neighbour}", 0.8 * TARGET)
    if band + 1 in found and found[band] >= TARGET and \
            3 * (TARGET - found[band + 1]) < 2 * (found[band] - TARGET):
        band = band + 1
    return band, found[band]


def window_row(corner, pool, band, taps, at_vmid):
    """The band's row of the window table: its frequency at the seven points where the blocks bench
    measures every band, here by single points at the transistor deck's step. The point at vmid is the
    band search's own, the same deck with the same parameters."""
    volts = window_points(taps)
    runs = [None if volt == taps["vmid"] else
            pool.submit(ring_point, corner, band, volt, f"window_{index}", 0.8 * TARGET)
            for index, volt in enumerate(volts)]
    return np.array(volts), np.array([at_vmid if run is None else run.result() for run in runs])


def run_loop(corner, step_cycle, after_step=None):
    spur = corner.name in SPUR_CORNERS
    hold = LOCK_HOLD if spur else POWER_HOLD
    after_step = after_step or (LOCK_HOLD + PRESTEP_CYCLES if spur else AGREE_CYCLES)
    cycles = max(step_cycle + after_step, LOGIC_CYCLES)
    taps, _ = bias_taps(corner)
    band, at_vmid = preset_band(corner, taps["vmid"])
    with ThreadPoolExecutor(JOBS) as pool:
        delay_run = pool.submit(corner.run, "mmd_delay.sp", {"only": RATIO})
        pfd_run = pool.submit(corner.run, "pfd_reset.sp", {"tstop": "40n"})
        lpf_run = pool.submit(corner.run, "lpf_ac.sp")
        volts, freqs = window_row(corner, pool, band, taps, at_vmid)
        delay_figures, pfd, lpf = delay_run.result(), pfd_run.result(), lpf_run.result()
    if min(freqs) <= 0 or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError(f"band {band} curve does not rise with vctrl: {freqs}")
    if not freqs[0] <= TARGET <= freqs[-1]:
        raise measure.MeasureError(f"band {band} does not reach {TARGET / 1e6:g} MHz over the window")
    delay = delay_figures[f"mmd_delay_ps_N{RATIO}"] * 1e-12

    # the step model's tables: the band's window row as the blocks bench writes it, and the code that
    # lt_trim gives on it (design review D15). the pump's table holds that code alone, which is all that the
    # step model reads, so it is written after the trim
    scalars = {"vdd": corner.vdd}
    scalars.update(taps)
    scalars["pfd_reset"] = pfd["pfd_min_pulse_ps"] * 1e-12
    for element in ("r2_ohm", "c2_f", "c1_f", "r3_ohm", "c3_f"):
        scalars[element.split("_")[0]] = lpf[f"lpf_{element}"]
    tables = corner.workdir / "step_tables"
    ring_rows = np.column_stack([np.full(len(volts), band), volts, freqs])
    write_tables(tables, ring_rows, None, {RATIO: delay}, scalars)
    trim = corner.tool(["model/run.py", str(tables), str(corner.workdir / "model_trim"), "--trim",
                        "--band", str(band), "--n", str(RATIO), "--simulator", "icarus"], "model_trim")
    code = int(trim["trim_code"])
    counts = [int(trim[f"trim_count_{tap}"]) for tap in ("v1", "mid", "v2")]
    model_vlock = float(np.interp(TARGET, freqs, volts))
    emit("preset_band", band)
    emit("preset_code", code)
    emit("model_vlock", model_vlock)

    # the transistors start in lock: the seven points leave the curve's bend between them, so measure the
    # band at the predicted lock voltage at the transistor deck's step and move along the local slope twice.
    # the whole core at the first point gives the ratio by which the band's points are scaled, so that the
    # settling run hands over the whole core's own lock
    vlock = model_vlock
    segment = min(max(np.searchsorted(volts, vlock), 1), len(volts) - 1)
    gain = (freqs[segment] - freqs[segment - 1]) / (volts[segment] - volts[segment - 1]) / TARGET
    extra = []
    with ThreadPoolExecutor(JOBS) as pool:
        core_run = pool.submit(core_point, corner, band, code, counts, vlock, "core_point")
        point_run = pool.submit(ring_point, corner, band, vlock, "ring_point_0", TARGET)
        pump_run = pool.submit(corner.run, "cp_current.sp", {"only": code})
        found, (core, core_op), pump_figures = point_run.result(), core_run.result(), pump_run.result()
    pump = measure.read_table(corner.path("cp_current.sp", "cp_table.txt"), 4)
    if set(pump[:, 0]) != {code}:
        raise measure.MeasureError(f"the pump table holds codes {sorted(set(pump[:, 0]))}, not {code} alone")
    write_tables(tables, ring_rows, pump, {RATIO: delay}, scalars)
    emit("cp_mismatch_code_pct", pump_figures["cp_mismatch_max_pct"])
    ratio = core / found
    goal = TARGET / ratio
    for attempt in range(REFINE_STEPS):
        if attempt:
            found = ring_point(corner, band, vlock, f"ring_point_{attempt}", TARGET)
        extra.append((vlock, found))
        vlock += (goal - found) / (gain * TARGET)
    curve = merge_points(volts, freqs * ratio, [(volt, freq * ratio) for volt, freq in extra])
    emit("core_offset_pct", 100 * (ratio - 1))
    emit("preset_vctrl", vlock)
    emit("preset_error_pct", 100 * (extra[-1][1] / goal - 1))

    # settling run: transistor detector, pump, filter and bias around the fitted oscillator and divider
    params = {}
    for index, (volt, freq) in enumerate(curve):
        params[f"vv{index}"] = f"{volt:.5f}"
        params[f"fv{index}"] = f"{freq:.6g}"
    params.update({"tmmd": f"{delay:.4g}", "vpre": f"{vlock:.4f}",
                   "tstop": f"{SETTLE_CYCLES / FREF:.4g}"})
    params.update(bits(code, 4, "c"))
    corner.run("loop_settle.sp", params, figures=False)
    settle = judge_settling(measure.read_wrdata(corner.path("loop_settle.sp", "settle_wave.txt"),
                                                ["ref", "fb", "vctrl", "c2", "phase"]), corner.vdd)
    emit("settle_locked", 1 if settle["locked"] else 0)
    if not math.isnan(settle["lock_time_us"]):
        emit("lock_time_us", settle["lock_time_us"])
    emit("settle_static_error_ps", settle["static_error_ps"])

    # transistor run: the whole deck started in lock from the settled filter state, with lt_ctrl in it
    # started up on the same calibration counts, from the core point's operating point
    params = {"vpre": f"{settle['vctrl']:.5f}", "vc2": f"{settle['c2']:.5f}",
              "dstep": f"{STEP_PS}p", "dpre": f"{-settle['static_error_ps']:.2f}p"}
    params.update(bits(band, 4, "b"))
    params.update(bits(code, 4, "c"))
    params.update({"nstep": step_cycle,
                   "tstop": f"{ARM_LATEST + (cycles + 3) / FREF + STEP_PS * 1e-12:.5g}"})
    loop_logic.build(corner.workdir / "loop", band, code, RATIO, counts)
    write_nodeset(corner.workdir / "loop", core_op)
    corner.run("loop.sp", params, figures=False)
    wave = measure.read_wrdata(corner.path("loop.sp", "loop_wave.txt"), LOOP_TRACES)
    step = judge_step(wave, corner.vdd, step_cycle, hold, spur)
    if step["cycles"] != cycles + 3:
        raise measure.MeasureError(f"the transistor run has {step['cycles']} reference cycles where "
                                   f"{cycles + 3} are read (an arm after {ARM_LATEST * 1e9:g} ns)")
    ref_first = measure.crossings(wave["time"], wave["ref"], corner.vdd / 2)[0]
    logic = loop_logic.judge(corner.workdir / "loop", wave, corner.vdd, band, code, RATIO, ref_first, FREF)
    for problem in logic["problems"]:
        print(f"# loop logic: {problem}", file=sys.stderr)
    emit("step_ps", step["step_ps"])
    emit("step_final_error_ps", step["final_error_ps"])
    emit("start_drift_ps_per_cycle", step["drift_ps_per_cycle"])
    emit("prestep_drift_ps", step["prestep_drift_ps"])
    emit("final_freq_mhz", step["final_freq_mhz"])
    emit("power_mw", step["power_mw"])
    if spur:
        emit("spur_dbc", step["spur_dbc"])
    if not math.isnan(logic["lock_cycles"]):
        emit("logic_lock_cycles", logic["lock_cycles"])
    emit("logic_lock_held_cycles", logic["held_cycles"])
    emit("logic_locked", 1 if logic["held"] else 0)
    emit("locked", 1 if settle["locked"] and step["held"] and logic["held"] else 0)

    # the model on the step tables, in lock at its own lock voltage on the window row, with the same step
    after = len(step["errors"]) - step["first"]
    out = corner.workdir / "model_step"
    corner.tool(["model/run.py", str(tables), str(out), "--step", "--band", str(band), "--code", str(code),
                 "--vctrl", f"{model_vlock:.5f}", "--vc2", f"{model_vlock:.5f}",
                 "--dstep", f"{STEP_PS * 1e-12:g}", "--nstep", str(step_cycle),
                 "--cycles", str(step_cycle + after), "--simulator", "icarus"], "model_step")
    model = measure.read_table(out / "step.txt", 3)
    model_errors = model[step_cycle - PRESTEP_CYCLES: step_cycle + after, 1]
    emit("model_error_pct", model_error_pct(step["errors"][step["first"] - PRESTEP_CYCLES:], model_errors,
                                            step["step_ps"] * 1e-12))


def main():
    parser = argparse.ArgumentParser(description="lithe-tile block and loop bench at one corner")
    parser.add_argument("mode", choices=("blocks", "sweeps", "loop"))
    parser.add_argument("--corner", default=None,
                        help=f"design-time corner ({', '.join(CORNERS)})")
    parser.add_argument("--after-step", type=int, default=None,
                        help="reference cycles of the transistor run after the step (default: 45 where the "
                             "spur binds, else 30; the run lasts at least 47 cycles for the logic's lock)")
    parser.add_argument("--step-cycle", type=int, default=10, help="cycle of the reference phase step")
    parser.add_argument("--all-figures", action="store_true",
                        help="also the jitter estimate and the drift run at corners where they bind nothing")
    args = parser.parse_args()

    corner_name = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    if corner_name not in CORNERS and not os.environ.get("SIGNOFF_HEADER"):
        sys.exit(f"blocks: unknown corner '{corner_name}' (known: {', '.join(CORNERS)})")
    workdir = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"{args.mode}-{corner_name}"
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[corner_name])

    started = time.time()
    faults = []
    try:
        corner = Corner(args.corner, workdir, vdd, corner_name)
        if args.mode == "blocks":
            run_blocks(corner, faults, args.all_figures)
        elif args.mode == "sweeps":
            run_sweeps(corner, faults)
        else:
            run_loop(corner, args.step_cycle, args.after_step)
    except (ltsim.SimError, measure.MeasureError, KeyError) as error:
        faults.append(str(error))
    finally:
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        print(f"# {args.mode} at {corner_name}: {time.time() - started:.0f} s wall, {cpu:.0f} s CPU",
              file=sys.stderr)
    if faults:
        sys.exit(f"blocks: {args.mode} failed at {corner_name}: " + "; ".join(faults))


if __name__ == "__main__":
    main()
