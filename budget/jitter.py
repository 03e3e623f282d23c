#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import ltsim  # noqa: E402
import tables  # noqa: E402
from tables import TableError  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"
BOLTZMANN = 1.380649e-23
RATIO = 24
BAND = (10e3, 25e6)
GRID_POINTS = 400

# impulse sensitivity run: kicks of 0.5 fC, two periods apart, and a rerun with the measured period if
# the kicks bunch in phase because the table's period was off
KICKS = 20
KICK_SPACING = 2  # leaves one period of both edges after KICK_SETTLE
KICK_CHARGE = 0.5e-15
KICK_CENTRE = 6e-12
KICK_SETTLE = 1.0  # one period on, a kick's shift is within the 1 to 2 fs scatter of single edges
KICK_GAP_MAX = 0.1  # twice the even spread; at 0.2 a run whose kicks bunched in four groups missed the peak
SETTLE_TIME = 4e-9  # the ring's period is within 100 ppm of its final value from 3.5 ns
FREEZE_POINTS = 12
RING_NOISE_POINTS = 12  # table length in noise_ring.sp

# the ring's frequency is taken as a function of pbias and nbias alone; the ibias injection must agree
BIAS_MODEL_TOLERANCE = 0.1

# noise spectra: white level and flicker coefficient fitted from 1 kHz to 100 MHz
FIT_BAND = (1e3, 100e6)

# reference crystal as stated, and the floors taken for the dividers, detector and output buffer
REFERENCE_DBC = ((1e3, -130.0), (10e3, -150.0))
REFERENCE_FLOOR_DBC = -160.0
DETECTOR_FLOOR_DBC = -150.0
BUFFER_FLOOR_DBC = -150.0

SOURCES = ("ring_white", "ring_flicker", "ring_leg", "bias", "pump", "filter", "reference", "detector")
LABELS = {"ring_white": "ring stages, white", "ring_flicker": "ring stages, flicker", "ring_leg": "ring bias leg",
          "bias": "lt_bias ibias", "pump": "pump", "filter": "filter resistors", "reference": "reference crystal",
          "detector": "dividers, PFD, buffer"}
GROUPS = {"ring": ("ring_white", "ring_flicker", "ring_leg"), "pump_bias": ("pump", "bias"), "filter": ("filter",),
          "reference": ("reference",), "detector": ("detector",)}


class JitterError(RuntimeError):
    pass


# spectra

def dbc_to_phase(level_dbc):
    """Single-sideband level in dBc/Hz to single-sided phase density in rad^2/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def phase_to_dbc(density):
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-300) / 2)


def reference_dbc(freq):
    (f1, l1), (f2, l2) = REFERENCE_DBC
    slope = (l2 - l1) / math.log10(f2 / f1)
    return np.maximum(l1 + slope * np.log10(np.asarray(freq, dtype=float) / f1), REFERENCE_FLOOR_DBC)


def integrated_jitter(freq, density, carrier):
    """RMS jitter (s) of a single-sided phase density (rad^2/Hz) integrated over freq."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise JitterError("integration grid must rise")
    if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("phase density must be finite and not negative on the grid")
    variance = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(freq))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def read_spectrum(path):
    """ngspice wrdata of one noise spectrum: frequency and density per root hertz, returned squared."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 8 or not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise JitterError(f"{path}: not a noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def spectrum_at(spectrum, freq):
    """Log-log interpolation of a density; the ends are held."""
    freqs, values = spectrum
    return np.exp(np.interp(np.log(freq), np.log(freqs), np.log(np.maximum(values, 1e-300))))


def fit_white_flicker(spectrum):
    """S(f) = white + flicker / f, least squares in relative error over FIT_BAND."""
    freqs, values = spectrum
    keep = (freqs >= FIT_BAND[0]) & (freqs <= FIT_BAND[1])
    if keep.sum() < 4:
        raise JitterError("noise spectrum does not cover the fit band")
    basis = np.stack([1 / values[keep], 1 / (freqs[keep] * values[keep])], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(keep.sum()), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# impulse sensitivity

def crossings(time, value, level, rising=True):
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    frac = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + frac * (time[index + 1] - time[index])


def read_wave(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns + 1 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: expected {columns + 1} finite columns")
    return data


def sensitivity(wave, vdd, kick_times, charge):
    """Phase of every kick in the reference ring's cycle and its phase shift per coulomb.

    Phase is counted from the rising mid-supply crossing of the kicked node; a positive sensitivity
    advances the ring.
    """
    time = wave[:, 0]
    edges = {}
    for name, column in (("kicked", 1), ("reference", 2)):
        edges[name] = np.sort(np.concatenate([crossings(time, wave[:, column], vdd / 2, rising)
                                              for rising in (True, False)]))
    rising = crossings(time, wave[:, 2], vdd / 2)
    if edges["kicked"].size != edges["reference"].size or rising.size < 10:
        raise JitterError("kicked and reference rings do not show the same edges")
    period = float(np.mean(np.diff(rising[rising > kick_times[0] - 2e-9])))
    shift = edges["kicked"] - edges["reference"]
    if np.max(np.abs(shift[edges["reference"] < kick_times[0]])) > 1e-3 * period:
        raise JitterError("kicked and reference rings differ before the first kick")

    def settled(after, before):
        chosen = shift[(edges["reference"] > after + KICK_SETTLE * period) & (edges["reference"] < before)]
        if chosen.size == 0:
            raise JitterError("no settled edge between two kicks")
        return float(np.mean(chosen))

    # an edge that the next kick's pulse reaches is left out of the previous kick's average
    bounds = list(np.asarray(kick_times) - KICK_CENTRE) + [time[-1]]
    phases, values = [], []
    previous = 0.0
    for index, kick in enumerate(kick_times):
        after = settled(kick, bounds[index + 1])
        last = rising[rising <= kick]
        if last.size == 0:
            raise JitterError("kick before the first edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
        values.append(-2 * math.pi * (after - previous) / period / charge)
        previous = after
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(values)[order], period


def largest_gap(phases):
    ordered = np.sort(np.asarray(phases) % 1.0)
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle, wrapping at both ends."""
    x = np.concatenate([phases - 1, phases, phases + 1])
    y = np.concatenate([values, values, values])
    return np.interp(grid, x, y)


# corner and tables

def corner_temperature(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise JitterError(f"cannot read the corner header: {error}") from error
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise JitterError(f"{header}: no .temp line")
    return float(found[-1])


def lock_entry(directory, band=None, vctrl=None, code=None):
    """The 1.2 GHz lock point: the N = 24 entry nearest mid-window unless band and vctrl are given."""
    ring = tables.ring(directory)
    pump = tables.pump(directory)
    values = tables.scalars(directory)
    _, entries = tables.calibration(directory)
    candidates = [entry for entry in entries if entry["n"] == RATIO and entry["locked"]]
    if band is not None:
        candidates = [entry for entry in candidates if entry["band"] == band]
    if not candidates and (band is None or vctrl is None or code is None):
        raise TableError(f"calibration.txt holds no locked N = {RATIO} entry"
                         + (f" in band {band}" if band is not None else ""))
    if candidates:
        entry = dict(min(candidates, key=lambda e: (abs(e["vlock"] - values["vmid"]), e["phase"])))
    else:
        entry = {"n": RATIO, "band": band, "phase": 0}
    if vctrl is not None:
        entry["vlock"] = vctrl
    if code is not None:
        entry["code"] = code
    network = loop.Filter.from_scalars(values)
    return loop.entry_loop(entry, ring, pump, network), ring, values, network


# simulations

class Runner:
    def __init__(self, header, netlist, workdir):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.workdir = Path(workdir)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise JitterError(f"no such file {path}")

    def run(self, deck, name, params, figures=True):
        folder = self.workdir / name
        found = ltsim.run_deck(BENCHES / deck, folder, params, self.header, self.netlist, name=name,
                               figures=figures)
        return found, folder


def band_bits(band):
    return {f"bit{index}": (band >> index) & 1 for index in range(4)}


def code_bits(code):
    return {f"c{index}": (code >> index) & 1 for index in range(4)}


def ring_isf(runner, band, vctrl, period, vdd):
    params = dict(band_bits(band), vc=f"{vctrl:.5f}", nkick=KICKS, mkick=KICK_SPACING,
                  qkick=f"{KICK_CHARGE:.4g}", tsettle=f"{SETTLE_TIME:.4g}")
    for attempt in range(2):
        params["tper"] = f"{period:.6g}"
        spacing = (KICK_SPACING + 1 / KICKS) * period
        kicks = SETTLE_TIME + KICK_CENTRE + spacing * np.arange(KICKS)
        _, folder = runner.run("isf_ring.sp", f"isf_ring_{attempt}", params)
        wave = read_wave(folder / "isf_wave.txt", 7)
        phases, values, measured = sensitivity(wave, vdd, kicks, KICK_CHARGE)
        if largest_gap(phases) <= KICK_GAP_MAX:
            return phases, values, measured, wave
        period = measured
    raise JitterError(f"kick phases leave a gap of {largest_gap(phases):.2f} of a cycle")


def freeze_points(wave, period, vdd, count):
    """Ring node and bias voltages of the reference ring at count points of one settled cycle."""
    time = wave[:, 0]
    rising = crossings(time, wave[:, 2], vdd / 2)
    start = rising[len(rising) // 2]
    points = []
    for phase in np.arange(count) / count:
        at = start + phase * period
        points.append([float(np.interp(at, time, wave[:, column])) for column in (2, 3, 4)])
    cycle = (time >= start) & (time <= start + period)
    bias = [float(np.mean(wave[cycle, column])) for column in (5, 6, 7)]
    return points, bias


def ring_noise(runner, band, vctrl, points, bias):
    """White level and flicker coefficient of the noise current into n1 at each frozen point."""
    if not 0 < len(points) <= RING_NOISE_POINTS:
        raise JitterError(f"noise_ring.sp takes 1 to {RING_NOISE_POINTS} frozen points, not {len(points)}")
    params = dict(band_bits(band), vc=f"{vctrl:.5f}", points=len(points), vpb=f"{bias[0]:.5f}",
                  vnb=f"{bias[1]:.5f}", vib=f"{bias[2]:.5f}")
    for index, point in enumerate(points):
        for node, volt in zip((1, 2, 3), point):
            params[f"vn{node}_{index}"] = f"{volt:.5f}"
    _, folder = runner.run("noise_ring.sp", "noise_ring", params)
    white, flicker = [], []
    for index in range(len(points)):
        level, coefficient = fit_white_flicker(read_spectrum(folder / f"noise_n1_{index}"))
        white.append(level)
        flicker.append(coefficient)
    return np.array(white), np.array(flicker)


def bias_gains(runner, band, vctrl, period):
    """Frequency per volt on pbias and nbias, from the currents injected at each node and the voltages
    they moved; the ibias injection checks the result."""
    params = dict(band_bits(band), vc=f"{vctrl:.5f}", tper=f"{period:.6g}")
    figures, _ = runner.run("isf_bias.sp", "isf_bias", params)
    if figures.get("isf_bias_failed_runs", 1) != 0:
        raise JitterError("isf_bias: a run did not oscillate")
    per_nbias = figures["dfdi_nbias_hz_per_a"] / figures["dvnb_dinbias_ohm"]
    per_pbias = (figures["dfdi_pbias_hz_per_a"] - per_nbias * figures["dvnb_dipbias_ohm"]) / \
        figures["dvpb_dipbias_ohm"]
    predicted = per_pbias * figures["dvpb_dibias_ohm"] + per_nbias * figures["dvnb_dibias_ohm"]
    mismatch = predicted / figures["dfdi_ibias_hz_per_a"] - 1
    if abs(mismatch) > BIAS_MODEL_TOLERANCE:
        raise JitterError(f"isf_bias: pbias and nbias do not explain the ibias sensitivity ({100 * mismatch:.1f} %)")
    return per_pbias, per_nbias, mismatch


def bias_network(runner, band, vctrl, point, gains):
    """Frequency noise of the whole bias network (Hz^2/Hz) and the path from the ibias node (Hz/A)."""
    n1, n2, n3 = point
    params = dict(band_bits(band), vc=f"{vctrl:.5f}", vn1=f"{n1:.5f}", vn2=f"{n2:.5f}", vn3=f"{n3:.5f}",
                  apb=f"{gains[0] / 1e6:.6g}", anb=f"{gains[1] / 1e6:.6g}")
    _, folder = runner.run("noise_ring_bias.sp", "noise_ring_bias", params, figures=False)
    freqs, values = read_spectrum(folder / "noise_fm.txt")
    path_freqs, path = read_spectrum(folder / "fm_from_ibias.txt")
    return (freqs, values * 1e12), (path_freqs, path * 1e12)


def bias_noise(runner, vib):
    _, folder = runner.run("noise_bias.sp", "noise_bias", {"vib": f"{vib:.5f}"})
    return read_spectrum(folder / "noise_bias.txt")


def pump_noise(runner, code, vctrl):
    params = dict(code_bits(code), vc=f"{vctrl:.5f}")
    _, folder = runner.run("noise_cp.sp", "noise_cp", params)
    return read_spectrum(folder / "noise_cp.txt")


# budget

def budget(freq, lock, network, temperature, isf, ring_levels, bias, pump, pfd_reset):
    """Output phase density of every source (rad^2/Hz) on freq, at the ring's 1.2 GHz."""
    ratio, gain, icp = lock["n"], lock["gain"], lock["icp"]
    omega = 2 * np.pi * freq
    opened = loop.open_loop(freq, icp, gain, ratio, network)
    passed = np.abs(opened / (1 + opened)) ** 2
    rejected = np.abs(1 / (1 + opened)) ** 2

    # ring: three independent stages, white noise through the ISF's rms and flicker through its mean
    grid = np.linspace(0, 1, 256, endpoint=False)
    phases, values = isf
    sens = periodic(phases, values, grid)
    white = periodic(np.arange(len(ring_levels[0])) / len(ring_levels[0]), ring_levels[0], grid)
    flicker = periodic(np.arange(len(ring_levels[1])) / len(ring_levels[1]), ring_levels[1], grid)
    ring_white = 3 * np.mean(sens ** 2 * white) / omega ** 2
    ring_flicker = 3 * np.mean(sens * np.sqrt(flicker)) ** 2 / freq / omega ** 2

    # the bias network's frequency noise holds lt_bias's output, taken through its path from ibias, and
    # the ring's own bias leg
    network_noise, path, supply = bias
    bias_freq = spectrum_at(supply, freq) * spectrum_at(path, freq)
    leg_freq = np.maximum(spectrum_at(network_noise, freq) - bias_freq, 0.0)

    # pump: both sides on for the detector's reset pulse once a reference period
    duty = pfd_reset * loop.FREF
    pump_input = spectrum_at(pump, freq) * duty * (2 * np.pi / icp) ** 2

    _, from_r2, from_r3 = network.transfers(freq)
    thermal = 4 * BOLTZMANN * (temperature + 273.15)
    vctrl = thermal * (network.r2 * np.abs(from_r2) ** 2 + network.r3 * np.abs(from_r3) ** 2)

    detector = dbc_to_phase(DETECTOR_FLOOR_DBC) * np.ones_like(freq)
    return {
        "ring_white": rejected * ring_white,
        "ring_flicker": rejected * ring_flicker,
        "ring_leg": rejected * leg_freq / freq ** 2,
        "bias": rejected * bias_freq / freq ** 2,
        "pump": passed * ratio ** 2 * pump_input,
        "filter": rejected * gain ** 2 * vctrl / freq ** 2,
        "reference": passed * ratio ** 2 * dbc_to_phase(reference_dbc(freq)),
        "detector": passed * ratio ** 2 * detector + dbc_to_phase(BUFFER_FLOOR_DBC),
    }, {"ring_white": ring_white, "ring_flicker": ring_flicker, "ring_leg": leg_freq / freq ** 2,
        "bias": bias_freq / freq ** 2}


def plot(path, freq, densities, corner, jitter_ps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    for name in SOURCES:
        axes.semilogx(freq, phase_to_dbc(densities[name]), label=LABELS[name], linewidth=1.2)
    total = sum(densities.values())
    axes.semilogx(freq, phase_to_dbc(total), color="black", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at 1.2 GHz (dBc/Hz)")
    axes.set_title(f"{corner}: {jitter_ps:.2f} ps rms, 10 kHz to 25 MHz (estimate, schematic)", fontsize=10)
    axes.set_ylim(max(phase_to_dbc(total).min() - 40, -180), phase_to_dbc(total).max() + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_spectrum(path, freq, densities, jitter_ps):
    """Phase noise by source and in total, in dBc/Hz, for the datasheet's plot."""
    total = sum(densities.values())
    columns = [freq] + [phase_to_dbc(densities[name]) for name in SOURCES] + [phase_to_dbc(total)]
    lines = [f"# phase noise at 1.2 GHz in dBc/Hz, jitter_ps {jitter_ps:.5g} from {BAND[0]:g} to {BAND[1]:g} Hz",
             "# freq_hz " + " ".join(SOURCES) + " total"]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def emit(name, value):
    print(f"{name} = {value:.5g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="estimated jitter at 1.2 GHz from simulated sensitivities "
                                                 "and device noise")
    parser.add_argument("tables", help="folder with ring.txt, pump.txt, scalars.txt and calibration.txt")
    parser.add_argument("--header", required=True, help="corner header: models, .temp, .param vdd")
    parser.add_argument("--netlist", required=True, help="file holding the analog cells")
    parser.add_argument("--workdir", required=True, help="run folder for the noise decks")
    parser.add_argument("--band", type=int, help="ring band at 1.2 GHz (default from calibration.txt)")
    parser.add_argument("--vctrl", type=float, help="control voltage at 1.2 GHz (default from calibration.txt)")
    parser.add_argument("--code", type=int, help="pump code (default from calibration.txt)")
    parser.add_argument("--corner", default="", help="name for the plot title")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    parser.add_argument("--limit-ps", type=float, help="fail when the estimate exceeds this")
    args = parser.parse_args()

    try:
        lock, ring, values, network = lock_entry(args.tables, args.band, args.vctrl, args.code)
        temperature = corner_temperature(args.header)
        runner = Runner(args.header, args.netlist, args.workdir)
        vdd = values["vdd"]
        emit("lock_band", lock["band"])
        emit("lock_vctrl", lock["vlock"])
        emit("lock_code", lock["code"])
        emit("loop_bw_mhz", lock["fc"] / 1e6)
        emit("loop_pm_deg", lock["pm"])

        frequency = tables.curve_at(*ring[lock["band"]], lock["vlock"], f"ring.txt band {lock['band']}")
        phases, values_isf, period, wave = ring_isf(runner, lock["band"], lock["vlock"], 1 / frequency, vdd)
        points, bias_levels = freeze_points(wave, period, vdd, FREEZE_POINTS)
        white, flicker = ring_noise(runner, lock["band"], lock["vlock"], points, bias_levels)
        *gains, mismatch = bias_gains(runner, lock["band"], lock["vlock"], period)
        network_noise, path = bias_network(runner, lock["band"], lock["vlock"], points[0], gains)
        supply = bias_noise(runner, bias_levels[2])
        pump = pump_noise(runner, lock["code"], lock["vlock"])

        freq = np.geomspace(*BAND, GRID_POINTS)
        densities, free = budget(freq, lock, network, temperature, (phases, values_isf), (white, flicker),
                                 (network_noise, path, supply), pump, values["pfd_reset"])
    except (TableError, JitterError, ltsim.SimError, KeyError) as error:
        sys.exit(f"jitter: {error}")

    carrier = RATIO * loop.FREF
    emit("ring_freq_mhz", 1e-6 / period)
    emit("dfdv_pbias_mhz_per_v", gains[0] / 1e6)
    emit("dfdv_nbias_mhz_per_v", gains[1] / 1e6)
    emit("bias_model_error_pct", 100 * mismatch)
    sampled = periodic(phases, values_isf, np.linspace(0, 1, 256, endpoint=False))
    emit("isf_rms_rad_per_fc", math.sqrt(np.mean(sampled ** 2)) * 1e-15)
    emit("isf_dc_rad_per_fc", np.mean(sampled) * 1e-15)
    emit("isf_dc_over_rms", np.mean(sampled) / math.sqrt(np.mean(sampled ** 2)))
    for offset, label in ((100e3, "100khz"), (1e6, "1mhz")):
        stages = sum(np.interp(offset, freq, free[key]) for key in ("ring_white", "ring_flicker"))
        total = sum(np.interp(offset, freq, free[key]) for key in free)
        emit(f"free_stages_pn_{label}_dbc", float(phase_to_dbc(stages)))
        emit(f"free_pn_{label}_dbc", float(phase_to_dbc(total)))
    # the flicker part falls as 1/f^3 and the white part as 1/f^2, so their ratio gives the corner
    emit("ring_flicker_corner_khz", free["ring_flicker"][0] / free["ring_white"][0] * freq[0] / 1e3)
    emit("temp_c", temperature)

    total = sum(densities.values())
    jitter = integrated_jitter(freq, total, carrier)
    emit("jitter_ps", jitter * 1e12)
    variance = jitter ** 2
    for name in SOURCES:
        part = integrated_jitter(freq, densities[name], carrier)
        emit(f"jitter_{name}_ps", part * 1e12)
        emit(f"share_{name}_pct", 100 * part ** 2 / variance)
    for group, members in GROUPS.items():
        part = integrated_jitter(freq, sum(densities[name] for name in members), carrier)
        emit(f"jitter_group_{group}_ps", part * 1e12)
    write_spectrum(Path(args.workdir) / "phase_noise.txt", freq, densities, jitter * 1e12)
    if args.plot:
        plot(args.plot, freq, densities, args.corner, jitter * 1e12)
    if args.limit_ps is not None and jitter * 1e12 > args.limit_ps:
        sys.exit(f"jitter: estimate {jitter * 1e12:.2f} ps exceeds {args.limit_ps:g} ps")


if __name__ == "__main__":
    main()
