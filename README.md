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
The figures come from the sign-off run of `signoff/lithe-tile.toml` (report of 2026-12-22 04:44 UTC, inputs as in
commit c6aa19e) and the ring's own run of `signoff/lithe-tile-ring.toml` (report of 2026-12-22 04:14 UTC, inputs as in
commit c6aa19e), whose verdicts were PASS and PASS. "Extracted" marks a transistor run in which the ring is its
extracted layout (capacitance only) and every other block its schematic, with kit devices, junction areas and
estimated routes between blocks. "Schematic" marks decks of schematic blocks alone, and "model" the real-number models
around the real logic, on the tables that the blocks bench took on the drawn ring at the same corner. The jitter is an
estimate from simulated sensitivities and device noise. "Not run" marks a corner at which the row does not bind, so
that sign-off leaves the figure out there.

| figure | kind | bench | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|---|
| lowest ring frequency, all bands, vlo..vhi of the corner | extracted | blocks | 403.7 MHz | 302.9 MHz | 564.1 MHz | ≤ 600 MHz | met |
| highest ring frequency, all bands | extracted | blocks | 1858.8 MHz | 1417.1 MHz | 2503.6 MHz | ≥ 1200 MHz | met |
| highest frequency of the drawn ring, loaded by the dividers | extracted | ring (lithe-tile-ring) | 1862 MHz | 1422 MHz | 2507 MHz | ≥ 1200 MHz | met |
| band 0 at v2 | extracted | blocks | 1841 MHz | 1404 MHz | 2481 MHz | design: ≥ 1260 MHz | reported |
| smallest overlap of adjacent bands | extracted | blocks | 17.0 % | 6.4 % | 26.3 % | ≥ 3 % | met |
| divider delay spread, N = 12..24 | schematic | blocks | 0.12 ps | 0.10 ps | 0.05 ps | ≤ 10 ps | met |
| divider cycles at a stray ratio, 36 reloads | schematic | blocks | 0 | 0 | 0 | ≤ 0 | met |
| divider and post-divider speed (MMD to 2 %, post-divider to 6 %) | schematic | blocks | 2357 MHz | 1870 MHz | 2886 MHz | ≥ 1560 MHz | met |
| prescaler speed over the fastest band, to 6 % | schematic, extracted | blocks | 2.97 | 2.98 | 2.56 | ≥ 1.2 | met |
| narrowest output pulse, gating at any phase and select steps across the latch edge | schematic | blocks | 49.4 % | 47.3 % | 47.8 % | ≥ 40 % | met |
| static phase error, worst of 30 mismatch samples | schematic | pfdcp | 60.9 ps | 62.4 ps | 56.8 ps | ≤ 300 ps | met |
| bandwidth after trim, lock inside [v1, v2] | model | blocks | 1.12..2.17 MHz | 1.15..2.08 MHz | 1.02..2.24 MHz | ≥ 1 MHz, ≤ 4 MHz | met |
| phase margin after trim, lock inside [v1, v2] | model | blocks | 59.4° | 58.6° | 55.1° | ≥ 50° | met |
| relock, in band 23 → 24, to 0.1 % | model | blocks | 2.53 µs | 2.51 µs | 2.09 µs | ≤ 5 µs | met |
| cold start, to 0.1 % | model | blocks | 25.8 µs | 28.6 µs | 25.8 µs | ≤ 30 µs | met |
| jitter at 1.2 GHz, 10 kHz..25 MHz (estimate) | extracted, model | blocks | not run | 3.77 ps | not run | ≤ 12 ps at ss, stretch ≤ 10 ps at ss | met |
| monitor reading error, lock inside [v1, v2] | model | blocks | 0.000 % | 0.000 % | 0.000 % | ≤ 0.2 % | met |
| windows from a 1 % step to the flag | model | blocks | 1 | 1 | 1 | ≤ 2 windows | met |
| 50 MHz spur at the buffered 1.2 GHz output | extracted | loop | not run | −63.9 dBc | not run | ≤ −35 dBc at ss, stretch ≤ −42 dBc at ss | met |
| power of the analog blocks at 1.2 GHz, 200 fF load | extracted | loop | 7.08 mW | 6.00 mW | 8.09 mW | ≤ 12 mW at tt | met |
| locked at N = 24 (settling run, transistor run and lt_ctrl's lock flag) | extracted | loop | 1 | 1 | 1 | ≥ 1 | met |
| model against transistors, 200 ps phase step | model, extracted | loop | 3.9 % | 10.3 % | 3.9 % | ≤ 20 % | met |
| request for 24 written during a cold start's band search at 16, to 0.1 % at 1.2 GHz | model | blocks | 26.1 µs | 28.6 µs | 26.1 µs | design: ≤ 30 µs | reported |
| the same, written during the gain counts at 23 | model | blocks | 15.2 µs | 14.7 µs | 14.7 µs | design: ≤ 30 µs | reported |
| logic bench: failed checks | model | logic | 0 |  |  | ≤ 0 | met |
| logic bench: unknown outputs after reset | model | logic | 0 |  |  | ≤ 0 | met |
| logic bench: line coverage | model | logic | 93.1 % |  |  | ≥ 90 % | met |
| logic flow: worst setup slack, slow and fast libraries | extracted | flow | 1.248 ns |  |  | ≥ 0 ns | met |
| logic flow: worst hold slack | extracted | flow | 0.155 ns |  |  | ≥ 0 ns | met |
| logic flow: DRC errors | extracted | flow | 0 |  |  | ≤ 0 | met |
| logic flow: LVS errors | extracted | flow | 0 |  |  | ≤ 0 | met |
| logic flow: antenna violations | extracted | flow | 0 |  |  | ≤ 0 | met |
| power of the logic at 1.2 GHz | extracted | flow | 3.15 mW |  |  | ≤ 12 mW | met |
| power of analog blocks and logic | extracted | loop and flow | 10.23 mW |  |  | ≤ 12 mW | met |
<!-- end of results -->

On a machine with ngspice 45, Verilator 5, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts, Magic,
Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff` (the project's sign-off command) on the path, two
commands run the design:

```
make loop CORNER=tt     # the closed transistor loop at N = 24, with the model's step against it
make test               # unit tests, then signoff run on every configuration
```

Both first run `tools/setup.sh`, the step that CI runs too. It installs make from Debian if it is missing and the
Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest and klayout), and stops with a message if
one of the tools above is not on the path. It runs again only when it or `requirements.txt` changes.

The analog blocks are hand-written SPICE subcircuits in `analog/`, one a file, wired together by
`analog/lt_core.sp`. The control logic `lt_ctrl` is synthesisable SystemVerilog in `rtl/` (ports and
registers in `doc/lt_ctrl.md`). Each analog block has a real-number SystemVerilog model in `model/` that
reads its parameters from the tables that the block benches write (`doc/tables.md`), and the models close
the loop around the real logic. The loop and noise budget is Python in `budget/`.

The ring is drawn. `layout/ring.py`, a klayout.db script, draws `lt_ring` device for device from its schematic, and
`signoff/lithe-tile-ring.toml` checks the drawing on its own (DRC in KLayout and Magic, LVS in Magic and Netgen, and
the drawn ring's top at tt, ss and ff). Every bench of `signoff/lithe-tile.toml` simulates the ring's extracted
netlist, so the ring's rows, the loop and the model's tables are all taken on the drawn ring
(`doc/notes/lt_ring.md`).

![the drawn ring](doc/plots/layout_ring.png)

## Results

The table above and `doc/datasheet.md`, with its plots, are written by `make datasheet` from the last sign-off run,
so both give the same figures. The `loop` figures come from its transistor run, and the jitter estimate is described
in `doc/notes/budget.md`.

The bandwidth and phase margin rows are taken over the calibration entries whose lock voltage lies inside
[v1, v2], the window in which the logic admits a lock, and so is the monitor row's reading error. Entries that lock
between vlo and v1 or between v2 and vhi, which the logic reaches only through its band override or after drift, are
reported beside them (`bw_min_outside_mhz`, `pm_min_outside_deg`, `monitor_err_outside_pct`, and
`entries_unlocked_outside` for forced entries that the guard re-bands before lock), and they stand on the pending
list. The filter was re-placed for the phase margin (design review D23, `doc/notes/lt_pfd_cp_lpf.md`): C2 26 pF and
C1 0.4 pF, with R2 kept at the 16 kΩ that the trim assumes.

Some figures bind no row and are not run by sign-off. The ring's drift (10 ns against 2 µs, band 0) was
−0.008 %, −0.001 % and 0.001 % at tt, ss and ff in the clean-clone CI runs of 8f876f0 (tt) and bf75109 (ss, ff),
against a design aim of 0.05 %, and `make reported CORNER=x` runs it. The jitter estimate at tt and ff was 3.66 ps
and 4.26 ps (CI run of 8f876f0), and the former 55-cycle transistor runs gave a spur of −61.4 dBc at tt and
−65.2 dBc at ff (CI run of 341076d, former filter).

## Getting started

`signoff` judges every figure against the specification's limits and ends with one verdict line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`). The other targets:

```
make ring-layout        # draw the ring, check it, and extract it for the design-time runs
make blocks CORNER=ss   # block benches, tables, model and budget at one corner (tables in build/tables/ss)
make model CORNER=ss    # the model's cases and calibration sweep on those tables
make logic              # the logic's bench on the committed typical tables
make flow               # the logic through the OpenROAD flow, with its checks and power (work in build/flow)
make cases              # copy build/tables/tt, with the digest of its sources, to tests/cases/tables_tt
make crossings          # each block's shortest bench at the crossings, outside CI
make datasheet          # datasheet, plots and the results table above, from the last sign-off run
```

`make ring-layout` draws the ring, runs its configuration and writes its extracted netlist to
`build/extracted/lt_ring.spice`. Outside signoff, the deck runner takes that netlist in place of the ring's
schematic, and stops when it is missing or older than the schematic or the layout script, so run
`make ring-layout` before the other targets (`LT_SCHEMATIC=1` selects the schematic instead).

`make datasheet` reads the last sign-off run in `build/signoff` (`RUN=folder` for another) and writes
`doc/datasheet.md`, its plots in `doc/plots/` and the results table at the top of this file. It runs no simulation,
and it stops, writing nothing, when a report, figure or table that it needs is missing from the run.

The deck runner (`benches/ltsim.py`) runs ngspice on every call and keeps nothing between runs, so every bench
runs its own decks and a planted fault reruns its whole bench. A deck writes its figures as `name = number` lines to
`figures.txt` in its run folder; what it prints otherwise, the results of its `meas` lines among them, goes to its
log only. The runner and the bench scripts log each run's wall and CPU time on the standard error. The loop bench
compiles `benches/loop_logic.sv` with `rtl/` in Icarus into the run folder of its transistor run, where d_cosim
loads it.

## Layout of the repository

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
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code, models, budget and make targets; `cases/` holds test inputs, `faults/` planted bugs |
| `doc/` | the generated datasheet and its generator, logic reference, table formats, design notes, plots and the design review |

## Status

Every analog block is a transistor subcircuit, the ring is drawn and every bench simulates its extraction, the
control logic is built with its unit testbenches, every analog block has a real-number model closed around the real
logic, the loop and noise budget runs at every corner, every row of the specification is met at every
corner it binds, and the model follows the transistor loop's step response within the specification's 20 %, on the
same window tables and with the same code from `lt_trim` as the bandwidth and margin rows (design review D15). The
real `lt_ctrl` runs in the transistor loop through d_cosim, and goes through the stock OpenROAD flow on sky130hd
(`flow/`, `doc/notes/flow.md`). The post-divider takes its select through static latches in the ring domain
(design review D5). What stays open: CI's CPU time against its budget and the flow bench's share of it, the loop
decks' tolerance, the pump's matching at codes 1 and 2 under mismatch, the ring's overlap at one crossing of the
specification's ranges (ss with low resistors and capacitors, run outside CI), and the calibration entries
outside [v1, v2], which are reported but not bound.
Each of these is on the pending list with its reason, and `make test` prints that list at its end.

`signoff run --release` was run once on each configuration, on a clean clone of c6aa19e on 2026-12-22, after the CI
run. It ended in `SIGNOFF PASS` for `signoff/lithe-tile-ring.toml` (6 checks, both faults) and `SIGNOFF PASS` for
`signoff/lithe-tile.toml` (31 of 31 rows, the goal and both faults). The release bars judge the specification's rows,
the goal and the faults, so the pending items above (CI time, the flow's CPU share, the loop decks' tolerance, the
pump's matching at codes 1 and 2, the crossing ss_rc_low and the entries outside [v1, v2]) do not enter that verdict
and stay open.

The logic closes the tile's gate before anything moves the ring off its target (a cross-band decision, a re-band, a
loss of lock), starts every search with the force at vmid, keeps the output closed while a request is pending at a
decision point, powers down in the order gate, clr, en, never drops a retune decision for a re-band trip, bounds
re-band, and refuses a TRIM outside 17..277 (`doc/lt_ctrl.md`, and `doc/notes/lt_ctrl.md` for what failed before).
Every model case checks, at every reference cycle, that N, band and the force move only behind a closed gate (N also
in an admitted in-band retune) and that the tile's clock stays under the higher of its old and new targets and 1.2
GHz by 0.1 %. Cycles above that bound while the testbench itself steps or breaks the ring are counted apart
(`tile_faults_disturbed`, no row) and listed in `doc/notes/model.md`. The logic bench runs on typical tables of the
drawn ring whose first line names the digest of their sources, and a unit test fails when the sources change. The
design review and what covers each finding are in `doc/design_review.rst`, and the design notes, with every failure
met and its fix, are in `doc/notes/`.

Four faults are planted by `signoff` in a copy of the project (`tests/faults/`), each a slip a designer could make:
the gain trim truncating instead of rounding (`trim_truncate`, caught by row logic_failures), the filter's R2 drawn
at half its length (`r2_half_length`, caught by row bw_min, a row of the model), and in the drawn ring the pbias
diode drawn at the starvers' size (`pbias_diode_size`, caught by row ring_high_drawn of the ring's own deck bench)
and the gate contact of stage 2's pfet starver left out of the layout script (`starver_gate_contact`, caught by
LVS), both in `signoff/lithe-tile-ring.toml`.

The closed loop uses the specification's two-run form, because the whole transistor deck runs at about
12 ms a time point and a run from a phase error to lock would take about 45 minutes a corner
(`doc/notes/loop.md`). The loop bench measures its band's row of the window table, the pump, the divider delay
at 24, the detector and the filter at its own corner, and takes the pump code from the real `lt_trim` on that row.
The settling run puts the transistor bias, detector, pump and filter around an oscillator and divider fitted to
those points. The transistor run starts every block in lock from the settled filter state at that code, steps
the reference's phase by 200 ps at cycle 10 and runs 30 cycles after the step (45 at ss, where the spur is taken
over the last 40), and at least 47 cycles in all, so that the logic's second count window ends inside it. The real `lt_ctrl` runs in it through ngspice's d_cosim, drives the core's control pins from
the first reference edge and must report lock before the end of the run and hold it. Spur and power come from the transistor run, and the step model runs on the same window row at
the same code.

CI (`.ci/run`) runs `tools/setup.sh` (make from Debian if it is missing, the Python packages of
`requirements.txt` from PyPI, and a check that ngspice, signoff, Verilator, Icarus, Yosys, OpenROAD, Magic, Netgen
and KLayout are on the path), then `make test`, which draws the ring from its script before it runs `signoff` on
both configurations. Its last run, on a clean clone of commit c6aa19e with `../shared` beside it, an empty HOME and
8 cores, took 32.2 minutes of wall time (1930 s for `make test`) and 167.4 minutes of CPU time (9875 s user and
168 s system), and ended in `SIGNOFF PASS` for `signoff/lithe-tile-ring.toml` and `SIGNOFF PASS` for
`signoff/lithe-tile.toml` (31 of 31 rows, the goal and both faults), exit 0. The reference commit bf75109, run alone
on the same machine just before it, took 29.3 minutes and 154.6 minutes of CPU time (9120 s user and 156 s system),
against 22.7 and 120.5 minutes on 2026-12-21. CPU time differs by nearly 2 between machines of this kind and by
about 1.5 on one machine within a day, so these figures compare only with each other.

| bench (c6aa19e) | tt | ss | ff |
|---|---|---|---|
| `blocks`, wall / CPU | 418 / 562 s | 382 / 549 s | 523 / 708 s |
| `loop`, wall / CPU | 1090 / 1023 s | 1197 / 1067 s | 1247 / 1184 s |
| of which the transistor run with `lt_ctrl`, wall / CPU | 749 / 746 s (47 cycles) | 806 / 787 s (55 cycles) | 899 / 896 s (47 cycles) |
| `flow` (no corners), wall / CPU | 1025 / 1595 s | | |
| `logic` (no corners), wall / CPU | 201 / 343 s | | |
| fault `r2_half_length` (reruns `blocks`), wall / CPU | 270 / 549 s | 243 / 526 s | 344 / 668 s |
| fault `trim_truncate` (reruns `logic`), wall / CPU | 127 / 350 s | | |

The benches log their own wall and CPU time (`pfdcp` is a deck that `signoff` runs, and its 90 samples were not
summed for this run). Neither aim is met on this machine today: CI took 32.2 minutes against 30, and 108 % of
the reference's CPU time against 60 %. The reference's own run took 29.3 minutes here. Since the last
measurement the run gained the logic's flow (1595 CPU-s, over its own aim of a tenth of the reference), the logic
in the transistor loop and the two-window lock that it needs (about 20 % more CPU in the transistor run at tt and
ff) and the post-divider's select bench (about 30 CPU-s a corner, twice with the fault), and lost a third of
`pfdcp`'s time and most of the ring noise deck's. The reference was measured with the deck cache, which served its
loop bench's block decks and its fault reruns. Without it, the benches that the rows need take about 69 % of the
reference before any fault, and `r2_half_length`, the fault that moves a row of the model, reruns the whole blocks
bench at three corners, because the locked rows read the model's rows and the long sweeps' rows from the one bench
`blocks` and `signoff` refuses two benches of one name. The attempts, the fault candidates tried on the jitter row
(which binds at ss alone) and the analysis are in `doc/notes/ci_time.md`. The pending list holds the budget
(ci-budget) and the flow's share (flow-budget).
