"""Output pulses, ratio and capture edge of every select step of postdiv_select.sp."""

import sys
from pathlib import Path

import numpy as np

from clkbuf_check import crossings

FREQ = 1.2e9
SETTLE = 5e-9


def ratio(sel1, sel0):
    return 4 if sel1 else 2 if sel0 else 1


def matches(rises, start, period, divide):
    """True when the rising edges over one /4 period from the common ring edge at start are those of the
    ratio. The /2 and /4 edges come later than the /1 edges by the toggles' delay, up to half a period."""
    window = rises[(rises >= start - period / 4) & (rises < start + 3.75 * period)]
    if window.size != 4 // divide or window[0] > start + 0.6 * period:
        return False
    return bool(np.all(np.abs(np.diff(window) - divide * period) < period / 8))


def analyse(folder):
    steps = np.atleast_2d(np.loadtxt(folder / "steps.txt"))
    data = np.loadtxt(folder / "select_out", skiprows=1)
    time, out, vdd = data[:, 0], data[:, 1], data[:, 2]
    first = data[:, 3:5]
    supply = float(np.median(vdd))
    period = 1 / FREQ

    at, direction = crossings(time, out, supply / 2)
    rises = at[direction > 0]
    before = rises[rises < steps[0, 0] - period]
    if before.size < 4:
        raise SystemExit("postdiv_check: fewer than four output edges before the first step")
    grid = before[-1]

    # segments between half-supply crossings, each with its extreme level
    starts, ends = at[:-1], at[1:]
    high = direction[:-1] > 0
    index = np.searchsorted(time, at)
    extremes = np.array([out[a:b].max() if h else out[a:b].min()
                         for a, b, h in zip(index[:-1], index[1:], high)])
    runt = np.where(high, extremes < 0.9 * supply, extremes > 0.1 * supply)

    scale = np.full(starts.size, period)
    result = {"wrong": 0, "runts": 0, "settle": -np.inf, "uncovered": 0}
    captures = {}
    for close, offset, old1, old0, new1, new0, kind in steps:
        old, new = ratio(old1, old0), ratio(new1, new0)
        edge = grid + np.ceil((close + 1.75 * period - grid) / period) * period
        mine = (starts >= edge - period / 2) & (starts < edge + 7.5 * period)
        scale[mine] = min(old, new) * period

        if not matches(rises, edge + 4 * period, period, new):
            result["wrong"] += 1
            print(f"# wrong ratio after the step at {close:.4e} s, offset {offset * 1e12:.0f} ps, "
                  f"/{old} to /{new}")
        if old != new and kind < 2:
            early = matches(rises, edge, period, new)
            late = matches(rises, edge, period, old)
            taken = "early" if early else "late" if late else "mixed"
            captures.setdefault((old, new), []).append((offset, taken))

        # the last half-supply crossing of the first latches around their closing edge
        near = (time >= close - period) & (time <= close + 1.5 * period)
        for column in range(first.shape[1]):
            cross, _ = crossings(time[near], first[near, column], supply / 2)
            if cross.size:
                result["settle"] = max(result["settle"], cross[-1] - close)

    if not np.isfinite(result["settle"]):
        raise SystemExit("postdiv_check: the first latches never crossed half supply near a closing edge")
    result["uncovered"] += sum(1 for pair in ((1, 4), (4, 1)) if pair not in captures)

    keep = starts >= SETTLE
    widths = (ends - starts)[keep]
    shares = 100 * widths / scale[keep]
    result["runts"] = int(np.count_nonzero(runt[keep]))
    result["min_pct"] = float(shares.min())
    result["steps"] = int(steps.shape[0])

    for (old, new), seen in sorted(captures.items()):
        seen.sort()
        kinds = [kind for _, kind in seen]
        flips = [offset for (offset, kind), (_, following) in zip(seen, seen[1:]) if kind != following]
        mixed = [offset for offset, kind in seen if kind == "mixed"]
        if kinds[0] != "early" or kinds[-1] != "late":
            result["uncovered"] += 1
        print(f"# /{old} to /{new}: {len(seen)} steps, {kinds[0]} at {seen[0][0] * 1e12:.0f} ps, "
              f"{kinds[-1]} at {seen[-1][0] * 1e12:.0f} ps, changes after "
              f"{', '.join(f'{f * 1e12:.0f}' for f in flips) or 'none'} ps, mixed at "
              f"{', '.join(f'{m * 1e12:.0f}' for m in mixed) or 'none'} ps")
    return result


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    result = analyse(folder)
    figures = [f"select_min_pulse_pct = {result['min_pct']:.2f}",
               f"select_wrong_steps = {result['wrong']}",
               f"select_runts = {result['runts']}",
               f"select_uncovered = {result['uncovered']}",
               f"select_steps = {result['steps']}",
               f"select_first_settle_ps = {result['settle'] * 1e12:.1f}"]
    print("\n".join(figures))

    # the deck runner reads figures from this file only
    if len(sys.argv) > 2:
        with open(sys.argv[2], "a") as out:
            out.write("\n".join(figures) + "\n")


if __name__ == "__main__":
    main()
