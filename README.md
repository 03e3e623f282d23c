# lithe-tile

lithe-tile is a per-tile integer-N clock PLL for a many-core accelerator on SKY130 at 1.8 V. From a
50 MHz reference it generates 150 MHz to 1.2 GHz for one tile's clock tree (200 fF), and is built to
retune within microseconds when the tile's DVFS target moves. A three-stage current-starved ring with
a 4-bit capacitor bank a stage covers 600 MHz to 1.2 GHz in 16 bands. The feedback divider is a
multi-modulus divider of TSPC 2/3 cells whose output is retimed by the ring clock, so that its delay
is the same for every ratio, and whose ratio bits are captured half a reference period away from the
division boundary, so that a retune never gives a stray ratio.

```
 ref 50M ─►┌─────┐ up ┌────┐ icp ┌─────┐ vctrl ┌──────────┐ ring ┌─────────┐ clk ┌────────┐
           │ PFD │───►│ CP │────►│ LPF │──┬───►│ ring VCO │──┬──►│ postdiv │────►│ buffer │─► tile 200 fF
   fb ───►└─────┘ dn └────┘     └─────┘  │    └──────────┘  │   │ 1/2/4   │     │ + gate │
    ▲               ▲ code[3:0]   ▲ force │     ▲ band[3:0]   │   └─────────┘     └────────┘
    │  ┌──────────┐ │             │    ┌──┴───┐ │             │                        ▲ gate
    └──┤ MMD 12-24├─┴──── logic ──┴────┤ vwin │─┘  ring16 ┌───┴──┐                     │
       │ retimed  │◄─ p[3:0], ext  ▲   └──────┘ ◄────────┤ ÷16  │       logic ────────┘
       └──────────┘                │  bias gen: ibias, iref, vlo vmid vhi v1 v2, frc_v
```

The analog blocks are hand-written SPICE subcircuits in `analog/`, one a file, wired together by
`analog/lt_core.sp`. The control logic, the block models, the noise budget and the ring's layout are
not built yet (see [Status](#status)).

## Results

Every figure below is schematic (kit devices with junction areas and estimated wire loads, no
extraction), from one `signoff run` of `signoff/lithe-tile.toml`. The bench is named with each row; `loop`
figures come from its transistor run unless marked as from the settling run (`doc/notes/loop.md`).

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| lowest ring frequency, all bands | blocks | 405 MHz | 301 MHz | 556 MHz | ≤ 600 MHz |
| highest ring frequency, all bands | blocks | 1572 MHz | 1242 MHz | 2032 MHz | ≥ 1200 MHz |
| smallest overlap of adjacent bands | blocks | 20.3 % | 13.5 % | 29.9 % | ≥ 3 % |
| divider delay spread, N = 12..24 | blocks | 0.04 ps | 0.02 ps | 0.03 ps | ≤ 10 ps |
| divider cycles at a stray ratio, 36 reloads | blocks | 0 | 0 | 0 | 0 |
| divider and post-divider speed (swept in steps) | blocks | 2100 MHz | 1560 MHz | 2800 MHz | ≥ 1560 MHz |
| prescaler speed over the fastest band | blocks | 2.04 | 2.58 | 1.58 | ≥ 1.2 |
| narrowest gated output pulse | blocks | 49.8 % | 48.2 % | 49.1 % | ≥ 40 % |
| static phase error, worst of 30 mismatch samples | pfdcp | 54.2 ps | 68.4 ps | 38.4 ps | ≤ 300 ps |
| 50 MHz spur at 1.2 GHz | loop | −46.9 dBc | −44.2 dBc | −55.4 dBc | ≤ −35 dBc at ss |
| power of the analog blocks at 1.2 GHz, 200 fF load | loop | 3.93 mW | 3.52 mW | 4.63 mW | ≤ 12 mW at tt, with the logic |
| lock time from the preset, settling run | loop | 0.88 µs | 1.02 µs | 0.72 µs | |
| locked at N = 24 | loop | 1 | 1 | 1 | 1 |

Bandwidth and phase margin after trim, relock, cold start, jitter, the monitor's rows, the model's
agreement with the transistors, and the logic's rows are not measured yet (see [Status](#status)).

## Getting started

lithe-tile needs ngspice 45, Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every figure against the
specification's limits and ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list (`signoff/pending`).

```
make loop            # closed transistor loop at N = 24, tt (CORNER=ss or ff for the others)
make test            # measurement tests, then signoff run on every configuration
```

`make blocks` runs the block benches at one corner. `make model`, `make ring-layout` and
`make datasheet` stop with an error until those parts exist.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | block subcircuits and `lt_core.sp` |
| `benches/` | ngspice decks, the bench script `blocks.py`, the deck runner and the measurement code |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code and the make targets |
| `doc/` | design notes and the design review |

## Status

This first loop holds every analog block as a first-cut transistor subcircuit, the block benches and
the closed loop at N = 24. The control logic (sequencer, band search, gain trim, lock detection, DVFS
sequencer, monitor and registers), the SystemVerilog real-number models with their bench, the Python loop
and noise budget, the ring's layout, the logic's OpenROAD flow, the datasheet and the four planted faults
are not built yet. Every row that they serve is on the pending list with its reason, and `make test`
prints that list at its end. The design review and what covers each of its findings are in
`doc/design_review.rst`, and the design notes, with every failure met and its fix, are in `doc/notes/`.

The closed loop uses the specification's two-run form, because the whole transistor deck runs at about
12 ms a time point and a run from a phase error to lock would take about 45 minutes a corner
(`doc/notes/loop.md`). The settling run puts the transistor bias, detector, pump and filter around an
oscillator and divider fitted to the band table and divider delay measured at the same corner. The
transistor run starts every block in lock from the settled filter state and steps the reference's phase
by 200 ps at cycle 10. Spur and power come from the transistor run.

CI (`.ci/run`) installs numpy, scipy, matplotlib and pytest from PyPI and make from Debian, then runs
`make test`. Its last run here, on a clean clone with 8 cores, took 32 minutes and ended in `SIGNOFF OPEN` (bench `loop` about 23 minutes a corner and `blocks` 13 to 16, each on one thread, run side by side).
