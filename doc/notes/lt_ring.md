# lt_ring

The oscillator is a three-stage current-starved ring. Each stage is an inverter switch pair between a pfet starver from
`pbias` and an lvt nfet starver from `nbias`. One bias leg sets both starvers. Its current, the sum, is a fixed part of
5 times the `ibias` input plus a control part that rises with `vctrl`. The sum is taken by the pfet diode on `pbias`
and copied through a second leg to `nbias`, and every starver carries 46/15 of the sum, less the share it loses while the
switches are in triode. The leg runs at three times the current of the first cut at the same current density, so its
devices add a third of the relative noise power.

The fixed part comes from a degenerated lvt mirror of the `ibias` diode. Both the diode and the copy have about 0.18 V
across a res_high_po in their sources, in the same ratio as the devices. The copy's gate is fed through a low-pass of
about 1 MΩ and 4 pF (pole near 40 kHz), so the noise of `lt_bias` and of the diode is filtered above the pole and
suppressed by the loop below it. The degeneration keeps the filter resistor's own noise, and the copy's, small against
the sum.

The control device is an lvt nfet with about 1.06 kΩ of res_high_po in its source (1.28 kΩ at ss, 0.88 kΩ at ff). The
resistor makes the control current nearly linear in `vctrl`, so its slope varies less between corners than that of a
bare device, and the band curves rise smoothly from vlo to vhi with no knee. The control device's drain goes to a wide
pfet diode near vdd, and two 1:1 mirrors fold the current into the sum. It cannot go to `pbias` directly, because
`pbias` sits near 0.45 V at ss and the device would leave saturation long before v2. The previous version capped the
control current at 0.875 × `ibias` with a mirror in its source, which flattened the top of every band at every corner
(see the failures below).

Each ring node carries the same 4-bit bank of cap_mim_m3_1 capacitors, switched to vss by nfets at the bottom plate.
Code 1 on a bit switches its capacitor in, so band 0 is the fastest and band 15 the slowest. A minimum pfet, gated by the
same bit, ties each bottom plate to its own ring node. While the bit is off, the pfet conducts whenever the node is high
and the plate follows the node, so the capacitor holds no charge and stays out of the load. While the bit is on, its gate
is at vdd and it is off. Node n3 drives the output stage, which is an inverter, a NAND with `en` and a buffer. Nodes n1
and n2 drive the same first inverter and the same NAND input load as dummies, so all three stages are loaded alike.

| port | direction | notes |
|---|---|---|
| vctrl | in | gate only, 17 to 28 fF over 0.5 to 1.2 V at tt, ss and ff (xmc gate and route, `.ac` at 1 MHz, schematic, deck not kept) |
| ibias | in | 43 to 63 µA from `lt_bias`, degenerated diode to vss at about 0.87 to 0.90 V |
| band3..band0 | in | 0 / vdd, MSB first, about 22 fF on band3 down to 10 fF on band0 (estimated) |
| en | in | 0 / vdd, about 15 fF (estimated from gate area, with the timer resistor's end) |
| out | out | 0 / vdd, drives 30 fF |
| vdd, vss | supply | |

## Sizes

| device | size (µm) | reason |
|---|---|---|
| xmd, ibias diode | lvt 16 / 2 | long for flicker |
| xrsd, xrsf, mirror degeneration | res_high_po w = 1 and 5, l = 10 | about 0.18 V, same ratio as xmf to xmd |
| xmf, fixed part | lvt 80 / 2 | 5 × `ibias`, so that the control part sets more of the sum and K/f holds with the drawn ring's wiring |
| xrf, xcf, gate filter | res_high_po 0.35 / 1090, MIM 45 × 45 | about 1 MΩ and 4 pF |
| xmbyp, filter bypass | nfet 1 / 0.15 | small, so that its release moves the filter node by well under 1 mV |
| xrt, xct, bypass timer | res_high_po 0.35 / 1090, MIM 30 × 30 | about 1 MΩ and 1.8 pF, opens the bypass after `lt_bias` has settled |
| xmc, control part | lvt 12 / 0.4 | wide, so the resistor sets the slope |
| xrc, control degeneration | res_high_po 6.5 / 20 | about 1.06 kΩ at tt with the kit's head resistance, sets K/f |
| xmpc, xmpc2, fold diode and copy | pfet 96 / 1 | wide, so the fold diode takes little of the control device's headroom at ss |
| xmnc, xmnc2, fold nfet mirror | lvt 12 / 1 | |
| xmpd, xmpm, pbias diode and copy | pfet 15 / 0.3 | same density as the starvers |
| xmnb, nbias diode | lvt 7.5 / 0.3 | |
| xmps1..3, pfet starvers | 46 / 0.3 | 46/15 × xmpd, for the drawn ring's wiring |
| xmns1..3, nfet starvers | lvt 23 / 0.3 | 46/15 × xmnb |
| xmpi, xmni, inverter switches | pfet 12 / 0.15, lvt 6 / 0.15 | short and wide, so the starver sets the current |
| bank capacitors | l = 4.4, w = 1.79, 3.27, 6.38, 12.91 | binary in (w + 0.15) · (l + 0.15), the two small ones 13 % and 5 % over; 2.05 times the first cut's, and 4.4 µm tall so that a bank fits over its switches |
| bank switches | nfet 0.84, 1.68, 3.36, 6.72 / 0.15 | twice the first cut's, because at the minimum width the unit counted for a third of the next bit at ss; with the bank about twice as large, Ron · C stays near the first cut's estimate (under 15 ps, not simulated) |
| xmh, plate holders | pfet 0.42 / 0.15 | one per capacitor |
| xmop, xmon, stage outputs | pfet 1.68 / 0.15, nfet 0.84 / 0.15 | the third drives the NAND over its drawn route; the other two are its dummies |
| xmgp, xmgn, NAND, and xmlp, xmln, its dummy loads | pfet 2.52 / 0.15, nfet 1.68 / 0.15 | drives the buffer |
| xmbp, xmbn, output buffer | pfet 8 / 0.15, nfet 4 / 0.15 | the three dividers and their route, about 60 fF |

The starvers, mirrors and control device use twice the minimum length or more, for flicker. The inverter switches do
not. With 0.3 µm switches the ring was limited by the switches rather than the starvers at ss.

The two small capacitors are above a binary weight, because the plate parasitics and the small switches make them
count for less than their share. In the first cut (l = 1) they were 20 % and 5 % over; with exact binary weights the
step from band 1 to band 2 at ss was 15.7 % against 11.4 % from band 0 to band 1. Reshaped to l = 4.4 with the same
widths, the unit is 13 % over and the next one 5 %.

The schematic carries no wire loads, since every bench simulates the extracted netlist of the drawn ring. The
first cut carried 0.2 fF per µm of estimated route (25 µm on each ring node), which the drawing showed to be far
short (see the drawn ring below).

## Layout

`layout/ring.py` draws the ring with klayout.db from `analog/lt_ring.sp`. It reads every device's nets and size from
the schematic, so the two cannot drift apart, and places them by hand-written lists. `make ring-layout` writes
`build/layout/lt_ring.gds`, runs `signoff/lithe-tile-ring.toml` (DRC in the kit's KLayout deck and Magic's full
rules, LVS by Magic and Netgen, extraction of capacitance and the `ring` bench at tt, ss and ff) and writes the
extracted netlist to `build/extracted/lt_ring.spice`. Under signoff every bench of `signoff/lithe-tile.toml`
simulates that netlist, and outside it `benches/ltsim.py` takes it in place of the schematic (it stops if the
netlist is older than the schematic or the script, and `LT_SCHEMATIC=1` selects the schematic).

![drawn ring](../plots/layout_ring.png)

The ring is about 373 by 107 µm. A lower row holds, from the left, the two 1 MΩ filter and timer resistors folded
in 50 legs, the bias leg, the control part and the enable logic, then the ring's starvers, resets, dummies and
switches, and the output NAND and buffer. Each device is a column of fingers with its gate contact at its right
end and tap columns between the devices, so every device has its substrate or well tie within about ten micrometres
(`xmf` is drawn in five parts with taps between them for the same reason). Every net runs on a horizontal
metal-2 track in the channel above the row, reached by a metal-1 strap from each stripe. The track plan is
written by hand, with vss or vdd tracks between the bias lines and the ring nodes.

The three stages share their groups: the three nfet starvers, the three resets and dummies, and the three nfet
switches stand side by side, then the pfet switches, dummies and starvers, so that each ring node spans the same
part of the row. The three ring-node tracks lie nearest the row with a free track between each pair, and are
drawn equally long. The output inverter of stage 3 and the NAND stand at the boundary between the nfet and pfet
groups, so that `o` stays short, and the buffer's two devices at the outer ends of the groups.

Each stage's bank is a tile above the channel, with the stage 2 tile over the switches and those of stages 1 and 3
beside it. The four capacitors stand side by side, 4.4 µm tall. Under each capacitor its switch (lower row of the
tile) and its holder (upper row, facing down) have their drains on one vertical line, and the capacitor's
bottom plate drops on metal 3 straight onto both drains through via stacks, so a plate node has no track. The
top plates are joined on metal 4 below the capacitors and reach the tile's channel and the ring node's track in
the lower channel through one metal-3 jumper each, outside the bank for stages 1 and 3 and between bits 2 and 3
for stage 2. The tile's channel carries the band lines, separated from the ring nodes by a vss track.

The filter and timer capacitors (45 and 30 µm square) stand over the bias part and drop their plates to the
lower channel.

## The drawn ring

Every figure of this section is extracted (capacitance only, signoff's `c`), unless it says schematic. The schematic
here is the bare one, with no wire loads.

### Design loop

The ring was drawn, extracted, measured and resized until the range rows and the loop and model rows held on it.
Each step below ran `ring_band.sp` through `benches/ltsim.py` on the netlist that `signoff extract` wrote for that
drawing (run folders not kept).

| step | drawing and sizes | ss: band 0 at v2, at vhi | ss: overlap, span margin, window K/f | ff: band 15 at vlo |
|---|---|---|---|---|
| first cut, first drawing | one row and one channel, every ring node and bank plate on a track | 767, 779 MHz | 15.1 %, 9.7 %, 0.31 /V | 484 MHz |
| 1 | starvers 7/3 of the sum, bank at twice its capacitance, larger output chain | 1176, 1188 MHz | 2.8 %, −2.9 %, 0.20 /V | 570 MHz |
| 2 | ring core redrawn: stage switches side by side, bank tiles with each switch and holder under its plate | 1320, 1334 MHz | 1.0 %, −5.5 %, 0.18 /V | 578 MHz |
| 3 | fixed part 5 × `ibias`, control resistor about 1.2 kΩ | 1311, 1328 MHz | 13.1 %, 8.1 %, 0.28 /V | 492 MHz |
| 4 | starvers 8/3 of the sum, control resistor about 1.06 kΩ | 1417, 1432 MHz | 11.5 %, 6.1 %, 0.24 /V | 554 MHz |
| 5 | bank switches twice as wide, starvers 46/15 of the sum, bank at l = 4.4 | 1404, 1417 MHz | 6.6 %, 0.7 %, 0.21 /V | 563 MHz |

The first drawing ran at 0.43 of the bare schematic in band 0 at tt (888 against 2044 MHz at vhi, `ring_drawn.sp`).
Each ring node carried 40 to 47 fF of wiring, against the 5 fF estimated, and each bank plate 5 to 13 fF, which loads
its node through the holder whenever the bit is off. Doubling the starvers (step 1) raised band 0 at vhi at tt from
888 to 1643 MHz (`ring_drawn.sp`), but the inverter switches then limited the current, so the frequency followed the
control current less and K/f fell to 0.20 /V at ss. With the bank doubled to keep band 15 under 600 MHz at ff, the
band steps outgrew the bands' spans. Redrawing the core (step 2) took the plate nodes from 5 to 13 fF down to 3 to
10 fF and gave the speed, but not the span. Moving a fifth of the sum from the fixed part to the control part (step 3)
restored K/f and the overlap. Two other variants ran beside it on the same drawing: a control resistor of about
1.5 kΩ (1287 MHz, overlap 10.8 %) and switches 1.25 times wider (1253 MHz, overlap 5.5 %, span margin −0.4 %), which
loaded the nodes more than they gained.

Step 3 met the range rows, but in the blocks bench at ss the model cases `slowed` and `slowed_23_24` failed,
because a ring slowed by 10 % could no longer hold 1.2 GHz in band 0. Step 4 gave the top back. In its CI run
(stopped once these figures were in) the blocks bench missed the relock row at ss (26.0 µs): N = 23 came to band 2,
the band nearest 1150 MHz at vmid, whose top at v2 is 1192 MHz, so 24 needed a search. The band steps at ss were
4.6, 15.3, 8.2 and 18.4 % for the first four bands, because at the minimum width the unit's switch counted for about
a third of the next bit at ss and 125 °C. Step 5 doubles every bank switch, which evens the steps (14.9, 13.8, 12.9,
9.8 % at ss on step 4 with the wider switches alone), and adds starver current for what the larger switches took from band 0.

Between steps 4 and 5 each candidate ring table ran through the model's cases and calibration sweep and the loop
budget (`model/run.py`, `budget/loop.py`), on step 4's CI tables with `ring.txt` replaced (runs not kept):

| candidate | tt | ss | ff |
|---|---|---|---|
| step 4 (CI run) | rows met | relock 26.0 µs | phase margin 49.72° |
| switches twice as wide, fixed part 4 ×, about 0.8 kΩ, starvers 46/15 | 5 forced entries inside [v1, v2] do not lock | rows met | 29 forced entries inside [v1, v2] do not lock |
| the same with starvers 50/15 | bandwidth 0.94 MHz | rows met | 17 forced entries inside [v1, v2] do not lock |
| switches twice as wide, starvers 46/15 (step 4's bias) | rows met | rows met | band 15 at 606 MHz; phase margin 49.59° |
| the same with the bank at l = 4.4 (step 5) | rows met | rows met | phase margin 49.71° |

In the ff column the smallest phase margin is set each time by a lock within 6 to 10 mV of v2. There the band
curves flatten (220 MHz/V against about 550 mid-window), so the bandwidth after trim falls to 1.03 MHz and the
margin just under 50°. That row stayed on the pending list with its best figure (49.72°) until the filter was
re-placed (design review D23, the filter's note), which gives 55.1° at ff on this ring (blocks bench, model). Moving the
flat top of the curves above v2 at ff, or a trim that reads the local gain there, was not tried.

### Extracted against schematic

Step 5's extracted ring against its bare schematic, `ring_band.sp` at each corner: the extracted tables of the
blocks bench in the clean-clone CI run of commit d4c9762, and the schematic through `benches/ltsim.py` with
`LT_SCHEMATIC=1` (`build/run/final/sch_CORNER`, not kept), compared by `benches/ring_compare.py`. Each cell gives the
extracted frequency and, in brackets, its ratio to the schematic's.

| corner, band | vlo | v1 | vmid | v2 | vhi |
|---|---|---|---|---|---|
| tt, 0 | 1450 MHz (0.53) | 1483 MHz (0.52) | 1696 MHz (0.53) | 1841 MHz (0.53) | 1859 MHz (0.53) |
| tt, 8 | 619 MHz (0.84) | 635 MHz (0.83) | 749 MHz (0.82) | 828 MHz (0.81) | 838 MHz (0.81) |
| tt, 15 | 403 MHz (0.93) | 414 MHz (0.92) | 492 MHz (0.91) | 546 MHz (0.90) | 553 MHz (0.89) |
| ss, 0 | 1162 MHz (0.51) | 1182 MHz (0.51) | 1310 MHz (0.51) | 1404 MHz (0.52) | 1417 MHz (0.52) |
| ss, 8 | 474 MHz (0.82) | 483 MHz (0.81) | 549 MHz (0.80) | 598 MHz (0.79) | 605 MHz (0.79) |
| ss, 15 | 303 MHz (0.90) | 309 MHz (0.90) | 353 MHz (0.88) | 386 MHz (0.88) | 390 MHz (0.88) |
| ff, 0 | 1882 MHz (0.57) | 1939 MHz (0.55) | 2264 MHz (0.55) | 2480 MHz (0.54) | 2503 MHz (0.54) |
| ff, 8 | 845 MHz (0.87) | 871 MHz (0.87) | 1057 MHz (0.84) | 1181 MHz (0.83) | 1194 MHz (0.83) |
| ff, 15 | 563 MHz (0.96) | 582 MHz (0.96) | 715 MHz (0.93) | 803 MHz (0.92) | 813 MHz (0.92) |

| figure | tt | ss | ff |
|---|---|---|---|
| ratio over all 112 points, mean (range) | 0.78 (0.53 to 0.93) | 0.76 (0.51 to 0.90) | 0.80 (0.54 to 0.96) |
| K/f in band 0 at vmid, extracted / schematic (1/V) | 0.415 / 0.406 | 0.348 / 0.322 | 0.446 / 0.462 |
| power in the band nearest 1.2 GHz at vmid, extracted / schematic | 3.89 / 3.45 mW | 2.97 / 2.64 mW | 5.23 / 4.57 mW |

The ratio is lowest in band 0, where the wiring weighs most against the devices, and nearest 1 in band 15, where the
bank dominates. K/f moves by less than 8 %, because the wiring scales every point of a band alike.

### Wiring

The extracted netlist holds 206 transistor fingers, 12 bank and 2 filter capacitors, 5 resistors and 411
parasitic capacitors. The wiring on the ring's own nodes, summed over every capacitor that the extraction puts on
them (`build/extracted/lt_ring.spice` of step 5):

| node | wiring | largest parts |
|---|---|---|
| n1, n2, n3 | 42.3, 43.6, 46.7 fF | 12 to 14 fF to vss, 5 fF to vdd, 6 fF to the widest bank plate, 3 fF to the pfet switch's source |
| bank plates, bits 0 to 3 | 3.6, 4.7, 7.0, 11.6 fF (stage 1) | a third to a half to their own ring node, most of the rest to vss |
| o, og, out | 13.6, 29.5, 25.5 fF | |

The three ring-node tracks in the lower channel and in the tiles are drawn alike, and the rest of the spread between
n1 and n3 is in the metal-1 straps from the lower row, which reach the three stacked tracks at different heights
(9.5, 12.3 and 15.1 µm² of metal 1 on n1, n2 and n3 in the extraction of step 3). Each widest bank plate's 6 fF to its
node lies mostly under the top plates' metal 4 outside the capacitor, and follows the node while the bit is off.

### Band table

`ring_band.sp` runs one transient a band. `vctrl` steps through 1 kΩ from vlo up through the seven window points,
with 50 ps edges, and each point's frequency is the mean of the last two periods before the next step. The holds
after each step are 8 ns at vlo (after the start from the operating point), 20 ns at v1, 12 ns at (v1 + vmid)/2,
8 ns at vmid, 6 ns at (vmid + v2)/2 and 5 ns at v2 and vhi. Stepped runs with 40 to 80 ns holds (bands 0, 8 and 15
at ss, band 0 at tt and ff) put every point within 0.035 % of its final value after these holds. v1 settles slowest,
because the control mirror's gate (about 1.6 pF) moves on a few µA there. The fixed part's filter node is held at its
operating point by 10 nF in the bench, because each step couples into it through the fixed mirror's gate and its 4 µs
filter would carry that into the later points (0.13 % low at vmid in band 0 at ss without the hold). The time step is
sized from the band before, at about 50 steps a period. Edges are counted with vector operations, because `meas` with
`td=8n` placed an edge at 8.036 ns at 7.985 ns. The supply power at vmid is integrated over whole periods.

Against the former deck (112 runs from the operating point, about seven periods after 8 ns each), every point other
than vlo agreed within 0.06 % at tt, ss and ff. The vlo points came out 0.03 to 0.69 % higher. Single-point runs at
about T/200 showed the former values there to be low, because their step was sized from a guess at 20 to 45 steps a
period (band 0 at ff: 1882 MHz former, 1895 MHz now, 1897 MHz at the fine step). band_overlap_min_pct at ss moved from
6.55 to 6.39 %. The table costs 111 to 172 s of one core a corner instead of 382 to 461 s.

### Crossing corners

`ring_band.sp` and `ring_drift.sp` ran once at each crossing through `benches/ltsim.py`, on the extraction of step 5
(`build/extracted/lt_ring.spice`), with the ring fed by its own `lt_bias` at the crossing's supply. The crossings are
ss at −40 °C (ss_cold), ff at 125 °C and 1.71 V (ff_hot_low), and each process at its own sign-off supply and
temperature with the opposite passive corner (ss_rc_low, ff_rc_high). The run folders are
`build/run/crossings/CROSSING/DECK`. Each figure in brackets is the first cut's schematic at the same crossing.
These runs used the former table deck of 112 single runs, before the one-transient deck described above, so their
vlo points may read up to 0.7 % low (the largest difference seen at tt, ss and ff), which makes the overlaps and span
margins below read up to about that much high. They were not run again with the new deck.

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| taps vlo / v1 / vmid / v2 / vhi (V) | 0.475 / 0.542 / 0.808 / 1.074 / 1.141 | 0.476 / 0.541 / 0.807 / 1.073 / 1.139 | 0.474 / 0.540 / 0.805 / 1.071 / 1.136 | 0.526 / 0.600 / 0.895 / 1.190 / 1.264 |
| ring_fmin_mhz (band 15, vlo) | 262 (248) | 546 (533) | 433 (482) | 359 (306) |
| ring_fmax_mhz (band 0, vhi) | 1337 (1234) | 2014 (1865) | 1477 (1562) | 2331 (1853) |
| band 0 at v1 (MHz) | 1056 | 1741 | 1318 | 1662 |
| ring_f_band0_v2_mhz | 1324 (1215) | 2002 (1841) | 1468 (1546) | 2293 (1806) |
| bands that hold 1.2 GHz inside [v1, v2] | 0 | 4, 5 | 1 | 2, 3, 4 |
| ring_overlap_min_pct | 6.9 (5.2) | 7.0 (12.7) | 2.2 (6.5) | 23.3 (20.7) |
| ring_span_margin_min_pct | 1.4 (−0.8) | 1.4 (7.4) | −3.9 (1.0) | 19.8 (17.0) |
| ring_kf_band0 / 15 (1/V) | 0.52 / 0.63 (0.42 / 0.47) | 0.28 / 0.37 (0.34 / 0.39) | 0.23 / 0.28 (0.26 / 0.31) | 0.58 / 0.80 (0.53 / 0.60) |
| ring_kf_band8 (1/V) | 0.61 | 0.35 | 0.27 | 0.76 |
| ring_kf_window_min (1/V) | 0.304 (0.266) | 0.176 (0.288) | 0.138 (0.219) | 0.417 (0.482) |
| ring_power_mw (band nearest 1.2 GHz at vmid) | 2.67 (band 0) | 4.00 (band 5) | 3.34 (band 1) | 4.47 (band 4) |
| ring_failed_points | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| ring_drift_early_mhz (band 0, vmid) | 1193.18 | 1896.34 | 1404.13 | 2004.19 |
| ring_drift_pct | +0.0062 | −0.0003 | −0.0033 | −0.0175 |
| wall time, ring_band.sp / ring_drift.sp (CPU time of ring_band.sp) | 1163 / 242 s (449 s) | 1188 / 293 s (471 s) | 1150 / 242 s (439 s) | 1215 / 343 s (493 s) |

Every crossing covers 600 MHz to 1.2 GHz with more than 5 % to spare at each end, and every N × 50 MHz from 600 MHz to
1.2 GHz lies inside [v1, v2] of at least one band. Band 0 reaches 1.2 GHz below v2 at every crossing. At ff_hot_low,
ss_rc_low and ff_rc_high band 0 already runs above 1.2 GHz at v1, as it does at ff, so 1.2 GHz locks in a slower band.
The drift after 2 µs stays under 0.02 % at every crossing. The four crossings ran side by side, one thread each, on a
machine of 8 cores with a load average of up to 16, so the wall times are long against the CPU times.

ss_cold meets the aims that the first cut's schematic missed there. Band 0 tops out at 1337 MHz, 11.5 % above 1.2 GHz,
and the smallest span margin is +1.4 % (band 0, span 27.2 % against a step of 19.8 %). The fixed mirror still gives up
current towards vhi, as in the first cut. A DC sweep of the bias leg in band 0 at ss_cold puts the sum node at 0.21 V
at vhi, where the fixed part carries 15 % less than at vlo. ff_hot_low meets every aim, with a span margin of 1.4 %
against 7.4 % on the first cut.

ss_rc_low misses two aims. Bands 0 and 1 overlap by 2.2 %, under the 3 % that the specification asks at the slow corner,
and the span margin is −3.9 % in band 0 (span 13.3 % against a step of 11.2 %), −3.4 % in band 1 and −1.4 % in band 2.
Over [v1, v2] the union still closes, by 0.46 % between band 1 at v2 and band 0 at v1. Against ss, the low resistor
corner raises `ibias` from 42.9 to 57.8 µA and the fixed part with it. In the DC sweep of the leg (band 0, same headers)
the pbias diode then takes more voltage, the sum node falls to 0.30 V at vhi (0.34 V at ss), and the fixed part loses
14 % of its current from vlo to vhi (7 % at ss). The leg current at vhi is 1.70 times that at vlo, against 1.87 times at
ss. Band 0 also follows the leg less and rises by 13.3 %, against 21.9 % at ss in the extracted table above. The run
does not show whether the starvers or the inverter switches hold the stages back.

The same corner gives the smallest window gain (0.138 /V in band 1, between the upper half tap and v2), and ff_hot_low
the next (0.176 /V in band 4, same segment). Both lie under the architecture's 0.25 to 0.45 /V, while ss_cold and
ff_rc_high lie above it in bands 8 and 15. The model and the loop budget were not run on the crossing tables.

The DC sweeps come from a scratch deck (vctrl swept from 0.45 to 1.30 V through 1 kΩ, band 0, the ring and its
`lt_bias` wired as in `ring_band.sp`, run folders `build/run/crossings/leg_dc/CORNER`), which is not kept in `benches/`.
The fixed and control currents were read as the drops across `xrsf` and `xrc`.

On the first cut's schematic ss_cold missed two aims. Band 0 topped out 2.9 % above 1.2 GHz and the span margin was
−0.8 %. The pbias diode took about 1.45 V there, so the sum node sat at 0.21 to 0.26 V, the fixed mirror ran in triode
above vmid and the control device barely conducted at v1. A DC sweep with the degeneration shortened from l = 10 to 6 µm
and the en switch widened to 24 µm gave 6 % more leg current at the top of ss_cold, at about 9 % more bias-leg noise.
That change was not carried through.

### Fast devices at 1.89 V and 125 °C

The low end of the range is not met at ff with 1.89 V and 125 °C. The blocks bench there (`signoff sim
signoff/lithe-tile.toml blocks --corner ff --at temp=125`, extracted, on the ring as it stands) gives band 15 at
604.8 MHz at vlo and 627.7 MHz at v1, so 600 MHz lies in no band and N = 12 lies inside no band's [v1, v2]. On
that run's tables the model's cold start to N = 12 at P = 4 ends in no_band, and the cases cold_13_12,
widest_12, gate_first and p_at_lock_crossband fail with it. Rows ring_low_ff_hot and model_cases_ff_hot
of `signoff/lithe-tile.toml` hold the ring and the model at that point.

Against ff at −40 °C (the blocks bench's table at ff, same ring), band 0 at vlo rises by only 1.0 % (1895 to
1914 MHz) and band 15 by 7.2 % (564.1 to 604.8 MHz).
An operating point of `lt_bias` and the ring at vlo (scratch deck, schematic, not kept) puts 5.2 mV across `xrc`
at −40 °C and 24.8 mV at 125 °C, about 6 and 26 µA of control current beside a fixed part of about 300 µA that
moves by under 2 %. The lvt control device's threshold falls with temperature, so at vlo it already adds 6 to 7 %
to the sum when hot. Band 15 is starved and follows the sum, and band 0, where the switches and wiring weigh
more, follows it less. The taps follow the supply, so vlo is 50 mV higher at 1.89 V than at 1.71 V (13.8 mV
across `xrc` at 1.71 V and 125 °C), and the starvers' drain voltages rise with the supply as well.

Sixteen variants were tried in three groups. Each was drawn by `layout/ring.py`, extracted by `signoff extract`,
and run through `ring_band.sp` and `bias_start.sp` (`benches/ltsim.py`) at tt, ss, ss_cold, ff, ff at 125 °C and
ss_rc_low. The model and the loop budget (`model/run.py`, `budget/loop.py`) then ran on the blocks bench's tables
of the ring as it stands at each corner, with `ring.txt` replaced. The run folders were not kept. The bank
columns give the change in area of bits 1, 2 and 3. The ring now has a fixed part of 5 × `ibias` (`xmf` 80 µm)
and `xrc` 6.5 µm wide. The last column lists what the variant loses against the ring as it stands, and a case
lost at ff is one besides slowed_23_24, which fails there now.

| variant | fixed part, `xrc` width | bank | band 15 at vlo, ff 125 °C | overlap, ss_rc_low | lost |
|---|---|---|---|---|---|
| now | 5 ×, 6.5 µm | | 604.8 MHz | 2.42 % | |
| bank 1 | | 0, +9.5, +13 % | 563.8 MHz | 1.89 % | overlap at ss_rc_low (model not run) |
| bank 2 | | +3, +7, +14 % | 562.5 MHz | 2.06 % | overlap at ss_rc_low, slowed_23_24 at tt and ss_cold |
| bank 3 | | +5, +10, +10 % | 566.7 MHz | 1.82 % | overlap at ss_rc_low, override_above_vhi at tt, slowed_23_24 at ss_cold |
| control 1 | 4.5 ×, 7.2 µm | | 569.5 MHz | 5.62 % | bw_min 0.969 MHz and slowed_23_24 at tt, slowed_23_24 at ss_cold, slowed at ff |
| control 2 | 4 ×, 8 µm | | 529.5 MHz | 10.0 % | slowed, slowed_23_24, widest and 4 sweep entries at tt, slowed and slowed_23_24 at ss_cold, slowed, widest, gate_first and 28 sweep entries at ff |
| control 3 | 4.5 ×, 7.7 µm | | 570.1 MHz | 5.82 % | slowed and widest and 8 sweep entries at ff, relock_worst 31.81 µs at ss_rc_low |
| control 4 | 4.25 ×, 8.2 µm | | 550.7 MHz | 7.88 % | bw_min 0.967 MHz and slowed at tt, slowed_23_24 at ss_cold, 18 sweep entries at ff |
| control 5 | 4.5 ×, 8 µm | | 570.4 MHz | 5.92 % | slowed and widest and 9 sweep entries at ff |
| both 1 | 4.75 ×, 7.25 µm | 0, +4, +7 % | 567.3 MHz | 4.14 % | slowed_23_24 at ss_cold, slowed and a sweep entry at ff, 2 cases at ff 125 °C |
| both 2 | 4.875 ×, 6.8 µm | 0, +3, +12 % | 566.2 MHz | 2.71 % | slowed_23_24 at tt, ss_cold and ff 125 °C, override_above_vhi at ff |
| both 3 | 4.75 ×, 7.5 µm | 0, +2, +10 % | 562.8 MHz | 4.25 % | slowed_23_24 at ss_cold, override_above_vhi at ff and ff 125 °C, 2 sweep entries at ff, relock_worst 31.85 µs at ss_rc_low |
| both 4 | 4.625 ×, 7.6 µm | 0, 0, +5 % | 566.6 MHz | 5.09 % | inband_24_20 and slowed_23_24 at ss_cold, slowed and 6 sweep entries at ff |
| both 5 | 4.75 ×, 7.7 µm | 0, 0, +6 % | 574.6 MHz | 4.28 % | bw_min 0.985 MHz at tt, slowed at ff, relock_worst 29.99 µs at ff |
| both 6 | 4.75 ×, 7.9 µm | 0, 0, +8 % | 570.1 MHz | 4.37 % | slowed, bw_min 0.963 MHz and relock_worst 30.03 µs at ff, override_above_vhi at ff 125 °C |
| both 7 | 4.6875 ×, 7.8 µm | 0, 0, +7 % | 568.4 MHz | 4.65 % | cold_13_12 at ss_rc_low, slowed and 6 sweep entries at ff, override_above_vhi at ff 125 °C |
| both 8 | 4.75 ×, 8.1 µm | 0, +2, +7 % | 570.3 MHz | 4.43 % | bw_min 0.899 MHz at tt, slowed and relock_worst 30.01 µs at ff, override_above_vhi at ff 125 °C, relock 25.99 µs at ss_rc_low |

A larger bank reaches 600 MHz, but with the unit kept the larger steps take the last of the overlap at ss_rc_low,
and the larger plates also load band 0. Moving current from the fixed part to the control part lowers every band
at vlo and widens the bands at ss_rc_low. At ff and −40 °C, however, the control part then rises from near zero
over a smaller fixed part, so the local gain between vlo and vmid grows from 0.71 to 0.86 to 0.90 /V. The trim then
reaches code 1 and forced entries near v1 do not lock. With a weaker control part the gain at tt falls instead.
Between the two, every variant that reaches 600 MHz with the plan's 5 % moves some lock of N = 22 to 24 by a few
tens of millivolts at another corner. The cases slowed, slowed_23_24 and override_above_vhi take their N and
band from the corner's own table, and without a measure of the lock voltage inside [v1, v2] (design review D9,
D31) they pass or fail on such a shift.

What is left to try is a control part whose current at vlo does not follow the threshold, for example one referred
to a tap of `lt_bias` rather than to vss, or the lock-voltage measure of D31 in the logic, after which the ring can
be moved without the cases depending on the position of each lock.

## Enable and start-up

With `en` low the series nfet in the bias leg opens, `pbias` is pulled to vdd and `nbias` to vss, so every starver is
off. Small switches hold n1 low, n2 high and n3 low, and the NAND holds `out` low. The holding state is not a valid ring
state, so releasing `en` launches a full edge at once. The en switch sits on the drain side of the mirrors, because in
the source its drop cut the fixed part by 12 to 25 %. A second en switch opens the control part's source.

The gate filter of the fixed part has a time constant of about 4 µs, far longer than the 1 µs that the logic waits after
`en` before it forces and counts. An nfet therefore shorts the filter resistor while `en` is high and a timer has not yet
run out. The timer is an RC of about 1.8 µs from `en`, read by a long-channel inverter and combined with `en` in a NOR.
While the bypass is on, the filter node follows `ibias` within a few nanoseconds, so the ring settles with `lt_bias`.
When the bypass opens, the filter capacitor holds the settled level. The timer capacitor discharges through the same
resistor when `en` falls, so a quick re-enable gets a shorter bypass.

## Results of the first cut

The figures of this section are the first cut's schematic, before the ring was drawn: starvers 7/6 of the sum, a
fixed part of 6.25 × `ibias` with about 2 kΩ in the control part, the bank at l = 1 and the estimated wire loads
above. They are kept as the record of that design. The drawn ring's figures, which the rows judge, are under
"The drawn ring" and in the README. `ring_band.sp` feeds the ring from its own `lt_bias` instance at the corner's supply, with
`iref` loaded by a diode as in the core. An operating point gives the five taps, and `vctrl` is then driven through
1 kΩ at vlo, v1, (v1 + vmid)/2, vmid, (vmid + v2)/2, v2 and vhi. The band bits come through 1 kΩ and `out` is loaded
with 30 fF. Each point starts from the operating point with `en` high and a 2 fC kick on n1, and the frequency is the
mean over whole periods from the first rising edge after 8 ns to the end of the run, at 50 steps a period. K/f is the
slope between the two half taps divided by f(vmid). ring_kf_window_min is the smallest local K/f over [v1, v2], taken
segment by segment between the table's points (slope over the mean of the two ends), in every band that holds some
N × 50 MHz between v1 and v2. Power is the supply current at the `vdd` pin times vdd, in the band nearest 1.2 GHz at
vmid.

Every deck below except `ring_settle.sp` ran before the bypass timer's capacitor went from 1.15 to 1.8 pF. The timer is
idle in all of them, because the bypass is off at the operating point and stays on through the whole of the 40 ns starts
under `uic` with either capacitor.

| figure (`ring_band.sp`) | tt | ss | ff |
|---|---|---|---|
| taps vlo / v1 / vmid / v2 / vhi (V) | 0.500 / 0.570 / 0.851 / 1.131 / 1.201 | 0.477 / 0.542 / 0.808 / 1.074 / 1.139 | 0.524 / 0.599 / 0.893 / 1.188 / 1.262 |
| ring_fmin_mhz (band 15, vlo) | 391 | 296 | 539 |
| ring_fmax_mhz (band 0, vhi) | 1737 | 1416 | 2206 |
| ring_f_band0_v2_mhz | 1706 | 1393 | 2164 |
| band nearest 1.2 GHz at vmid | 2 (1198 MHz) | 1 (1130 MHz) | 5 (1176 MHz) |
| ring_power_mw | 2.56 | 2.02 | 3.34 |
| ring_kf_band0 / 8 / 15 (1/V) | 0.41 / 0.47 / 0.48 | 0.37 / 0.44 / 0.44 | 0.46 / 0.51 / 0.52 |
| ring_kf_window_min (1/V) | 0.351 | 0.305 | 0.393 |
| ring_overlap_min_pct | 14.3 | 10.5 | 21.3 |
| ring_span_margin_min_pct (span − step − 6 %) | 9.3 | 5.8 | 17.1 |
| ring_failed_points | 0 | 0 | 0 |
| wall time, three runs side by side on a shared machine | 198 s | 189 s | 220 s |

The band curves rise smoothly from vlo to vhi at every corner. In band 0 at ff the steps between the seven points are
48, 114, 131, 128, 112 and 42 MHz, against 41, 156, 171, 74, 13 and 2 MHz with the control limit of the previous version. The
smallest local K/f in the window sits in band 0 at ss, between v1 and the lower half tap, where the control device has
just turned on.

At ss band 0 runs 1156 MHz at v1 and 1393 MHz at v2, so the top of the range at ss is 16 % above 1.2 GHz at v2. This
leaves the 15 % allowance for extraction by 0.9 %, and it is the row with the least margin. The tightest band at ss is
band 0 to band 1 for overlap (10.5 %) and band 1 for the span margin. At ff band 15 reaches 539 MHz at vlo, 10.2 % under
600 MHz, and the top is 2206 MHz, 1.58 times band 0 at v2 at ss (1.48 with the control limit, 1.76 with the free control
device of the first cut). A prescaler that must divide 1.2 times the top needs 2.65 GHz at ff.

Band table at tt (MHz, `ring_band.sp`, schematic):

| band | 0.500 | 0.570 | 0.710 | 0.851 | 0.991 | 1.131 | 1.201 V |
|---|---|---|---|---|---|---|---|
| 0 | 1344 | 1373 | 1451 | 1542 | 1629 | 1706 | 1737 |
| 1 | 1174 | 1196 | 1269 | 1353 | 1435 | 1508 | 1536 |
| 2 | 1037 | 1057 | 1122 | 1198 | 1272 | 1338 | 1363 |
| 3 | 920 | 939 | 999 | 1068 | 1136 | 1196 | 1220 |
| 4 | 834 | 850 | 904 | 967 | 1028 | 1082 | 1104 |
| 5 | 755 | 770 | 820 | 877 | 934 | 984 | 1004 |
| 6 | 695 | 709 | 754 | 808 | 860 | 906 | 924 |
| 7 | 638 | 651 | 693 | 743 | 791 | 834 | 850 |
| 8 | 589 | 601 | 640 | 686 | 730 | 770 | 785 |
| 9 | 548 | 559 | 595 | 638 | 680 | 716 | 731 |
| 10 | 515 | 526 | 560 | 600 | 640 | 674 | 688 |
| 11 | 483 | 493 | 525 | 563 | 600 | 632 | 646 |
| 12 | 459 | 468 | 499 | 534 | 570 | 600 | 613 |
| 13 | 433 | 442 | 471 | 504 | 538 | 567 | 579 |
| 14 | 412 | 421 | 448 | 481 | 512 | 540 | 551 |
| 15 | 391 | 399 | 425 | 456 | 486 | 513 | 523 |

The full tables are `ring_table.txt` in each run folder.

### Settling of the bank

`benches/ring_drift.sp` runs band 0 for 2.02 µs with `vctrl` on the vmid tap of its own `lt_bias`, started from the
operating point with `en` high, as in the core. It compares the mean frequency over 24 periods after 10 ns with the mean
over 24 periods after 1.99 µs. It runs at 20 ps steps and takes about 140 s on a shared machine.

| figure (`ring_drift.sp`) | tt | ss | ff |
|---|---|---|---|
| ring_drift_early_mhz | 1539.20 | 1274.37 | 1918.00 |
| ring_drift_late_mhz | 1539.25 | 1274.36 | 1918.01 |
| ring_drift_pct | +0.0036 | −0.0008 | +0.0004 |

The first-cut ring and bias, whose off plates floated, gave 1198.0 MHz early and 1210.8 MHz late (+1.06 %) at ss in band
0 with `vctrl` = 1.092 V, from a copy of the same deck pointed at the first-cut cells (not kept).

### Settling after en

`benches/ring_settle.sp` starts the ring and its own `lt_bias` from one `en` edge, as in the core, with the supply
already up, band 0 and `vctrl` at the vmid fraction of the supply through 1 kΩ. It runs 3 µs at 50 steps of the
expected period. The frequency of every run of 16 periods is compared with the mean over the last 0.4 µs, and the
figures are the end of the last run that misses by more than 1 % or 0.1 %, counted from `en` crossing mid-supply. The
bypass figure is the time at which the filter bypass opens.

| figure (`ring_settle.sp`) | tt | ss | ff |
|---|---|---|---|
| ring_settle_f_mhz | 1542.65 | 1275.74 | 1925.64 |
| ring_settle_1pct_us | 0.55 | 0.84 | 0.36 |
| ring_settle_0p1pct_us | 0.74 | 1.21 | 0.44 |
| ring_settle_bypass_off_us | 1.06 | 1.55 | 0.76 |
| wall time | 287 s | 216 s | 364 s |

The ring follows `lt_bias` while the bypass is on, and the bypass opens only after the frequency has settled to 0.1 %, so
its release moves the frequency by less than 0.1 % at every corner. The logic's force and first count start at 1 µs, when
the ring is within 1 % at every corner and within 0.1 % at tt and ff. At ss the last 0.1 % is the tail of `lt_bias`
itself, which ends at 1.21 µs. The bypass then opens at 1.55 µs, early in the first 192-cycle count at v1.

### Start from forced states

`benches/ring_start.sp` holds `en` high in band 8 at 0.85 V with an ideal 50 µA into `ibias`. It starts once from the
operating point and five times under `uic`, with (n1, n2, n3) at (0, 0, 0), (vdd, vdd, vdd), (0.9, 0.9, 0.9),
(0, vdd, 0) and (vdd, 0, vdd) V and every other node, bias and bank plates included, at 0 V. Only the fixed part's gate
filter and `ibias` start at their operating point, because the bench's 50 µA would need about 70 ns to charge the 4 pF
filter from 0 V.

| figure (`ring_start.sp`) | tt | ss | ff |
|---|---|---|---|
| ring_start_failed | 0 | 0 | 0 |
| ring_start_f_mhz | 676.0 | 569.1 | 802.5 |
| ring_start_worst_ns (third rising edge) | 7.0 | 9.8 | 5.2 |
| ring_start_fdev_pct (25 to 40 ns, against the operating-point case) | 7.6 | 4.3 | 8.0 |

Every case oscillates at the fundamental. The frequency deviation is no longer a check of the start, because the bias
leg now recovers from 0 V more slowly than the ring. In the case (0, 0, 0) at tt the deviation was 0.58 % from 280 to
300 ns (a longer copy of the deck, one case, not kept). The start from `en` with `lt_bias` is covered by
`ring_settle.sp` above.

## Fed by lt_bias

`lt_bias` now makes three fifths of `ibias` as vmid over a res_high_po and the rest from a PTAT cell over the same
film, so `ibias` keeps the film's sheet corner but not its temperature coefficient. `bias_start.sp` gives 51.6 µA at tt,
42.9 µA at ss and 62.4 µA at ff, against 50.1, 40.1 and 62.5 µA from five units of vmid over the resistor. The ratio
between ff and ss fell from 1.56 to 1.46, and the slow corner gets about the same current hot and cold (42.9 and
43.9 µA at ss_cold). The note on `lt_bias` gives the rest.

The PTAT share makes `ibias` somewhat noisier (see the note on `lt_bias`), but behind the gate filter and the
degeneration its whole contribution is 0.44 ps at ss (`budget/jitter.py`, schematic), so the share is kept for the
current it holds at ss and ss_cold.

## Known limits

- The drawn ring's nodes carry 42 to 47 fF of wiring each, about as much as their devices, so the ring runs at
  about half its bare schematic in band 0. The starvers carry about three times their diodes' current to make up
  for it, and the ring draws more power than the first cut (see the README's results).
- The three ring nodes are drawn alike but differ by 10 % in wiring (n3 the most), from the straps to the stacked
  tracks.
- At ff the band curves flatten within about 10 mV of v2, and a lock there trims to 1.03 MHz. With the re-placed
  filter its phase margin is 55.1° (49.7° with the former filter).
- The band steps are largest at the fast end (about 15 % between bands 0 and 1 at ss), so an in-band step up from a
  target midway between two bands' vmid frequencies has the least room there.
- `ibias` still follows the resistor's sheet corner (±14 %), which sets most of the spread between ss and ff at the
  bottom of the range.
- The bypass timer is an RC of the same film and MIM as the filter, so it tracks the sheet corner, but not `lt_bias`'s
  own settling (figures of the first cut under "Settling after en").
- The control part's fold adds two mirrors whose noise reaches the starvers in proportion to the control current.
- The start and settling benches of the first cut's results were not run again on the drawn ring, except where
  "The drawn ring" gives figures.
- At ss_rc_low bands 0 and 1 overlap by only 2.2 % and band 0's span margin is −3.9 % (see "Crossing corners").
- At ff with 1.89 V and 125 °C band 15 reaches only 604.8 MHz at vlo, so the range misses 600 MHz there and N = 12
  cannot be generated (see "Fast devices at 1.89 V and 125 °C").

## Design failures met

| failure | cause | fix |
|---|---|---|
| K/f 0.16 to 0.2 /V and range compressed at high `vctrl` | 64 µm starvers dumped charge from their drain nodes, and 0.3 µm switches limited the stage | narrow starvers from a 5 µm pfet diode, 0.15 µm switches |
| fixed part 12 to 25 % low | en switch in the mirror source | en switch moved to the drain side |
| ss to ff spread 1.7 with a fixed MIM load | MIM area term ±11 % plus the edge term on small plates | fixed load left to gates, junctions and wires |
| differential pair for a corner-independent gain: tail squeezed to 0.06 to 0.15 V | 0.85 V reference minus Vgs minus the degeneration drop leaves no headroom for the tail | dropped, single control device |
| resistor-degenerated control device: ff to ss gain ratio still about 1.9 | res_high_po is 14 % high at ss and rises 0.05 %/K | dropped |
| slow start after `en` (about 6 ns) | ring released from a floating, near-metastable state | n1, n2, n3 held in a non-ring state while off |
| band 15 at ff 634.5 MHz with `ibias` from `lt_bias` | `lt_bias` gives 62.5 µA at ff (V over a low resistor corner), not 50 µA | bank widened |
| bench figures polluted, runs failed | `meas` prints `name = value`, and a failed `meas` prints an error | `meas` output sent to /dev/null; runs sized from the band's measured period |
| frequency rose about 1 % over the first microsecond (1200.1 to 1211.8 MHz at ss, band 0) | the off bank plates floated, so their level was left to the off switches' leakage and drifted from −0.25 V to about +0.4 V (design review D6) | a pfet gated by the bit ties each off plate to its own node; drift now under 0.01 % |
| ring 1 % slower in the core than in the band table | the floating plates sat at another level after a start from en than at the operating point | fixed by the plate holders; benches still start from the operating point |
| band table on a fixed 0.50 to 1.20 V grid | the taps scale with the supply (v2 = 1.074 V at ss) | `ring_band.sp` sweeps the taps of its own `lt_bias` |
| band 0 at ss 1126 MHz at v2, below the 1380 MHz allowance, with ff already at 1984 MHz | `ibias` 20 % low at ss, and the free control device about three times stronger at ff than at ss | control limit at 0.875 × `ibias`, starvers 3.5 × instead of 2.9 ×, PTAT share in `lt_bias` |
| a wider fixed-part mirror (2.5 × `ibias`) raised band 0 at ss by only 8 % | the higher diode voltage on `pbias` took the starvers' headroom | starver ratio raised instead, same diode voltage |
| band 1 to 2 step 15.7 % at ss, span margin −0.6 % | the unit capacitor counts for less than half of the next bit | two small capacitors 20 % and 5 % over binary |
| span margin −0.2 % at ss_rc_low | the higher `ibias` of the low resistor corner and a weak control device at ss | control device 2 µm to 3 µm |
| band tops flat above the control limit: local K/f down to 0.044 /V at ff, 0.11 at tt and 0.16 at ss in [v1, v2], loop bandwidth 0.63 MHz and margin 39.8° at ff with code 15 | the mirror that capped the control part at 0.875 × `ibias` saturated between vmid and v2 | cap removed, control device degenerated by about 2 kΩ so that its current rises nearly linearly; ring_kf_window_min 0.305 to 0.393 |
| degenerated control device still flattened near v2 in a DC sweep of the leg current (d ln I / dV 0.2 at ss, 0.1 at ff) | its drain sat on `pbias`, about 0.45 V at ss, so the device and its resistor ran out of drain voltage; this and not the resistor's spread was why degeneration had been dropped | control current taken by a pfet diode near vdd and folded into the sum by two mirrors |
| fold diode of 8 / 1 µm pulled the control drain to 0.5 V at ss | 1.2 V of Vsg on a narrow pfet at ss | 96 / 1 µm |
| fixed part lost current at high `vctrl` with the mirror at l = 4 | Vdsat of about 0.4 V against about 0.45 V on the sum node at ss | l = 2 at the previous W/L |
| the gate filter alone would leave the ring settling for about 20 µs (five time constants, not simulated) | the filter's time constant | bypass switch with an RC timer from `en` |
| at ff the ring reached 0.1 % only 2.5 µs after `en` (1 % at 0.36 µs), with the bypass opening at 0.49 µs | the timer of 1.15 pF opened the bypass before the tail of `lt_bias` had settled, and the filter then held the error and corrected it with its 4 µs time constant | timer capacitor 1.8 pF |
| `ring_start.sp` did not reach frequency within 40 ns from uic | the bench's 50 µA charges the 4 pF filter from 0 V for about 70 ns | the filter node and `ibias` start at their operating point in that bench |
| 2 × then 3 × leg current gave only 10.0 and 9.9 ps at ss | the fixed-part mirror ran in moderate inversion, so its noise grew with its current | 0.18 V source degeneration under the diode and the mirror, 7.7 ps |
| ngspice stopped with "u0 at current temperature is not positive" | an nfet_01v8 of 6 µm total width at l = 0.15 (the broken bin of 5 to 7 µm) | control-side en switch made 8 µm |
| band 0 at v2 at ss fell to 1383 MHz with the leg at three times the current | the larger `pbias` and `nbias` devices lowered the ring by about 2 % | control resistor widened from w = 3 to 3.3 µm, fixed part 6.25 × instead of 6 × `ibias` after the degeneration |
| LVS: `vdd` shorted to `vss` in the first drawing | a metal-3 jumper that tied `vdd` between the two channels crossed the upper channel's own `vss` jumper | one track for each supply in the upper channel, and the script checks every metal-3 drop and jumper against the others before it writes the GDS |
| DRC: bank plates and the metal 3 beside them closer than 1.2 µm (capm.2b_a, capm.11) | each top plate was taken out to a metal-3 island beside its own bottom plate | top plates joined on metal 4 and brought down in one lane per bank, 1.2 µm from every plate and plate drop |
| DRC: n-diffusion and p-diffusion more than 15 µm from a tap (LU.2, LU.3) | `xmf` drawn as one 58 µm device, and bank tiles with taps at their ends only | `xmf` drawn in five parts with taps between, a tap pair under each bank's widest capacitor |
| drawn ring at 0.43 of its bare schematic in band 0 at tt | 40 to 47 fF of wiring on each ring node and 5 to 13 fF on each bank plate, against 5 and 0.4 fF estimated | the design loop under "The drawn ring" |
| the output did not switch at ss (stage 3's output swinging 0.37 to 1.57 V) | the route from stage 3's output inverter to the NAND was up to 58 µm long, 13 to 24 fF, 6.8 fF of it to `en` | NAND beside the inverter at the boundary of the two groups, first inverters twice as wide (the dummies with them), `og` and `out` on tracks apart |
| model cases `slowed` and `slowed_23_24` failed at ss | band 0 reached 1328 MHz at vhi, so a ring slowed by 10 % could not hold 1.2 GHz | starvers 8/3 of the sum, control resistor about 1.06 kΩ (attempt 4) |
| blocks bench stopped at ff on the calibration sweep | three forced band and ratio pairs lock 0.7 to 14 mV above vlo, where the guard re-bands before lock, and the budget took their missing entries as an error | the budget reports such entries outside [v1, v2] as `entries_unlocked_outside`; an entry missing inside [v1, v2] is still an error |

## Cause of the first loop's start offset

The first loop's transistor run started 9 to 22 mV off the settling run's control voltage and then slewed (design
review D7). The fitted ring of the settling run came from band tables taken in the first 25 ns after a start from the
operating point, while the floating plates of the first cut made the settled ring about 1 % faster (1198.0 MHz after
10 ns and 1210.8 MHz after 2 µs, at ss in band 0 with `vctrl` = 1.092 V). At the local gain near v2 (about 0.4 to
0.5 /V at ss) 1 % is 20 to 25 mV, the size and sign of the offset. The fall of `vctrl` over the run is most likely the
same climb of the plates, seen by the loop. With the plates held, the table and the settled ring agree to within
0.01 %.
