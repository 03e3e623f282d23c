"""Pulse widths, edges and duty of lt_clkbuf's output from the wrdata files of clkbuf_gate.sp."""

import sys
from pathlib import Path

import numpy as np

FREQ = 1.2e9
TRAMP = 100e-9


def crossings(time, volt, level):
    """Times where volt crosses level, with the direction (+1 rising, -1 falling)."""
    above = volt > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volt[index], volt[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return at, np.where(above[index + 1], 1, -1)


def edge_times(time, volt, vdd):
    """20-80 % time of every full output edge."""
    low, high = 0.2 * vdd, 0.8 * vdd
    t_low, d_low = crossings(time, volt, low)
    t_high, d_high = crossings(time, volt, high)
    edges = []
    for t, d in zip(t_low, d_low):
        if d > 0:
            later = t_high[(d_high > 0) & (t_high > t)]
            if later.size:
                edges.append(later[0] - t)
        else:
            earlier = t_high[(d_high < 0) & (t_high < t)]
            if earlier.size:
                edges.append(t - earlier[-1])
    return np.array(edges)


def analyse(path, pdiv, start):
    data = np.loadtxt(path, skiprows=1)
    time, out, vdd = data[:, 0], data[:, 1], data[:, 2]
    keep = time >= start
    time, out = time[keep], out[keep]
    supply = vdd[-1]
    period = pdiv / FREQ
    at, direction = crossings(time, out, supply / 2)
    widths = np.diff(at)
    high = direction[:-1] > 0
    gated = (~high) & (widths > 2 * period)
    pulses = widths[~gated]
    edges = edge_times(time, out, supply)
    return {
        "min_pct": 100 * pulses.min() / period if pulses.size else 0.0,
        "duty_pct": 100 * widths[high].mean() / period if high.any() else 0.0,
        "edge_ps": 1e12 * edges.max() if edges.size else 0.0,
        "pulses": int(pulses.size),
    }


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    results = {0: analyse(folder / "clkbuf_p0", 1, TRAMP)}
    for pdiv in (1, 2, 4):
        results[pdiv] = analyse(folder / f"clkbuf_p{pdiv}", pdiv, 0.0)
    for key, result in results.items():
        print(f"# run p{key}: {result['pulses']} pulses, narrowest {result['min_pct']:.1f} %, "
              f"duty {result['duty_pct']:.2f} %, slowest edge {result['edge_ps']:.1f} ps")

    figures = [f"out_min_pulse_pct = {min(r['min_pct'] for r in results.values()):.2f}",
               f"powerup_min_pulse_pct = {results[0]['min_pct']:.2f}",
               f"clkbuf_edge_ps = {max(r['edge_ps'] for r in results.values()):.1f}"]
    figures += [f"clkbuf_duty_p{pdiv}_pct = {results[pdiv]['duty_pct']:.2f}" for pdiv in (1, 2, 4)]
    print("\n".join(figures))

    # the deck runner reads figures from this file only
    if len(sys.argv) > 2:
        with open(sys.argv[2], "a") as out:
            out.write("\n".join(figures) + "\n")


if __name__ == "__main__":
    main()
