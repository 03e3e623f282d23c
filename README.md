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

Every figure below comes from one `signoff run` of `signoff/lithe-tile.toml` in the clean-clone CI run described
under [Status](#status), unless its row says otherwise. "Extracted" marks a transistor run in which the ring is its
extracted layout (capacitance only) and every other block its schematic (kit devices with junction areas and
estimated routes between blocks). "Model" marks the real-number models around the real logic, on the tables that
the block benches wrote on the drawn ring at the same corner. The bench is named with each row, and `loop` figures
come from its transistor run. The jitter is an estimate from simulated sensitivities and device noise
(`doc/notes/budget.md`).

| figure | kind | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|---|
| lowest ring frequency, all bands, vlo..vhi of the corner | extracted | blocks | 403 MHz | 303 MHz | 563 MHz | ≤ 600 MHz |
| highest ring frequency, all bands | extracted | blocks | 1859 MHz | 1417 MHz | 2503 MHz | ≥ 1200 MHz |
| highest frequency of the drawn ring, loaded by the dividers | extracted | ring (lithe-tile-ring) | 1862 MHz | 1422 MHz | 2507 MHz | ≥ 1200 MHz |
| band 0 at v2 | extracted | blocks | 1841 MHz | 1404 MHz | 2480 MHz | design: ≥ 1260 MHz |
| smallest overlap of adjacent bands | extracted | blocks | 17.0 % | 6.6 % | 26.4 % | ≥ 3 % |
| ring drift, 10 ns against 2 µs, band 0 | extracted | blocks | −0.008 % (1) | −0.001 % | 0.001 % | design: ≤ 0.05 % at ss and ff |
| divider delay spread, N = 12..24 | schematic | blocks | 0.12 ps | 0.10 ps | 0.05 ps | ≤ 10 ps |
| divider cycles at a stray ratio, 36 reloads | schematic | blocks | 0 | 0 | 0 | 0 |
| divider and post-divider speed, to 1 % | schematic | blocks | 2386 MHz | 1902 MHz | 2901 MHz | ≥ 1560 MHz |
| prescaler speed over the fastest band | schematic, extracted | blocks | 3.31 | 3.30 | 2.82 | ≥ 1.2 |
| narrowest gated output pulse | schematic | blocks | 49.8 % | 48.2 % | 49.1 % | ≥ 40 % |
| static phase error, worst of 30 mismatch samples | schematic | pfdcp | 55.5 ps | 66.3 ps | 52.7 ps | ≤ 300 ps |
| bandwidth after trim, lock inside [v1, v2] | model | blocks | 1.23..2.10 MHz | 1.13..1.99 MHz | 1.04..2.15 MHz | 1..4 MHz |
| phase margin after trim, lock inside [v1, v2] | model | blocks | 53.7° | 52.3° | **49.7°** (pending) | ≥ 50° |
| relock, in band 23 → 24, to 0.1 % | model | blocks | 2.47 µs | 2.51 µs | 2.43 µs | ≤ 5 µs |
| cold start, to 0.1 % | model | blocks | 25.9 µs | 28.6 µs | 25.8 µs | ≤ 30 µs |
| jitter at 1.2 GHz, 10 kHz..25 MHz (estimate) | extracted, model | blocks | 3.66 ps (1) | 3.80 ps | 4.26 ps (1) | ≤ 12 ps at ss |
| monitor reading error | model | blocks | 0.000 % | 0.000 % | 0.000 % | ≤ 0.2 % |
| windows from a 1 % step to the flag | model | blocks | 1 | 1 | 1 | ≤ 2 |
| 50 MHz spur at the buffered 1.2 GHz output | extracted | loop | −61.4 dBc | −66.5 dBc | −65.2 dBc | ≤ −35 dBc at ss |
| power of the analog blocks at 1.2 GHz, 200 fF load | extracted | loop | 7.04 mW | 6.04 mW | 8.05 mW | ≤ 12 mW at tt, with the logic |
| locked at N = 24 (settling and transistor runs) | extracted | loop | 1 | 1 | 1 | 1 |
| model against transistors, 200 ps phase step | model, extracted | loop | 3.3 % | 3.8 % | 6.8 % | ≤ 20 % |
| request for 24 written during a cold start's band search at 16, to 0.1 % at 1.2 GHz | model | blocks | 25.7 µs | 28.5 µs | 26.1 µs | design: ≤ 30 µs |
| the same, written during the gain counts at 23 | model | blocks | 15.1 µs | 14.7 µs | 14.7 µs | design: ≤ 30 µs |
| logic bench: failed checks, line coverage, unknown outputs after reset | model | logic | 0, 93.1 %, 0 | | | 0, ≥ 90 %, 0 |

(1) The jitter at tt and ff and the ring's drift at tt bind no row, so CI no longer runs them. These three figures
come from the clean-clone CI run of the same design one commit earlier (8f876f0), and `make reported CORNER=tt`
runs them again.

The bandwidth and phase margin rows are taken over the calibration entries whose lock voltage lies inside
[v1, v2], the window in which the logic admits a lock. Entries that lock between vlo and v1 or between v2
and vhi, which the logic reaches only through its band override or after drift, are reported beside them
(`bw_min_outside_mhz`, `pm_min_outside_deg`, and `entries_unlocked_outside` for forced entries that the guard
re-bands before lock), and they stand on the pending list. The phase margin at ff misses its row by 0.3°, set by a
lock within 6 to 10 mV of v2 where the drawn ring's band curves flatten; the three attempts and the analysis are in
`doc/notes/lt_ring.md`.

## Getting started

lithe-tile needs ngspice 45, Verilator 5 and Icarus Verilog 13, Python 3 with numpy, scipy, matplotlib and
pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges
every figure against the specification's limits and ends with one verdict line. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`).

```
make ring-layout        # draw the ring, check it, and extract it for the design-time runs
make blocks CORNER=ss   # block benches, tables, model and budget at one corner (tables in build/tables/ss)
make model CORNER=ss    # the model's cases and calibration sweep on those tables
make loop CORNER=ss     # closed transistor loop at N = 24 and the model's step against it
make logic              # the logic's bench on the committed typical tables
make cases              # copy build/tables/tt, with the digest of its sources, to tests/cases/tables_tt
make crossings          # each block's shortest bench at the crossings, outside CI
make test               # measurement and model tests, then signoff run on every configuration
```

`make ring-layout` draws the ring, runs its configuration and writes its extracted netlist to
`build/extracted/lt_ring.spice`. Outside signoff, the deck runner takes that netlist in place of the ring's
schematic, and stops when it is missing or older than the schematic or the layout script, so run
`make ring-layout` before the other targets (`LT_SCHEMATIC=1` selects the schematic instead).
`make datasheet` stops with an error until the datasheet exists.

The deck runner (`benches/ltsim.py`) runs ngspice on every call and keeps nothing between runs, so every bench
runs its own decks and a planted fault reruns its whole bench. A deck writes its figures as `name = number` lines to
`figures.txt` in its run folder; what it prints otherwise, the results of its `meas` lines among them, goes to its
log only. The runner and the bench scripts log each run's wall and CPU time on the standard error.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | block subcircuits and `lt_core.sp` |
| `layout/` | `ring.py`, the klayout.db script that draws the ring |
| `rtl/` | the control logic `lt_ctrl`, its unit testbenches (`rtl/tb/`) and their runner |
| `model/` | real-number block models, the closed-loop cases, the step run and their runner |
| `budget/` | loop bandwidth, phase margin and jitter estimate |
| `benches/` | ngspice decks, the bench scripts `blocks.py` and `logic.py`, the deck runner and the measurement code |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code, models, budget and make targets; `cases/` holds test inputs, `faults/` planted bugs |
| `doc/` | logic reference, table formats, design notes, plots and the design review |

## Status

Every analog block is a transistor subcircuit, the ring is drawn and every bench simulates its extraction, the
control logic is built with its unit testbenches, every analog block has a real-number model closed around the real
logic, the loop and noise budget runs at every corner, and the model follows the transistor loop's step response
within the specification's 20 %. The logic's OpenROAD flow, the datasheet, the logic in the transistor loop and the
post-divider's select retiming (design review D5) are not built yet, and the phase margin at ff misses its row by
0.3° on the drawn ring. Nor are the removal of the deck cache, the agreement row's step model on the window tables
and the filter bench's real load (D13, D15 and D16). Each of these is on the pending list with its reason, and `make
test` prints that list at its end.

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
over the last 40). Spur and power come from the transistor run, and the step model runs on the same window row at
the same code.

CI (`.ci/run`) installs numpy, scipy, matplotlib, pytest and klayout from PyPI and make from Debian, checks that
ngspice, signoff, Verilator and Icarus are on the path, then runs `make test`, which draws the ring from its script
before it runs `signoff` on both configurations. Its last run, on a clean clone of commit 341076d with `../shared`
beside it, an empty HOME and 8 cores, alone on the machine, took 38.8 minutes of wall time (2327 s under
`/usr/bin/time`) and 201 minutes of CPU time (11841 s user and 194 s system), and ended in `SIGNOFF PASS` for
`signoff/lithe-tile-ring.toml` (under 2 minutes) and `SIGNOFF OPEN` for `signoff/lithe-tile.toml`, exit 0. The
benches run side by side, each running its ngspice decks and model cases two at a time on one thread each: `loop`
1393, 1474 and 1525 s at tt, ss and ff, of which the transistor run with the extracted ring took 959, 1070 and
1087 s, `blocks` 870, 1110 and 1128 s, `logic` 282 s, then 298 s for the three planted circuit and logic faults
(whose circuit reruns take their unchanged decks from the deck cache). The wall time is above the 30 minutes aimed
at. CPU time differs by nearly 2 between machines of this kind, so these figures compare only with runs on the
same machine. There, right after it and alone, the reference commit bf75109 took 36.6 minutes of wall time
(2194 s) and 193 minutes of CPU time (11417 s user and 189 s system), with `logic` at 184 s: the new model cases
cost the logic bench about 100 s, mostly in Icarus. An earlier run of 93e0f29 on the same machine (the same logic,
before the two request cases shared their checks) took 43.5 minutes and 222 CPU-minutes; that spread between runs
was not traced. Every figure of the table above but the two request rows and the logic bench's equals that of the
earlier run of d4c9762 (the same analog design), whose logic bench gave 91.6 % line coverage.
