# lithe-tile

lithe-tile is a per-tile integer-N clock PLL for a many-core accelerator on SKY130 at 1.8 V. From a
50 MHz reference it generates 150 MHz to 1.2 GHz for one tile's clock tree (200 fF), and retunes within
microseconds when the tile's DVFS target moves. A three-stage current-starved ring with a 4-bit capacitor
bank a stage covers 600 MHz to 1.2 GHz in 16 bands. The feedback divider is a multi-modulus divider of TSPC
2/3 cells whose output is retimed by the ring clock, so that its delay is the same for every ratio, and
whose ratio bits are captured half a reference period away from the division boundary, so that a retune
never gives a stray ratio. Control logic on the reference clock starts the core, searches the band,
measures the ring's gain and trims the pump current to it, qualifies lock, retunes in band or across bands,
and monitors the output frequency.

The range is not met at ff with 1.89 V and 125 °C. There the slowest band runs 604.8 MHz at the bottom of the
control window (row ring_low_ff_hot in the sign-off run of 708149c, extracted), so N = 12, and with it 150, 300 and
600 MHz, cannot be generated at that corner. On that corner's tables the model serves every other N, and at the
five sign-off corners every N is served.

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

<!-- results: written by doc/datasheet.py (make datasheet) from one sign-off run; do not edit -->
The figures come from the sign-off run of `signoff/lithe-tile.toml` (report of 2026-12-23 22:02 UTC, inputs as in
commit 708149c) and the ring's own run of `signoff/lithe-tile-ring.toml` (report of 2026-12-23 21:23 UTC, inputs as in
commit 708149c), whose verdicts were OPEN and PASS. "Extracted" marks a transistor run in which the ring is its
extracted layout (capacitance only) and every other block its schematic, with kit devices, junction areas and
estimated routes between blocks. "Schematic" marks decks of schematic blocks alone, and "model" the real-number models
around the real logic, on the tables that the blocks bench took on the drawn ring at the same corner. The jitter is an
estimate from simulated sensitivities and device noise. "Not run" marks a corner at which the row does not bind, so
that sign-off leaves the figure out there.

| figure | kind | bench | tt | ss | ff | ss_cold | ss_rc_low | limit | status |
|---|---|---|---|---|---|---|---|---|---|
| lowest ring frequency, all bands, vlo..vhi of the corner | extracted | blocks | 403.7 MHz | 302.9 MHz | 564.1 MHz | 261.7 MHz | 432.9 MHz | ≤ 600 MHz | met |
| highest ring frequency, all bands | extracted | blocks | 1858.8 MHz | 1417.1 MHz | 2503.6 MHz | 1337.5 MHz | 1476.6 MHz | ≥ 1200 MHz | met |
| highest frequency of the drawn ring, loaded by the dividers | extracted | ring (lithe-tile-ring) | 1862 MHz | 1422 MHz | 2507 MHz | 1339 MHz | 1480 MHz | ≥ 1200 MHz | met |
| band 0 at v2 | extracted | blocks | 1841 MHz | 1404 MHz | 2481 MHz | 1324 MHz | 1468 MHz | design: ≥ 1260 MHz | reported |
| smallest overlap of adjacent bands | extracted | blocks | 17.0 % | 6.4 % | 26.3 % | 6.8 % | 2.4 % | ≥ 3 % | open |
| divider delay spread, N = 12..24 | schematic | blocks | 0.12 ps | 0.10 ps | 0.05 ps | 0.15 ps | 0.10 ps | ≤ 10 ps | met |
| divider cycles at a stray ratio, 36 reloads | schematic | sweeps | 0 | 0 | 0 | not run | not run | ≤ 0 at tt, ss, ff | met |
| divider and post-divider speed (MMD to 2 %, post-divider to 6 %) | schematic | sweeps | 2357 MHz | 1870 MHz | 2886 MHz | not run | not run | ≥ 1560 MHz at tt, ss, ff | met |
| prescaler speed over the fastest band, to 6 % | schematic, extracted | sweeps | 2.97 | 2.98 | 2.57 | not run | not run | ≥ 1.2 at tt, ss, ff | met |
| narrowest output pulse, gating at any phase and select steps across the latch edge | schematic | sweeps | 49.4 % | 47.3 % | 47.8 % | not run | not run | ≥ 40 % at tt, ss, ff | met |
| static phase error, worst of 30 mismatch samples | schematic | pfdcp | 60.9 ps | 62.4 ps | 56.8 ps | not run | not run | ≤ 300 ps at tt, ss, ff | met |
| bandwidth after trim, lock inside [v1, v2] | model | blocks | 1.12..2.17 MHz | 1.15..2.08 MHz | 1.02..2.24 MHz | 0.57..2.52 MHz | 1.42..2.20 MHz | ≥ 1 MHz, ≤ 4 MHz | open |
| phase margin after trim, lock inside [v1, v2] | model | blocks | 59.4° | 58.6° | 55.1° | 55.3° | 59.3° | ≥ 50° | met |
| relock, in band 23 → 24, to 0.1 % | model | blocks | 2.53 µs | 2.51 µs | 2.09 µs | 2.09 µs | 25.57 µs | ≤ 5 µs | open |
| slowest in-band retune over the cases' in-band steps, to 0.1 % | model | blocks | 3.01 µs | 3.31 µs | 29.55 µs | 3.11 µs | 31.75 µs | ≤ 5 µs | open |
| cold start, to 0.1 % | model | blocks | 25.8 µs | 28.6 µs | 25.8 µs | 29.1 µs | 26.2 µs | ≤ 30 µs | met |
| slowest cold start over 32 start phases and the ring table scaled by 0.997, 1 and 1.003 | model | blocks | 25.9 µs | 28.6 µs | 26.2 µs | 29.2 µs | 26.3 µs | ≤ 30 µs | met |
| jitter at 1.2 GHz, 10 kHz..25 MHz (estimate) | extracted, model | blocks | not run | 3.77 ps | not run | not run | not run | ≤ 12 ps at ss, stretch ≤ 10 ps at ss | met |
| monitor reading error, lock inside [v1, v2] | model | blocks | 0.000 % | 0.000 % | 0.000 % | 0.000 % | 0.000 % | ≤ 0.2 % | met |
| windows from a 1 % step to the flag | model | blocks | 1 | 1 | 1 | 1 | 1 | ≤ 2 windows | met |
| failed checks in the model's cases around the real logic | model | blocks | 0 | 0 | 1 | 0 | 6 | ≤ 0 | open |
| 50 MHz spur at the buffered 1.2 GHz output | extracted | loop | not run | −64.2 dBc | not run | not run | not run | ≤ −35 dBc at ss, stretch ≤ −42 dBc at ss | met |
| power of the analog blocks at 1.2 GHz, 200 fF load | extracted | loop | 7.07 mW | 6.00 mW | 8.08 mW | not run | not run | ≤ 12 mW at tt | met |
| locked at N = 24 (settling run, transistor run and lt_ctrl's lock flag) | extracted | loop | 1 | 1 | 1 | not run | not run | ≥ 1 at tt, ss, ff | met |
| model against transistors, 200 ps phase step | model, extracted | loop | 4.5 % | 9.3 % | 1.6 % | not run | not run | ≤ 20 % at tt, ss, ff | met |
| request for 24 written during a cold start's band search at 16, to 0.1 % at 1.2 GHz | model | blocks | 26.1 µs | 28.6 µs | 26.1 µs | 29.5 µs | 26.2 µs | design: ≤ 30 µs | reported |
| the same, written during the gain counts at 23 | model | blocks | 15.2 µs | 14.7 µs | 14.7 µs | 15.2 µs | 37.8 µs | design: ≤ 30 µs | reported |
| logic bench: failed checks | model | logic | 0 |  |  |  |  | ≤ 0 | met |
| logic bench: unknown outputs after reset | model | logic | 0 |  |  |  |  | ≤ 0 | met |
| logic bench: line coverage | model | logic | 93.1 % |  |  |  |  | ≥ 90 % | met |
| logic flow: worst setup slack, slow and fast libraries | extracted | flow | 1.504 ns |  |  |  |  | ≥ 0 ns | met |
| logic flow: worst hold slack | extracted | flow | 0.151 ns |  |  |  |  | ≥ 0 ns | met |
| logic flow: DRC errors | extracted | flow | 0 |  |  |  |  | ≤ 0 | met |
| logic flow: LVS errors | extracted | flow | 0 |  |  |  |  | ≤ 0 | met |
| logic flow: antenna violations | extracted | flow | 0 |  |  |  |  | ≤ 0 | met |
| power of the logic at 1.2 GHz | extracted | flow | 3.17 mW |  |  |  |  | ≤ 12 mW | met |
| power of analog blocks and logic | extracted | loop and flow | 10.24 mW |  |  |  |  | ≤ 12 mW | met |
<!-- end of results -->

The ring's range and the model's rows bind at five corners: tt, ss and ff, and two crossings of the
specification's ranges, ss_cold (ss, 1.71 V, −40 °C) and ss_rc_low (ss, 1.71 V, 125 °C, low resistors and
capacitors). The transistor loop, the detector and pump bench and the block sweeps bind at tt, ss and ff. The
bandwidth, margin and monitor rows are taken over the calibration entries whose lock voltage lies inside
[v1, v2], the window in which the logic admits a lock; entries outside it are reported apart. What is not met
yet stands in `signoff/pending` with its figure and reason, and `make test` prints that list at its end. Today
that is the drawn ring and its calibration at the two crossings (band overlap at ss_rc_low, bandwidth at
ss_cold, and the relock and model cases that follow from them), the ring's low end at ff with 1.89 V and
125 °C (design review D33), one heated-tile case at ff, the transistor
run's start (its phase error moves by 11 to 22 ps before the step, against an aim of 10 ps), the pump's
matching at codes 1 and 2, the ring table deck's load (30 fF in place of the three dividers, whose own load
moved the table by at most 0.055 % but one point in a run outside CI), and the CI and flow time budgets.

## Running it

On a machine with ngspice 45, Verilator 5, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts, Magic,
Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff` (the project's sign-off command) on the path, two
commands run the design:

```
make loop CORNER=tt     # the closed transistor loop at N = 24, with the model's step against it
make test               # unit tests, then signoff run on every configuration
```

Both first run `tools/setup.sh`, the step that CI runs too. It installs make from Debian if it is missing and the
Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest and klayout), and stops with a message if
one of the tools above is not on the path. The other targets:

```
make ring-layout          # draw the ring, check it, and extract it for the design-time runs
make blocks CORNER=ss     # table decks, model and budget at one corner (tables in build/tables/ss)
make sweeps CORNER=ss     # divider speed and reload, gate and select steps at one corner
make model CORNER=ss      # the model's cases and calibration sweep on those tables
make logic                # the logic's bench on the committed typical tables
make flow                 # the logic through the OpenROAD flow, with its checks and power (work in build/flow)
make cases                # copy build/tables/tt, with the digest of its sources, to tests/cases/tables_tt
make crossings            # each block's shortest bench at the other crossings, outside CI
make reported CORNER=tt   # figures that bind no row there (jitter at tt and ff, the ring's drift)
make datasheet            # datasheet, plots and the results table above, from the last sign-off run
```

`CORNER` is one of tt, ss, ff, ss_cold and ss_rc_low. `make ring-layout` writes the ring's extracted netlist to
`build/extracted/lt_ring.spice`, which the deck runner takes in place of the ring's schematic outside signoff
(`LT_SCHEMATIC=1` selects the schematic). The deck runner (`benches/ltsim.py`) runs ngspice on every call and keeps
nothing between runs, so every bench runs its own decks and a planted fault reruns its whole bench. Each bench logs
the wall and CPU time of its decks on the standard error.

## Sign-off

`signoff` judges every figure against the specification's limits and ends with one verdict line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. `make test`
runs it on both configurations: `signoff/lithe-tile-ring.toml` checks the drawn ring on its own (DRC in KLayout
and Magic, LVS in Magic and Netgen, and its top frequency at every corner), and `signoff/lithe-tile.toml` runs
every other row with the benches `blocks`, `sweeps`, `loop`, `pfdcp`, `logic` and `flow`. Four faults are planted
by `signoff` in a copy of the project (`tests/faults/`): the gain trim truncating instead of rounding (caught by
row logic_failures), the filter's R2 drawn at half its length (row bw_min_tt), and in the drawn ring the pbias
diode drawn at the starvers' size (row ring_high_drawn) and a starver's gate contact left out (LVS).

## CI

`.ci/run` runs `tools/setup.sh` (make from Debian if it is missing, the Python packages of `requirements.txt` from
PyPI, and a check that ngspice, signoff, Verilator, Icarus, Yosys, OpenROAD, Magic, Netgen and KLayout are on the
path), then `make test`, which draws the ring from its script before it runs `signoff` on both configurations. Its
run on a clean clone of 708149c with `../shared` beside it, an empty HOME and nothing else on the 8-core machine,
took 41.0 minutes of wall time (2460 s for `make test`) and 177.5 minutes of CPU time (10488 s user and 162 s
system), exit 0. It ended in `SIGNOFF PASS` for `signoff/lithe-tile-ring.toml` and `SIGNOFF OPEN` for
`signoff/lithe-tile.toml`: 31 of 38 spec items met, the other seven on the pending list, and both planted faults
caught. The reference commit 16822ad, run the same way on the same machine (with the lock of its time beside it),
took 24.7 minutes and 135.2 minutes of CPU time (7972 s user and 141 s system) and ended in `SIGNOFF PASS` for
both. Neither aim is met: the wall time is over 30 minutes, and the CPU time is 131 % of the reference's. CPU time
differs by nearly 2 between machines of this kind, so these figures compare only with each other. The loop bench,
whose code did not change since 3a2ff9b, took 8 to 10 % more CPU time in this run than in that one
(`doc/notes/ci_time.md`).

| bench, wall / CPU | 16822ad | 3a2ff9b | 708149c |
|---|---|---|---|
| `blocks` at tt, ss, ff (16822ad with the long sweeps) | 367 / 504, 338 / 485, 439 / 606 s | 241 / 277, 278 / 303, 263 / 318 s | 288 / 330, 328 / 358, 303 / 374 s |
| `blocks` at ss_cold, ss_rc_low | | 226 / 261, 235 / 267 s | 277 / 316, 274 / 310 s |
| `blocks` at ff, 125 °C | | 178 / 283 s | 196 / 292 s |
| `sweeps` at tt, ss, ff | | 225 / 264, 218 / 220, 279 / 332 s | 259 / 288, 225 / 240, 317 / 363 s |
| `loop` at tt, ss, ff | 796 / 737, 893 / 779, 874 / 822 s | 1388 / 1311, 1362 / 1203, 1644 / 1572 s | 1493 / 1419, 1487 / 1327, 1797 / 1720 s |
| `flow` (no corners) | 791 / 1230 s | 841 / 1261 s | 705 / 944 s |
| `logic` (no corners) | 178 / 309 s | 260 / 463 s | 283 / 496 s |
| fault `r2_half_length` (reruns `blocks`) | 240 / 492, 217 / 473, 307 / 599 s (three corners) | 162 / 264 s (tt) | 199 / 324 s (tt) |
| fault `trim_truncate` (reruns `logic`) | 112 / 301 s | 158 / 427 s | 190 / 531 s |
| whole run | 24.7 min / 135.2 min | 37.2 min / 166.4 min | 41.0 min / 177.5 min |

The benches log their own wall and CPU time (`pfdcp` is a deck that `signoff` runs; its 90 samples took 628 s in
the run of 49688c8, summed from their logs). Against the reference, the fault on the filter reruns `blocks` at one
corner and without the sweeps, the crossings add two corners of `blocks`, and the rows at ff with 125 °C a third.
Both loop decks at reltol 1e-4 and the transistor run's preset on the whole core's ring (a core point at each
corner) make the loop bench the largest part, and the loop bench at ff sets the wall time. The heated-tile cases
now ramp 0.2 % every 5 µs, which took about 110 CPU-s off `logic`. `doc/notes/ci_time.md` has the analysis, and the
pending list holds the budget (ci-budget) and the flow's share (flow-budget).

## Repository

| folder | contents |
|---|---|
| `analog/` | block subcircuits and `lt_core.sp` |
| `layout/` | `ring.py`, the klayout.db script that draws the ring |
| `rtl/` | the control logic `lt_ctrl`, its unit testbenches (`rtl/tb/`) and their runner |
| `model/` | real-number block models, the closed-loop cases, the step run and their runner |
| `budget/` | loop bandwidth, phase margin and jitter estimate |
| `flow/` | the logic's OpenROAD flow: its script, configuration, constraints and power workload (`flow/README.md`) |
| `tools/` | `setup.sh`, the set-up step of CI, `make loop` and `make test` |
| `benches/` | ngspice decks, the bench scripts `blocks.py` and `logic.py`, the deck runner and the measurement code |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | tests of the measurement code, models, budget and make targets; `cases/` holds test inputs, `faults/` planted bugs |
| `doc/` | the generated datasheet and its generator, logic reference, table formats, design notes, plots and the design review |

The analog blocks are hand-written SPICE subcircuits, one a file, wired together by `analog/lt_core.sp`. The
ring is drawn by `layout/ring.py`, device for device from its schematic, and every bench of
`signoff/lithe-tile.toml` simulates its extracted netlist. Each analog block has a real-number SystemVerilog model
that reads the tables the blocks bench writes, and the models close the loop around the real logic. The closed
loop on transistors takes the specification's two-run form: a settling run of the transistor bias, detector, pump
and filter around an oscillator and divider fitted to the bench's own points, then the whole core with the real
`lt_ctrl` through d_cosim, started in lock, with a 200 ps reference step, against the model's step.

![the drawn ring](doc/plots/layout_ring.png)

`doc/datasheet.md` gives the ports, registers, operation, results, area and plots. `doc/lt_ctrl.md` is the
logic's reference, `doc/tables.md` the format of the tables that the models read, and `doc/design_review.rst`
the review's findings with the test or run that covers each. The design notes in `doc/notes/` hold each block's
design, its results and every failure met with its fix; `doc/notes/loop.md` describes the two-run form of the
transistor loop and `doc/notes/ci_time.md` where CI's time goes.
