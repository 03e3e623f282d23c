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

RESULTS_TABLE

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
`make test`. CI_TIME
