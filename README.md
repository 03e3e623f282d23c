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

## Results

Every figure below is schematic (kit devices with junction areas and estimated wire loads, no extraction)
or model (the real-number models around the real logic, on the tables that the block benches wrote at the
same corner), from one `signoff run` of `signoff/lithe-tile.toml` in the clean-clone CI run described under
[Status](#status). The bench is named with each row. `loop` figures come from its transistor run unless
marked as from the settling run, and the jitter is an estimate (`doc/notes/budget.md`).

| figure | kind | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|---|
| lowest ring frequency, all bands, vlo..vhi of the corner | schematic | blocks | 391 MHz | 296 MHz | 539 MHz | ≤ 600 MHz |
| highest ring frequency, all bands | schematic | blocks | 1737 MHz | 1416 MHz | 2206 MHz | ≥ 1200 MHz |
| band 0 at v2 (extraction allowance at ss) | schematic | blocks | 1706 MHz | 1393 MHz | 2164 MHz | plan: ≥ 1380 MHz at ss |
| smallest overlap of adjacent bands | schematic | blocks | 16.2 % | 10.5 % | 25.9 % | ≥ 3 % |
| ring drift, 10 ns against 2 µs, band 0 | schematic | blocks | 0.004 % | −0.001 % | 0.0004 % | plan: ≤ 0.05 % |
| divider delay spread, N = 12..24 | schematic | blocks | 0.12 ps | 0.10 ps | 0.05 ps | ≤ 10 ps |
| divider cycles at a stray ratio, 36 reloads | schematic | blocks | 0 | 0 | 0 | 0 |
| divider and post-divider speed, to 1 % | schematic | blocks | 2386 MHz | 1902 MHz | 2901 MHz | ≥ 1560 MHz |
| prescaler speed over the fastest band | schematic | blocks | 3.54 | 3.30 | 3.20 | ≥ 1.2 |
| narrowest gated output pulse | schematic | blocks | 49.8 % | 48.2 % | 49.1 % | ≥ 40 % |
| static phase error, worst of 30 mismatch samples | schematic | pfdcp | 55.5 ps | 66.3 ps | 52.7 ps | ≤ 300 ps |
| bandwidth after trim, lock inside [v1, v2] | model | blocks | 1.29..2.03 MHz | 1.42..1.99 MHz | 1.40..2.15 MHz | 1..4 MHz |
| phase margin after trim, lock inside [v1, v2] | model | blocks | 54.1° | 52.4° | 53.1° | ≥ 50° |
| relock, in band 23 → 24, to 0.1 % | model | blocks | 2.09 µs | 2.43 µs | 2.05 µs | ≤ 5 µs |
| cold start, to 0.1 % | model | blocks | 25.8 µs | 28.2 µs | 25.8 µs | ≤ 30 µs |
| jitter at 1.2 GHz, 10 kHz..25 MHz (estimate) | schematic, model | blocks | 6.59 ps | 7.68 ps | 5.60 ps | ≤ 12 ps at ss |
| monitor reading error | model | blocks | 0.000 % | 0.000 % | 0.000 % | ≤ 0.2 % |
| windows from a 1 % step to the flag | model | blocks | 1 | 1 | 1 | ≤ 2 |
