#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402
from tables import TableError  # noqa: E402

FREF = 50e6
RATIOS = range(12, 25)
PHASES = range(3)
# the detector samples once a reference period, which acts as a delay of half a period
DETECTOR_DELAY = 0.5 / FREF
BW_LIMITS = (1e6, 4e6)
PM_LIMIT = 50.0
SEARCH = (1e3, 1e9)


class Filter:
    """lt_lpf as fitted: C1 at the pump node, R2 in series with C2, then R3 into C3 at vctrl."""

    def __init__(self, r2, c2, c1, r3, c3):
        self.r2, self.c2, self.c1, self.r3, self.c3 = r2, c2, c1, r3, c3

    @classmethod
    def from_scalars(cls, values):
        return cls(*(values[name] for name in ("r2", "c2", "c1", "r3", "c3")))

    def transfers(self, freq):
        """vctrl per unit pump current (ohm), and per volt of noise in series with R2 and with R3."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        g2, g3 = 1 / self.r2, 1 / self.r3
        matrix = np.zeros(s.shape + (3, 3), dtype=complex)
        matrix[..., 0, 0] = s * self.c1 + g2 + g3
        matrix[..., 0, 1] = matrix[..., 1, 0] = -g2
        matrix[..., 0, 2] = matrix[..., 2, 0] = -g3
        matrix[..., 1, 1] = g2 + s * self.c2
        matrix[..., 2, 2] = g3 + s * self.c3
        sources = np.zeros(s.shape + (3, 3), dtype=complex)
        sources[..., :, 0] = [1, 0, 0]
        sources[..., :, 1] = [g2, -g2, 0]
        sources[..., :, 2] = [g3, 0, -g3]
        vctrl = np.linalg.solve(matrix, sources)[..., 2, :]
        return vctrl[..., 0], vctrl[..., 1], vctrl[..., 2]

    def impedance(self, freq):
        return self.transfers(freq)[0]


def open_loop(freq, icp, gain, ratio, network, delay=DETECTOR_DELAY):
    """G(j 2 pi f) = Icp / 2 pi * Z * 2 pi K / (s N) * exp(-s delay)."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    return icp / (2 * np.pi) * network.impedance(freq) * 2 * np.pi * gain / (s * ratio) * np.exp(-s * delay)


def crossover(icp, gain, ratio, network, delay=DETECTOR_DELAY):
    """Unity-gain frequency and phase margin (degrees); one crossing in the search range or an error."""
    if icp <= 0 or gain <= 0:
        raise TableError(f"loop gain is not positive (Icp {icp:.3g} A, K {gain:.3g} Hz/V)")
    grid = np.geomspace(*SEARCH, 1200)
    level = np.log(np.abs(open_loop(grid, icp, gain, ratio, network, delay)))
    changes = np.nonzero(np.diff(np.sign(level)))[0]
    if changes.size != 1:
        raise TableError(f"open loop crosses unity {changes.size} times between {SEARCH[0]:.0e} and "
                         f"{SEARCH[1]:.0e} Hz")
    low, high = grid[changes[0]], grid[changes[0] + 1]
    fc = brentq(lambda f: np.log(np.abs(open_loop(f, icp, gain, ratio, network, delay)))[0],
                low, high, xtol=1e-6 * low)

    # phase from the filter's unwrapped angle, so that the wrap at -180 degrees cannot flip it
    path = np.geomspace(1.0, fc, 600)
    angle = np.unwrap(np.angle(network.impedance(path)))[-1]
    phase = angle - np.pi / 2 - 2 * np.pi * fc * delay
    return fc, 180 + math.degrees(phase)


def expected_entries(ring, window):
    """(n, band, phase) of every entry the calibration sweep must hold."""
    wanted = set()
    for band, (volts, freqs) in ring.items():
        inside = [tables.curve_at(volts, freqs, v, f"ring.txt band {band}") for v in window]
        inside += [f for v, f in zip(volts, freqs) if window[0] < v < window[1]]
        for ratio in RATIOS:
            if min(inside) <= ratio * FREF <= max(inside):
                wanted.update((ratio, band, phase) for phase in PHASES)
    return wanted


def pump_current(pump, code, vctrl):
    if code not in pump:
        raise TableError(f"pump.txt has no code {code}")
    volts, up, down = pump[code]
    what = f"pump.txt code {code}"
    return 0.5 * (tables.curve_at(volts, up, vctrl, what) + tables.curve_at(volts, down, vctrl, what))


def ring_gain(ring, band, vctrl):
    if band not in ring:
        raise TableError(f"ring.txt has no band {band}")
    volts, freqs = ring[band]
    return tables.slope_at(volts, freqs, vctrl, f"ring.txt band {band}")


def entry_loop(entry, ring, pump, network):
    gain = ring_gain(ring, entry["band"], entry["vlock"])
    icp = pump_current(pump, entry["code"], entry["vlock"])
    fc, margin = crossover(icp, gain, entry["n"], network)
    return dict(entry, gain=gain, icp=icp, fc=fc, pm=margin)


def lock_voltage(ring, band, ratio):
    """Control voltage at which a band's curve crosses ratio x fref."""
    volts, freqs = ring[band]
    return float(np.interp(ratio * FREF, freqs, volts))


def evaluate(directory):
    """Every calibration entry's loop, and the entries outside [v1, v2] that did not lock.

    A repeated entry is an error, and so is a missing or unlocked one whose lock voltage lies inside
    [v1, v2]. One outside it is reached only through the band override, and the guard may re-band it
    before lock (a lock a few millivolts from vlo); it is returned for the report instead.
    """
    directory = Path(directory)
    ring = tables.ring(directory)
    pump = tables.pump(directory)
    values = tables.scalars(directory, tables.LOOP_SCALARS)
    window = tables.scalars(directory, ("v1", "v2"))
    network = Filter.from_scalars(values)
    path, entries = tables.calibration(directory)

    seen = {}
    for entry in entries:
        key = (entry["n"], entry["band"], entry["phase"])
        if key in seen:
            raise TableError(f"{path}:{entry['line']}: entry n {key[0]} band {key[1]} phase {key[2]} "
                             f"repeats line {seen[key]}")
        seen[key] = entry["line"]

    def admitted(key):
        return window["v1"] <= lock_voltage(ring, key[1], key[0]) <= window["v2"]

    wanted = expected_entries(ring, (values["vlo"], values["vhi"]))
    missing = sorted(wanted - set(seen))
    unlocked = [entry for entry in entries if not entry["locked"]]
    fatal = [key for key in missing if admitted(key)]
    if fatal:
        listed = ", ".join(f"n {n} band {b} phase {p}" for n, b, p in fatal[:6])
        more = f" and {len(fatal) - 6} more" if len(fatal) > 6 else ""
        raise TableError(f"{path}: {len(fatal)} calibration entries missing inside [v1, v2]: {listed}{more}")
    fatal = [e for e in unlocked if admitted((e["n"], e["band"], e["phase"]))]
    if fatal:
        listed = ", ".join(f"line {e['line']} (n {e['n']} band {e['band']} phase {e['phase']})"
                           for e in fatal[:6])
        raise TableError(f"{path}: {len(fatal)} entries inside [v1, v2] did not lock: {listed}")

    results = [entry_loop(entry, ring, pump, network) for entry in entries if entry["locked"]]
    extra = sorted(set(seen) - wanted)
    outside = sorted(set(missing) | {(e["n"], e["band"], e["phase"]) for e in unlocked})
    return results, extra, [(n, b, p, lock_voltage(ring, b, n)) for n, b, p in outside]


def split_admitted(results, v1, v2):
    """Entries whose lock voltage the in-band rule admits ([v1, v2]), and the rest."""
    admitted = [entry for entry in results if v1 <= entry["vlock"] <= v2]
    return admitted, [entry for entry in results if not v1 <= entry["vlock"] <= v2]


def extremes(entries):
    return (min(entries, key=lambda entry: entry["fc"]), max(entries, key=lambda entry: entry["fc"]),
            min(entries, key=lambda entry: entry["pm"]))


def describe(entry):
    return (f"n {entry['n']}, band {entry['band']}, phase {entry['phase']}, code {entry['code']}, "
            f"vlock {entry['vlock']:.4f} V, K {entry['gain'] / 1e6:.1f} MHz/V, Icp {entry['icp'] * 1e6:.2f} uA")


def main():
    parser = argparse.ArgumentParser(description="loop bandwidth and phase margin of every calibration entry")
    parser.add_argument("tables", help="folder with ring.txt, pump.txt, scalars.txt and calibration.txt")
    parser.add_argument("--enforce", action="store_true", help="exit non-zero when a limit is missed")
    args = parser.parse_args()

    try:
        results, extra, unlocked = evaluate(args.tables)
    except TableError as error:
        sys.exit(f"loop: {error}")

    for n, band, phase in extra:
        print(f"# entry n {n} band {band} phase {phase} is not required by the band table")
    window = tables.scalars(args.tables, ("v1", "v2"))
    admitted, outside = split_admitted(results, window["v1"], window["v2"])
    if not admitted:
        sys.exit("loop: no calibration entry locks inside [v1, v2]")
    print(f"entries = {len(results)}")
    print(f"entries_admitted = {len(admitted)}")
    low, high, worst = extremes(admitted)
    for name, value, entry in (("bw_min_mhz", low["fc"] / 1e6, low), ("bw_max_mhz", high["fc"] / 1e6, high),
                               ("pm_min_deg", worst["pm"], worst)):
        print(f"{name} = {value:.4g}")
        print(f"# {name} set by {describe(entry)}")
    # a band whose lock point lies between vlo and v1 or v2 and vhi is reached only through the band
    # override or by drift, so it is reported beside the binding figures
    if outside:
        out_low, out_high, out_worst = extremes(outside)
        for name, value, entry in (("bw_min_outside_mhz", out_low["fc"] / 1e6, out_low),
                                   ("bw_max_outside_mhz", out_high["fc"] / 1e6, out_high),
                                   ("pm_min_outside_deg", out_worst["pm"], out_worst)):
            print(f"{name} = {value:.4g}")
            print(f"# {name} set by {describe(entry)}")
    print(f"entries_unlocked_outside = {len(unlocked)}")
    for n, band, phase, vlock in unlocked:
        print(f"# entry outside [v1, v2] not locked: n {n}, band {band}, phase {phase}, lock at {vlock:.4f} V")

    failures = []
    if low["fc"] < BW_LIMITS[0]:
        failures.append(f"bandwidth {low['fc'] / 1e6:.3g} MHz below {BW_LIMITS[0] / 1e6:g} MHz")
    if high["fc"] > BW_LIMITS[1]:
        failures.append(f"bandwidth {high['fc'] / 1e6:.3g} MHz above {BW_LIMITS[1] / 1e6:g} MHz")
    if worst["pm"] < PM_LIMIT:
        failures.append(f"phase margin {worst['pm']:.3g} degrees below {PM_LIMIT:g}")
    # a missed limit is a figure for signoff to judge, so it only fails the run when asked
    print(f"loop_limits_met = {0 if failures else 1}")
    if failures:
        print("loop: " + "; ".join(failures), file=sys.stderr)
        if args.enforce:
            sys.exit(1)


if __name__ == "__main__":
    main()
