"""Extracted against schematic ring: the ratio of two band tables of ring_band.sp, point by point.

    python3 benches/ring_compare.py EXTRACTED_TABLE SCHEMATIC_TABLE

Prints, as a Markdown table, the extracted frequency and its ratio to the schematic's for bands 0, 8 and 15 at
vlo, v1, vmid, v2 and vhi, then K/f in band 0 and the mean ratio over all points.
"""

import sys

import numpy as np

import measure

TAPS = {"vlo": 0, "v1": 1, "vmid": 3, "v2": 5, "vhi": 6}


def main(extracted_path, schematic_path):
    extracted = measure.band_curves(measure.read_table(extracted_path, 3))
    schematic = measure.band_curves(measure.read_table(schematic_path, 3))
    if sorted(extracted) != sorted(schematic):
        raise measure.MeasureError("the two tables hold different bands")
    print("| band | " + " | ".join(TAPS) + " |")
    print("|---|" + "---|" * len(TAPS))
    for band in (0, 8, 15):
        cells = []
        for index in TAPS.values():
            f_ext, f_sch = extracted[band][1][index], schematic[band][1][index]
            cells.append(f"{f_ext / 1e6:.0f} MHz ({f_ext / f_sch:.2f})")
        print(f"| {band} | " + " | ".join(cells) + " |")
    ratios = np.concatenate([extracted[b][1] / schematic[b][1] for b in extracted])

    def kf(curves):
        volts, freqs = curves[0]
        return (freqs[4] - freqs[2]) / (volts[4] - volts[2]) / freqs[3]

    print(f"\nK/f in band 0 at vmid: {kf(extracted):.3f} /V extracted, {kf(schematic):.3f} /V schematic")
    print(f"ratio over all {ratios.size} points: mean {ratios.mean():.3f}, {ratios.min():.3f} to {ratios.max():.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
