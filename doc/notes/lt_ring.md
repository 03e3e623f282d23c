# lt_ring

The oscillator is a three-stage current-starved ring. Each stage is an inverter switch pair between a pfet starver from
`pbias` and an lvt nfet starver from `nbias`. One bias leg sets both starvers: a fixed 100 µA mirrored from the 50 µA
that lt_bias sources into `ibias`, plus a control current from one small lvt nfet whose gate is `vctrl`. The sum is
taken by the pfet diode on `pbias` and copied through a second leg to `nbias`. Every starver carries 2.9 × that sum, less
the share it loses while the inverter switches are in triode. Because the control part is a small share of the leg
current, the ring is lightly starved.

Each ring node carries the same 4-bit bank of cap_mim_m3_1 capacitors, switched to vss by nfets at the bottom plate.
Code 1 on a bit switches its capacitor in, so band 0 is the fastest and band 15 the slowest. Node n3 drives the output
stage, which is an inverter, a NAND with `en` and a buffer. Nodes n1 and n2 drive the same first inverter and the same
NAND input load as dummies, so all three stages are loaded alike.

| port | direction | notes |
|---|---|---|
| vctrl | in | gate only, about 1.7 fF (0.73 fF gate plus the estimated route) |
| ibias | in | 50 µA in, diode to vss at 0.68 to 0.70 V |
| band3..band0 | in | 0 / vdd, MSB first, about 20 fF on band3 down to 8 fF on band0 (estimated) |
| en | in | 0 / vdd, about 13 fF (estimated from gate area) |
| out | out | 0 / vdd, drives 30 fF with 77 ps rise and 54 ps fall (20 to 80 %, tt) |
| vdd, vss | supply | |

## Sizes

| device | size (µm) | reason |
|---|---|---|
| xmd, ibias diode | lvt 8 / 1 | long for matching and flicker |
| xmf, fixed part | lvt 16 / 1 | 100 µA |
| xmc, control part | lvt 0.5 / 0.3 | sets K/f, see the trade below |
| xmpd, xmpm, pbias diode and copy | pfet 5 / 0.3 | small, so the starvers stay narrow |
| xmnb, nbias diode | lvt 2.5 / 0.3 | |
| xmps1..3, pfet starvers | 14.5 / 0.3 | 2.9 × xmpd |
| xmns1..3, nfet starvers | lvt 7.25 / 0.3 | 2.9 × xmnb |
| xmpi, xmni, inverter switches | pfet 12 / 0.15, lvt 6 / 0.15 | short and wide, so the starver sets the current |
| bank capacitors | l = 1, w = 1.8, 3.75, 7.65, 15.45 | binary in (w + 0.15) · (l + 0.15), the model's edge term |
| bank switches | nfet 0.42, 0.84, 1.68, 3.36 / 0.15 | Ron · C under 15 ps |
| xmbp, xmbn, output buffer | pfet 4 / 0.15, nfet 2 / 0.15 | 30 fF load |

The starvers, mirrors and control device use twice the minimum length or more, for flicker. The inverter switches do
not. With 0.3 µm switches the ring was limited by the switches rather than the starvers at ss, so its frequency hardly
followed the bias current (K/f 0.16 to 0.2 /V over the window).

Wire loads are 0.2 fF per µm of estimated route: 25 µm on each ring node, 40 µm on `pbias` and `nbias`, 30 µm on each
band line, 2 to 10 µm on the rest.

## Enable and start-up

With `en` low the series nfet in the bias leg opens, `pbias` is pulled to vdd and `nbias` to vss, so every starver is
off. Small switches hold n1 low, n2 high and n3 low, and the NAND holds `out` low. The cell then draws 2 nA at tt and
34 nA at ss (leakage, not counting the current that lt_bias may still feed into `ibias`). The holding state is not a
valid ring state, so releasing `en` launches a full edge at once. The first rising edge at `out` comes 0.19 to 0.26 ns
after `en`.

The en switch sits on the drain side of the mirrors. In the source, its drop cut the fixed part by 12 to 25 %.

## Results

All figures are schematic, from `benches/ring_band.sp` unless named otherwise. `vctrl` is driven through 1 kΩ, the band
bits through 1 kΩ, `ibias` by an ideal 50 µA source, and `out` is loaded with 30 fF. The frequency is the mean over at
least four periods after the third rising edge at `out`. K/f is the slope from 0.70 to 1.00 V divided by f(0.85 V).
Power is the supply current at the `vdd` pin times vdd, in the band nearest 1.2 GHz at 0.85 V.

| figure | tt | ss | ff |
|---|---|---|---|
| ring_fmin_mhz (band 15, 0.50 V) | 462 | 408 | 524 |
| ring_fmax_mhz (band 0, 1.20 V) | 1592 | 1364 | 1899 |
| band nearest 1.2 GHz at 0.85 V | 1 (1228 MHz) | 0 (1237 MHz) | 3 (1176 MHz) |
| ring_power_mw | 1.20 | 1.08 | 1.34 |
| K/f, band 0 / 8 / 15 (1/V) | 0.52 / 0.58 / 0.59 | 0.31 / 0.35 / 0.35 | 0.79 / 0.86 / 0.88 |
| smallest overlap of adjacent bands | 22.2 % | 8.0 % | 42.6 % |
| smallest span − step − 6 % | 17.6 % | 2.5 % | 39.5 % |
| wall time (one thread) | 92 s | 95 s | 80 s |

The tightest band is band 0 at ss: span 18.6 %, step to band 1 10.0 %. Band 0 has the largest relative step because
the bank is binary and its fixed load is smallest.

Band table at tt (MHz):

| band | 0.50 | 0.57 | 0.70 | 0.85 | 1.00 | 1.13 | 1.20 V |
|---|---|---|---|---|---|---|---|
| 0 | 1199 | 1207 | 1246 | 1341 | 1455 | 1549 | 1592 |
| 1 | 1097 | 1102 | 1139 | 1228 | 1336 | 1424 | 1465 |
| 2 | 998 | 1003 | 1038 | 1120 | 1220 | 1303 | 1341 |
| 3 | 923 | 928 | 960 | 1038 | 1133 | 1211 | 1247 |
| 4 | 845 | 849 | 879 | 951 | 1039 | 1111 | 1144 |
| 5 | 790 | 794 | 823 | 890 | 973 | 1042 | 1074 |
| 6 | 737 | 741 | 767 | 831 | 909 | 974 | 1004 |
| 7 | 695 | 699 | 724 | 784 | 859 | 920 | 948 |
| 8 | 646 | 649 | 673 | 729 | 799 | 856 | 882 |
| 9 | 613 | 616 | 639 | 693 | 759 | 813 | 839 |
| 10 | 581 | 584 | 605 | 656 | 719 | 771 | 795 |
| 11 | 554 | 557 | 577 | 626 | 687 | 737 | 760 |
| 12 | 525 | 528 | 547 | 594 | 651 | 698 | 720 |
| 13 | 503 | 506 | 524 | 569 | 624 | 670 | 691 |
| 14 | 481 | 483 | 501 | 544 | 597 | 641 | 661 |
| 15 | 462 | 465 | 482 | 523 | 574 | 616 | 636 |

The full tables are `ring_table.txt` in each run folder.

`benches/ring_start.sp` holds `en` high in band 8 at 0.85 V. It starts once from the operating point and five times
under `uic`, with (n1, n2, n3) at (0, 0, 0), (vdd, vdd, vdd), (0.9, 0.9, 0.9), (0, vdd, 0) and (vdd, 0, vdd) V and
every other node, bias included, at 0 V. Every case oscillates at the fundamental.

| figure | tt | ss | ff |
|---|---|---|---|
| ring_start_f_mhz | 732 | 637 | 854 |
| ring_start_worst_ns (third rising edge) | 6.8 | 7.9 | 5.3 |
| ring_start_fdev_pct (25 to 40 ns, against the operating-point case) | 0.43 | 0.43 | 0.38 |

The 0.4 % spread comes from the floating bottom plates of the switched-off capacitors, which keep whatever level their
start left them at for far longer than the run.

Crossing corners (copies of `ring_band.sp` with `.temp` changed, and `-p vdd=1.71` for ff):

| figure | ss, −40 °C, 1.71 V | ff, 125 °C, 1.71 V |
|---|---|---|
| ring_fmin_mhz | 352 | 569 |
| ring_fmax_mhz | 1270 | 1662 |
| smallest overlap | 11.6 % | 23.5 % |
| smallest span − step − 6 % | 6.4 % | 18.9 % |
| K/f, band 0 / 15 (1/V) | 0.44 / 0.49 | 0.48 / 0.52 |

## Fed by lt_bias

In the core the ring takes its 50 µA from `lt_bias`, whose output is a voltage over a `res_high_po`. It gives 50.1 µA
at tt, 40.1 µA at ss and 62.5 µA at ff, so the range moves with the resistor corner as well as the transistors.
`ring_band.sp` and `ring_point.sp` therefore feed the ring from an `lt_bias` instance, loaded on `iref` as in the
core. With the bank as first sized (w = 1.8, 3.75, 7.65 and 15.45 µm), band 15 at vlo ran at 634.5 MHz at ff, above
the 600 MHz that the range row needs. The bank's capacitors were widened by about 1.22 times (w = 2.2, 4.6, 9.4 and
19 µm, l = 1 µm), so the slow bands reach lower at every corner while band 0 is unchanged. The switches were kept.

These runs still started the ring from en, as the deck then did.

| figure (`ring_band.sp`, schematic, ring fed by `lt_bias`, start from en) | ss | ff |
|---|---|---|
| ring_fmin_mhz, first bank | 347 | 634 |
| ring_fmax_mhz, first bank | 1263 | 2058 |
| smallest overlap, first bank | 14.9 % | 30.0 % |
| ring_fmin_mhz, widened bank | 301 | 556 |
| ring_fmax_mhz, widened bank | 1261 | 2053 |
| smallest overlap, widened bank | 13.2 % | 28.2 % |

## Start from the operating point

The switched-off bank capacitors' bottom plates float, so their level, and with it the frequency, depends on
how the ring started: after a start from en the ring ran about 1 % faster than from the operating point with
en already high, which is how the core starts. `ring_band.sp` and `ring_point.sp` now start from the
operating point, with a 2 fC kick on one ring node so that the balanced point does not delay the start. In the
`signoff run` of the whole configuration (bench `blocks`, schematic, `lt_bias` and the widened bank) the range
was 405 to 1572 MHz at tt, 301 to 1242 MHz at ss and 556 to 2032 MHz at ff, and the smallest overlap 20.3,
13.5 and 29.9 %. The top at ss, set by `ibias` at 40 µA, is 3.5 % above 1.2 GHz, under the 5 % margin that
the plan asks for. The tables and figures in the sections above were taken with an ideal 50 µA, the first
bank and a start from en.

## Known limits

- K/f is above 0.45 /V at tt and ff. The control current follows mobility while the fixed part does not, so K/f at ff
  is about 2.5 times K/f at ss. The control device is sized for the ss window span, which band 0 needs against its
  10 % step. Less control fails band 0 at ss.
- Below about 0.6 V the control device is nearly off, so the gain from 0.50 to 0.57 V is only about 0.1 /V at tt.
  The curve is convex, and the local gain near v2 is roughly twice that near v1.
- The range scales with `ibias`. The margins to 570 MHz (ff) and 1260 MHz (ss) are 8 %, so an `ibias` off by more
  than a few percent over corners uses them up.
- At the crossing corners the 5 % margins are only just kept (569 and 1270 MHz).
- The extracted ring will run slower than this schematic. The layout must recentre the range by the starver ratio
  (2.9) or the unit capacitor.

## Design failures met

| failure | cause | fix |
|---|---|---|
| K/f 0.16 to 0.2 /V and range compressed at high `vctrl` | 64 µm starvers dumped charge from their drain nodes, and 0.3 µm switches limited the stage | narrow starvers from a 5 µm pfet diode, 0.15 µm switches |
| fixed part 12 to 25 % low | en switch in the mirror source | en switch moved to the drain side |
| ss to ff spread 1.7 with a fixed MIM load | MIM area term ±11 % plus the edge term on small plates | fixed load left to gates, junctions and wires |
| differential pair for a corner-independent gain: tail squeezed to 0.06 to 0.15 V | 0.85 V reference minus Vgs minus the degeneration drop leaves no headroom for the tail | dropped, single control device |
| resistor-degenerated control device: ff to ss gain ratio still about 1.9 | res_high_po is 14 % high at ss and rises 0.05 %/K | dropped |
| slow start after `en` (about 6 ns) | ring released from a floating, near-metastable state | n1, n2, n3 held in a non-ring state while off |
| ring 1 % slower in the core than in the band table | the bank's floating plates sit at another level after a start from en than at the operating point | ring benches start from the operating point with a small kick |
| band 15 at ff 634.5 MHz with `ibias` from `lt_bias` | `lt_bias` gives 62.5 µA at ff (V over a low resistor corner), not 50 µA | bank widened about 1.22 times |
| bench figures polluted, runs failed | `meas` prints `name = value`, and a failed `meas` prints an error | `meas` output sent to /dev/null; runs sized from the band's measured period |
