#!/usr/bin/env python3
"""Interim tables folder for one corner from bench outputs and the design notes' scalars.

calibration.txt is made by hand, not by the model: the lock voltage is solved on the band curve and the
code follows code = round(A / g), with g = K/f at the lock voltage.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

# lt_bias taps and settling, lt_pfd reset width and lt_lpf fitted from lpf_ac.sp (R and C scaled from
# the typical values by the measured zero and total capacitance)
NOTES = {
    "tt": dict(vdd=1.8, vlo=0.500, v1=0.570, vmid=0.851, v2=1.131, vhi=1.201, pfd_reset=215e-12,
               r2=16.0e3, c2=22.1e-12, c1=0.73e-12, r3=8.6e3, c3=0.465e-12, force_settle=0.497e-6,
               bias_settle=0.44e-6),
    "ss": dict(vdd=1.71, vlo=0.477, v1=0.542, vmid=0.808, v2=1.074, vhi=1.139, pfd_reset=273e-12,
               r2=19.1e3, c2=24.6e-12, c1=0.82e-12, r3=10.3e3, c3=0.521e-12, force_settle=0.661e-6,
               bias_settle=0.57e-6),
    "ff": dict(vdd=1.89, vlo=0.524, v1=0.599, vmid=0.893, v2=1.188, vhi=1.262, pfd_reset=170e-12,
               r2=13.3e3, c2=19.5e-12, c1=0.648e-12, r3=7.16e3, c3=0.415e-12, force_settle=0.365e-6,
               bias_settle=0.35e-6),
}
FREF = 50e6
CODE_GAIN = 2 * math.pi * 1.8e6 / (5e-6 * 16e3 * FREF)

# the logic's rule: code = round(A T / S) with T = 12 N counts over 192 reference cycles of ring / 16 and S
# the local slope in the same counts per window step of 0.28 V
LOGIC_TRIM = 0.792
LOGIC_COUNTS_PER_HZ = 192 / (16 * FREF)
LOGIC_STEP = 0.28


def code_for(rule, ratio, slope, target):
    if rule == "logic":
        counts = LOGIC_COUNTS_PER_HZ * slope * LOGIC_STEP
        value = LOGIC_TRIM * 12 * ratio / counts
    else:
        value = CODE_GAIN / (slope / target)
    return min(15, max(1, math.floor(value + 0.5)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(NOTES))
    parser.add_argument("ring_table")
    parser.add_argument("cp_table")
    parser.add_argument("out")
    parser.add_argument("--edges", help="extra band vctrl freq lines at the corner's vlo and vhi")
    parser.add_argument("--rule", choices=("gain", "logic"), default="gain",
                        help="pump code from the relative gain (default) or by the logic's count rule")
    parser.add_argument("--taps", help="vlo,v1,vmid,v2,vhi as measured, in place of the noted taps")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    notes = dict(NOTES[args.corner])
    if args.taps:
        notes.update(zip(("vlo", "v1", "vmid", "v2", "vhi"), (float(v) for v in args.taps.split(","))))
    notes.update(thr_vlo=notes["vlo"], thr_v1=notes["v1"], thr_v2=notes["v2"], thr_vhi=notes["vhi"],
                 phwin_threshold=1e-9)

    rows = np.loadtxt(args.ring_table, ndmin=2)
    if args.edges:
        extra = np.loadtxt(args.edges, ndmin=2)
        if extra.shape[1] != 3:
            sys.exit(f"{args.edges}: a frequency is missing")
        rows = np.vstack([rows, extra])
    rows = rows[np.lexsort((rows[:, 1], rows[:, 0]))]
    with open(out / "ring.txt", "w") as handle:
        handle.write(f"# {args.corner}: {args.ring_table}" + (f" and {args.edges}" if args.edges else "") + "\n")
        for band, vctrl, freq in rows:
            handle.write(f"{int(band)} {vctrl:.4f} {freq:.6e}\n")

    pump = np.loadtxt(args.cp_table, ndmin=2)
    with open(out / "pump.txt", "w") as handle:
        handle.write(f"# {args.corner}: {args.cp_table}\n")
        for code, vctrl, up, down in pump:
            handle.write(f"{int(code)} {vctrl:.4f} {up:.6e} {down:.6e}\n")

    with open(out / "scalars.txt", "w") as handle:
        handle.write(f"# {args.corner}: typed from the design notes\n")
        for name, value in notes.items():
            handle.write(f"{name} {value:.6g}\n")

    with open(out / "calibration.txt", "w") as handle:
        handle.write(f"# {args.corner}: made by hand from ring.txt and the {args.rule} code rule, not by the model\n")
        for ratio in range(12, 25):
            target = ratio * FREF
            for band in range(16):
                mine = rows[rows[:, 0] == band]
                curve = PchipInterpolator(mine[:, 1], mine[:, 2])
                low, high = curve(notes["vlo"]), curve(notes["vhi"])
                if not low <= target <= high:
                    continue
                vlock = brentq(lambda v: curve(v) - target, notes["vlo"], notes["vhi"])
                code = code_for(args.rule, ratio, float(curve.derivative()(vlock)), target)
                for phase in range(3):
                    handle.write(f"{ratio} {band} {phase} {code} {vlock:.4f} 1\n")


if __name__ == "__main__":
    main()
