"""Draw the tuning curves and the lock transient from one corner's blocks and loop bench folders.

    python3 doc/plots/make_plots.py BLOCKS_FOLDER LOOP_FOLDER CORNER

The folders are those of `blocks.py blocks` and `blocks.py loop` runs (under signoff:
build/signoff/.../spec/blocks/CORNER and .../spec/loop/CORNER). The PNG files are written beside this
script and are committed as generated files.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402

SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}


def tuning(folder, corner):
    table = measure.read_table(folder / "ring_band" / "ring_table.txt", 3)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, (volts, freqs) in measure.band_curves(table).items():
        axes.plot(volts, freqs / 1e6, marker=".", linewidth=1, label=f"{band}")
    axes.axhspan(600, 1200, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"lt_ring bands 0 to 15, schematic, {corner} (ring_band.sp)")
    axes.legend(title="band", fontsize=6, ncol=4)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / f"tuning_{corner}.png")


def lock(folder, corner):
    settle = measure.read_wrdata(folder / "loop_settle" / "settle_wave.txt",
                                 ["ref", "fb", "vctrl", "c2", "phase"])
    step = measure.read_wrdata(folder / "loop" / "loop_wave.txt", blocks.LOOP_TRACES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    for wave, label in ((settle, "settling run (fitted ring and divider)"),
                        (step, "transistor run (every block)")):
        times, errors = blocks.phase_track(wave, SUPPLY[corner])
        top.plot(times * 1e6, errors * 1e12, marker=".", markersize=3, linewidth=1, label=label)
        if wave is step:
            model = measure.read_table(folder / "model_step" / "step.txt", 3)
            count = min(len(times), model.shape[0])
            top.plot(times[:count] * 1e6, model[:count, 1] * 1e12, linewidth=1,
                     label="model from the same preset")
    top.set_ylim(-1500, 1500)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"N = 24, 1.2 GHz, schematic, {corner} (loop_settle.sp, loop.sp)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(settle["time"] * 1e6, settle["vctrl"], linewidth=1, label="settling run")
    bottom.plot(step["time"] * 1e6, step["vctrl"], linewidth=1, label="transistor run")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("vctrl (V)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / f"lock_{corner}.png")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    blocks_folder, loop_folder, corner = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    tuning(blocks_folder, corner)
    lock(loop_folder, corner)


if __name__ == "__main__":
    main()
