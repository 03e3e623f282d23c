"""lithe-tile block measurements and the closed transistor loop, at one corner.

    python3 benches/blocks.py blocks    block benches, printing the figures their rows judge
    python3 benches/blocks.py loop      what the preset needs, then the whole transistor loop at N = 24

Under signoff the corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder from
$SIGNOFF_DIR; while designing, --corner picks a design-time header and the run folder is build/run/.
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ltsim  # noqa: E402
import measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff")

FREF = 50e6
RATIO = 24
TARGET = RATIO * FREF
WINDOW = {"vlo": 0.50, "v1": 0.57, "vmid": 0.85, "v2": 1.13, "vhi": 1.20}
RING_LOW, RING_HIGH = 600e6, 1200e6

# loop design point: fc = Icp R2 (K/f) fref / 2 pi
FC_TARGET = 1.8e6
R2_NOMINAL = 16e3
CODE_UNIT = 5e-6

# lock: phase error steady within 50 ps over the last 40 reference cycles, static error within
# the specification's 300 ps, and the output's mean frequency within 0.1 % of the target
LOCK_HOLD = 40
LOCK_RIPPLE = 50e-12
LOCK_STATIC = 300e-12
LOCK_FREQ = 1e-3

# two-run form: a fitted settling run, then the whole transistor deck started in lock with a
# reference phase step
REFINE_STEPS = 2
PWL_POINTS = 9
SETTLE_CYCLES = 125
ARM_TIME = 50e-9
LOOP_TRACES = ["ref", "fb", "out", "vctrl", "isupply"]


def integrate(values, time_axis):
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    return trapezoid(values, time_axis)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Corner:
    def __init__(self, corner, workdir):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = ltsim.corner_files(corner, self.workdir)

    def run(self, deck, params=None, name=None):
        name = name or Path(deck).stem
        return ltsim.run_deck(BENCHES / deck, self.workdir / name, params, self.header,
                              self.netlist, name=name)

    def path(self, deck, filename):
        return self.workdir / Path(deck).stem / filename


def ring_table(corner):
    figures = corner.run("ring_band.sp")
    table = measure.read_table(corner.path("ring_band.sp", "ring_table.txt"), 3)
    measure.band_curves(table)
    return table, figures


def pump_table(corner):
    figures = corner.run("cp_current.sp")
    table = measure.read_table(corner.path("cp_current.sp", "cp_table.txt"), 4)
    return table, figures


def pump_current(table, code, vctrl):
    """Mean of up and down current of one code, interpolated at vctrl."""
    rows = table[table[:, 0] == code]
    if rows.shape[0] < 2:
        raise measure.MeasureError(f"pump table has no rows for code {code}")
    rows = rows[np.argsort(rows[:, 1])]
    up = np.interp(vctrl, rows[:, 1], rows[:, 2])
    down = np.interp(vctrl, rows[:, 1], rows[:, 3])
    return 0.5 * (up + down)


def preset(ring, pump):
    """Band, lock voltage and pump code for N = 24 from this corner's measured tables."""
    band, vlock, gain = measure.pick_band(ring, TARGET, WINDOW["vmid"])
    unit = pump_current(pump, 1, vlock)
    code = round(2 * math.pi * FC_TARGET / (unit * R2_NOMINAL * gain * FREF))
    code = min(max(code, 1), 15)
    return {"band": band, "vlock": vlock, "gain": gain, "code": code,
            "icp": pump_current(pump, code, vlock)}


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


def measure_blocks(corner):
    ring, figures = ring_table(corner)
    emit("ring_fmin_mhz", ring[:, 2].min() / 1e6)
    emit("ring_fmax_mhz", ring[:, 2].max() / 1e6)
    emit("band_overlap_min_pct", measure.band_overlap_min_pct(ring, RING_LOW, RING_HIGH))
    if "ring_power_mw" in figures:
        emit("ring_power_mw", figures["ring_power_mw"])

    gains = []
    for band, (volts, freqs) in measure.band_curves(ring).items():
        gain = np.interp(WINDOW["vmid"], volts, np.gradient(freqs, volts)) / \
            np.interp(WINDOW["vmid"], volts, freqs)
        emit(f"ring_kf_b{band}", gain)
        gains.append(gain)
    emit("ring_kf_min", min(gains))
    emit("ring_kf_max", max(gains))

    delays = corner.run("mmd_delay.sp")
    per_ratio = [delays[f"mmd_delay_ps_N{n}"] for n in range(12, 25)]
    for ratio, delay in zip(range(12, 25), per_ratio):
        emit(f"mmd_delay_ps_N{ratio}", delay)
    emit("mmd_delay_spread_ps", measure.spread(per_ratio))
    emit("mmd_ratio_errors", delays["mmd_ratio_errors"])

    reload = corner.run("mmd_reload.sp")
    emit("mmd_bad_cycles", reload["mmd_bad_cycles"])
    emit("mmd_reload_cases", reload["mmd_reload_cases"])

    speed = corner.run("div_speed.sp")
    emit("div_fmax_mhz", speed["div_fmax_mhz"])
    fastest = ring[:, 2].max() / 1e6
    emit("presc16_margin", speed["presc16_fmax_mhz"] / fastest)

    pump, pump_figures = pump_table(corner)
    for code in range(1, 16):
        emit(f"cp_i_code{code}_ua", pump_current(pump, code, WINDOW["vmid"]) * 1e6)
    for name in ("cp_mismatch_max_pct", "cp_leak_na"):
        emit(name, pump_figures[name])

    pfd = corner.run("pfd_reset.sp")
    emit("pfd_min_pulse_ps", pfd["pfd_min_pulse_ps"])

    gate = corner.run("clkbuf_gate.sp")
    emit("out_min_pulse_pct", gate["out_min_pulse_pct"])
    emit("clkbuf_edge_ps", gate["clkbuf_edge_ps"])

    force = corner.run("bias_force.sp")
    emit("force_settle_us", force["force_settle_us"])


def phase_track(wave, vdd):
    """Reference edges and feedback-minus-reference phase error for every reference cycle."""
    level = vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], level)
    fb = measure.crossings(wave["time"], wave["fb"], level)
    ref_times, errors = measure.phase_errors(ref, fb, 1 / FREF)
    if ref_times.size < LOCK_HOLD + 2:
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


def judge_step(wave, vdd, step_cycle):
    """Transistor run started in lock with a reference phase step: count, correction, spur, power."""
    ref_times, errors = phase_track(wave, vdd)
    after = np.nonzero(ref_times > ref_times[0] + (step_cycle - 0.5) / FREF)[0]
    if after.size < LOCK_HOLD:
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

    start = ref_times[-LOCK_HOLD - 1]
    stop = ref_times[-1]
    out = measure.crossings(wave["time"], wave["out"], vdd / 2)
    window = out[(out >= start) & (out < stop)]
    if window.size < LOCK_HOLD:
        raise measure.MeasureError(f"only {window.size} output edges in the last {LOCK_HOLD} cycles")
    freq = measure.frequency(window)
    spur = measure.spur_dbc(window[: LOCK_HOLD * RATIO], FREF)

    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    current = integrate(wave["isupply"][inside], wave["time"][inside]) / (stop - start)
    count_right = abs(freq / TARGET - 1) <= LOCK_FREQ
    return {
        "held": bool(count_right and right_sign and converging and abs(final) <= LOCK_STATIC),
        "step_ps": step * 1e12,
        "final_error_ps": final * 1e12,
        "final_freq_mhz": freq / 1e6,
        "power_mw": abs(current) * vdd * 1e3,
        "spur_dbc": spur,
    }


def run_loop(corner, vdd, cycles, step_cycle):
    ring, _ = ring_table(corner)
    pump, _ = pump_table(corner)
    delays = corner.run("mmd_delay.sp")
    point = preset(ring, pump)
    emit("preset_band", point["band"])
    emit("preset_code", point["code"])

    # the table's seven points leave the curve's bend between them: measure the band at the predicted
    # lock voltage and step along the local slope twice, keeping both points for the fitted oscillator
    volts, freqs = measure.band_curves(ring)[point["band"]]
    extra = []
    vlock = point["vlock"]
    for attempt in range(REFINE_STEPS):
        params = {"vc": f"{vlock:.5f}"}
        params.update(bits(point["band"], 4, "bit"))
        found = corner.run("ring_point.sp", params, name=f"ring_point_{attempt}")["ring_freq_hz"]
        extra.append((vlock, found))
        vlock += (TARGET - found) / (point["gain"] * TARGET)
    curve = merge_points(volts, freqs, extra)
    point["vlock"] = vlock
    emit("preset_vctrl", vlock)
    emit("preset_error_pct", 100 * (extra[-1][1] / TARGET - 1))

    # settling run: transistor detector, pump, filter and bias around the fitted oscillator and divider
    params = {}
    for index, (volt, freq) in enumerate(curve):
        params[f"vv{index}"] = f"{volt:.5f}"
        params[f"fv{index}"] = f"{freq:.6g}"
    params.update({"tmmd": f"{delays[f'mmd_delay_ps_N{RATIO}'] * 1e-12:.4g}",
                   "vpre": f"{point['vlock']:.4f}", "tstop": f"{SETTLE_CYCLES / FREF:.4g}"})
    params.update(bits(point["code"], 4, "c"))
    corner.run("loop_settle.sp", params)
    settle = judge_settling(measure.read_wrdata(corner.path("loop_settle.sp", "settle_wave.txt"),
                                                ["ref", "fb", "vctrl", "c2", "phase"]), vdd)
    emit("settle_locked", 1 if settle["locked"] else 0)
    if not math.isnan(settle["lock_time_us"]):
        emit("lock_time_us", settle["lock_time_us"])
    emit("settle_static_error_ps", settle["static_error_ps"])

    # transistor run: the whole deck started in lock from the settled filter state
    params = {"vpre": f"{settle['vctrl']:.5f}", "vc2": f"{settle['c2']:.5f}"}
    params.update(bits(point["band"], 4, "b"))
    params.update(bits(point["code"], 4, "c"))
    params.update({"nstep": step_cycle, "tstop": f"{ARM_TIME + (cycles + 1.5) / FREF:.5g}"})
    corner.run("loop.sp", params)
    step = judge_step(measure.read_wrdata(corner.path("loop.sp", "loop_wave.txt"), LOOP_TRACES), vdd,
                      step_cycle)
    emit("step_ps", step["step_ps"])
    emit("step_final_error_ps", step["final_error_ps"])
    emit("final_freq_mhz", step["final_freq_mhz"])
    emit("power_mw", step["power_mw"])
    emit("spur_dbc", step["spur_dbc"])
    emit("locked", 1 if settle["locked"] and step["held"] else 0)


def main():
    parser = argparse.ArgumentParser(description="lithe-tile block and loop bench at one corner")
    parser.add_argument("mode", choices=("blocks", "loop"))
    parser.add_argument("--corner", default=None, help="design-time corner (tt, ss, ff)")
    parser.add_argument("--cycles", type=int, default=55, help="reference cycles of the transistor run")
    parser.add_argument("--step-cycle", type=int, default=10, help="cycle of the reference phase step")
    args = parser.parse_args()

    corner_name = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    if corner_name not in CORNERS and not os.environ.get("SIGNOFF_HEADER"):
        sys.exit(f"blocks: unknown corner '{corner_name}' (known: {', '.join(CORNERS)})")
    workdir = os.environ.get("SIGNOFF_DIR") or ltsim.ROOT / "build" / "run" / f"{args.mode}-{corner_name}"
    vdd = float(os.environ.get("SIGNOFF_VDD") or {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner_name])

    started = time.time()
    try:
        corner = Corner(args.corner, workdir)
        if args.mode == "blocks":
            measure_blocks(corner)
        else:
            run_loop(corner, vdd, args.cycles, args.step_cycle)
    except (ltsim.SimError, measure.MeasureError, KeyError) as error:
        sys.exit(f"blocks: {args.mode} failed at {corner_name}: {error}")
    finally:
        print(f"# {args.mode} at {corner_name}: {time.time() - started:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    main()
