# Bias generator, window comparators and output clock buffer

This note covers three small cells: `lt_bias`, `lt_vwin` and `lt_clkbuf`. All figures below are schematic
figures (junction areas and estimated wire loads, no extraction), from the decks named with them.

## lt_bias

### Design
A res_high_po ladder of about 15 kOhm runs from a wide pfet switch at the top to vss and gives the five window
taps as fixed fractions of the supply. Each segment's length was trimmed in simulation, with the model's head
resistance included, for 0.50, 0.57, 0.85, 1.13 and 1.20 V at 1.8 V. The taps move with the supply, so the
comparators in `lt_vwin` and the forced control voltages follow the same window.

The currents come from a voltage-to-current converter. A two-stage loop forces vmid across an 85 kOhm
res_high_po (`xrref`, w = 0.69 um) through a pfet pass device of one 10 uA unit (w = 16 um, l = 1 um). The
first stage is an nfet_01v8_lvt pair with a pfet mirror. The pass device is the second stage and is Miller
compensated by 0.5 pF from its drain back to its gate. iref is one copy of the pass device, so that

    iref = vmid / Rref = 0.472 vdd / Rref,    iref R2 = 0.472 vdd (R2 / Rref).

The ratio of two resistors of the same film cancels the sheet and temperature spread, which leaves the supply
(±5 %) and the mirror error.

ibias is the sum of three copies of the pass device (about 30 uA) and a PTAT share of about 20 uA. A quarter unit
from the pass gate feeds an lvt diode (`xmp1`, w = 2, l = 1) in weak inversion. Its gate drives a device eight
times as wide (`xmp2`) whose source sits on a 26 um res_high_po (`xrp`, about 12 kOhm), so the branch carries
about the difference of the two gate-source voltages over xrp, n UT ln 8 / R. A pfet mirror of 1 to 4 (`xmpp`,
`xmpo`) adds four times that branch to ibias. The PTAT share rises with temperature and cancels the film's
+0.05 %/K in the V/R part, so at a fixed process and supply ibias moves by about 2 % between -40 and 125 °C. Both parts
still follow the film's sheet corner (±14 %). The V/R law alone gave the ring 20 % less current at ss (hot) and
25 % more at ff (cold) than at tt. A pfet holds the PTAT mirror off while en is low.

Start-up needs no separate kick circuit. The amplifier tail is biased by a resistor from the switched ladder
top, so the amplifier has current as soon as en is high. With the pass device off, x sits at 0 V, the whole
tail current flows on the output side and pulls the pass gate down, so the loop has no zero-current state.
The PTAT branch is fed from the pass gate, so it starts with the loop and has no state of its own.
With en low the ladder top is open, the tail bias dies and a pfet pulls the pass gate to vdd, so every output
sits at 0 V and the cell draws only leakage.

The force tap is chosen by a 2-to-4 decode and four transmission gates. They are nfet_01v8_lvt and
pfet_01v8_lvt (w = 12 and 20 um), because a standard-Vt pair is nearly off at v2 (1.07 V) at ss and -40 °C.
The source resistance of frc_v is the ladder tap (about 4 kOhm at ss) plus the switch.

| frc_sel1 frc_sel0 | frc_v |
|---|---|
| 00 | vmid |
| 01 | v1 |
| 10 | v2 |
| 11 | vlo |

### Results
Decks `bias_start.sp` (supply ramp of 1 us, en at 1.5 us, ibias into an nfet_01v8 diode of w = 4, l = 0.5 and
iref into one of w = 1, l = 0.5) and `bias_force.sp`. The settling time is from en crossing mid-supply until
ibias, iref and every tap stay within 1 % of the final value. The power includes the about 60 uA delivered to
the two loads. iref_r2_v is iref times a 16 kOhm res_high_po (w = 1.41 um) read by a bench source at the same
corner. frc_r is the worse of the vmid and v2 taps under a 10 uA pull. The ibias spread is over a pin voltage of 0.4
to 1.0 V.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bias_settle_us | 0.41 | 0.54 | 0.32 | ≤ 1 |
| ibias_ua | 51.6 | 42.9 | 62.4 | |
| iref_ua | 10.03 | 8.01 | 12.53 | |
| iref_r2_v | 0.1602 | 0.1532 | 0.1671 | ±10 % |
| ibias_pin_spread_pct | 1.7 | 1.8 | 1.6 | |
| vlo, v1, vmid (V) | 0.500, 0.570, 0.851 | 0.477, 0.542, 0.808 | 0.524, 0.599, 0.893 | |
| v2, vhi (V) | 1.131, 1.201 | 1.074, 1.139 | 1.188, 1.262 | |
| frc_r_kohm | 3.88 | 4.70 | 3.22 | ≤ 5 at ss |
| bias_power_mw | 0.375 | 0.288 | 0.488 | < 0.5 |
| force_settle_us | 0.497 | 0.661 | 0.365 | ≤ 1 |

The same decks at the crossing corners:

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| bias_settle_us | 0.60 | 0.35 | 0.38 | 0.47 |
| ibias_ua | 43.9 | 55.6 | 57.8 | 45.9 |
| iref_ua | 8.72 | 10.34 | 10.64 | 9.41 |
| iref_r2_v | 0.1530 | 0.1506 | 0.1526 | 0.1676 |
| frc_r_kohm | 4.32 | 3.56 | 3.61 | 4.24 |
| bias_power_mw | 0.306 | 0.376 | 0.383 | 0.365 |

iref R2 spans -6.0 % to +4.6 % of its typical value over all seven corners. ibias spans -17 % to +21 % over
tt, ss and ff, against -20 % to +25 % with five units of vmid over the resistor (50.1, 40.1 and 62.5 uA), and the
ratio of ff to ss fell from 1.56 to 1.46. The slow corner gets about the same current hot and cold (42.9 and
43.9 uA). The rest of the spread is the sheet corner (ss_rc_low against ss) and the supply. A current that does not
depend on the resistor was not found among the kit's devices: an lvt nfet held at a fixed fraction of the supply
gave 0.68 and 1.53 times its typical current at ss and ff, and a beta multiplier 0.85 and 1.25 times with 0.70 at
ss_cold (operating points, schematic, not kept as decks). Both follow the transistors in the same direction as the
ring. The ring's band table must therefore still be measured with this cell's ibias at each corner.

The PTAT share makes ibias noisier. At ss the short-circuit noise of ibias into 0.7 V is 10.6 pA/√Hz at 1 MHz
and 12.6 pA/√Hz at 10 MHz, against 8.8 and 12.5 pA/√Hz with five units of vmid over the resistor (a .noise run
on both versions side by side, schematic, not kept as a deck). The 1:4 mirror of the PTAT branch passes its
branch noise four times over.

The ring now takes ibias into a degenerated diode at about 0.87 V (ss) to 0.90 V (ff), inside the pin range above, and
feeds its fixed part through a gate filter with a pole near 40 kHz. Behind that filter the whole ibias noise, PTAT share
included, adds 0.44 ps at ss, 0.56 ps at tt and 0.49 ps at ff to the estimated jitter (`budget/jitter.py`, schematic),
so the PTAT share is kept. The cell itself is unchanged.

`bias_force.sp` drives the real `lt_lpf`. The filter starts at 0 V, and frc_sel steps 00, 01, 10 every 2 us.
The figure is the worst step until vctrl, in and the C2 node all stay within 5 mV of the tap.

## lt_vwin

### Design
Four comparators compare vctrl with the four window taps of `lt_bias`. The guard pair (v1, v2) tells the
logic whether an in-band retune may be admitted, and the edge pair (vlo, vhi) trips a re-band. The outputs
are full-swing levels with no deliberate hysteresis, and the logic synchronises them to clk_ref.

| pin | dir | meaning |
|---|---|---|
| vctrl | in | loop control voltage (filter output) |
| vlo, v1, v2, vhi | in | taps from `lt_bias` at the tile's own supply |
| guard_lo | out | high while vctrl is below v1 |
| guard_hi | out | high while vctrl is above v2 |
| edge_lo | out | high while vctrl is below vlo |
| edge_hi | out | high while vctrl is above vhi |
| vdd, vss | supply | |

Every comparator is a differential pair with a current-mirror load, then a common-source stage whose current
source is a copy of the tail, then inverters. The second stage runs at the same current density as the
mirror load, so the first stage is balanced exactly at the trip point and the systematic offset is a
fraction of a millivolt. One 430 kOhm res_high_po sets about 2 uA in every branch, so the cell needs no bias
port.

The pair type follows the tap voltage. The two high comparators (v2 and vhi, 1.07 to 1.26 V over the
corners) use standard-Vt nfet pairs (w = 4, l = 1) with pfet mirror loads (w = 4, l = 2). The pfet load takes
about 1.1 V of Vsg at ss and -40 °C, and a standard-Vt pair keeps its source low enough to leave the tail in
saturation. The two low comparators (vlo and v1, 0.475 to 0.60 V) use pfet_01v8_lvt pairs (w = 20, l = 1)
with nfet mirror loads (w = 4, l = 2), each pair in its own n-well tied to its tail. At vlo the pair's source
sits one Vsg above the tap, 0.23 V (ff_hot_low) to 0.68 V (ss_cold) at 1 uA in an operating-point check of
the pair that was not kept as a deck, so the pfet tail keeps at least 0.5 V. The pfet tails take their gate
from a pfet diode fed by a copy of the nfet bias. A pfet pair also loads vctrl less than an nfet pair would
there, because above the low taps its vctrl device is off.

The pair and load areas are set by mismatch. The loads are long so that their share of the offset stays
small without raising Vsg, which slows the comparators to 47 to 79 ns for a 50 mV step. That is of no
consequence, because vctrl moves slowly and the logic filters the outputs over many reference cycles.

### Results
Deck `vwin.sp`, schematic. The taps come from an `lt_bias` instance at the corner's supply (en high through
1 kOhm, frc_sel low, ibias and iref into nfet diodes of w = 4 and 1, l = 0.5). vctrl is driven through
1 kOhm. It rests at 0.40 V until the bias has settled, ramps to 1.35 V and back at 4 mV/us within 25 mV of
each tap and faster between taps, and then steps by ±50 mV around each tap. The ramp windows and step levels
are fixed fractions of the supply, within 5 mV of the taps at every corner. The threshold error is the
largest distance, over the four comparators and both ramp directions, between the tap and vctrl where the
output crosses mid-supply, so it includes the lag on the ramp. The trip points are for vctrl rising. The
delay is the worst of the eight 50 mV overdrive steps. The outputs carry 5 fF each, and the power is that of
`lt_vwin` alone. The deck takes 16 to 21 s at one thread.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vwin_err_mv | 1.71 | 2.03 | 1.39 | ≤ 10 |
| vwin_delay_ns | 58.0 | 68.6 | 47.4 | |
| vwin_power_uw | 38.4 | 30.8 | 49.0 | well under 100 |
| vwin_hyst_mv (rising minus falling trip, ramp lag) | 2.6 | 3.3 | 2.1 | |
| vwin_thr_vlo_v | 0.5012 | 0.4774 | 0.5250 | |
| vwin_thr_v1_v | 0.5712 | 0.5427 | 0.5997 | |
| vwin_thr_v2_v | 1.1319 | 1.0756 | 1.1885 | |
| vwin_thr_vhi_v | 1.2015 | 1.1404 | 1.2627 | |
| taps vlo, v1, v2, vhi (V) | 0.5004, 0.5704, 1.1308, 1.2007 | 0.4766, 0.5417, 1.0740, 1.1391 | 0.5243, 0.5990, 1.1876, 1.2623 | |

The same deck at the crossings (schematic, run once, not in CI):

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vwin_err_mv | 1.77 | 1.66 | 1.75 | 1.61 |
| vwin_delay_ns | 78.6 | 53.8 | 58.6 | 58.6 |
| vwin_power_uw | 26.6 | 40.7 | 39.8 | 37.6 |
| vwin_thr_vlo_v, _v1_v | 0.4758, 0.5426 | 0.4753, 0.5418 | 0.4751, 0.5409 | 0.5272, 0.6012 |
| vwin_thr_v2_v, _vhi_v | 1.0745, 1.1401 | 1.0746, 1.1400 | 1.0721, 1.1374 | 1.1913, 1.2649 |

Mismatch was checked with the same deck and copies of the tt and ss headers with MC_MM_SWITCH = 1 and seeds
1 to 10 (ten samples at each, schematic, run once, not in CI). The ladder's own mismatch moves the taps as
well, and the error is still taken against the tap of the same sample.

| figure (10 samples) | tt | ss |
|---|---|---|
| vwin_err_mv, range | 4.0 to 7.2 | 4.0 to 7.8 |
| trip point minus tap, standard deviation (mV): vlo, v1, v2, vhi | 2.8, 3.4, 3.8, 3.6 | 2.7, 3.3, 3.8, 3.7 |
| vwin_delay_ns, worst | 68.5 | 73.8 |

Ten samples bound the tails loosely. With a standard deviation near 3.8 mV a three-sigma error of about
11 mV is to be expected on the worst comparator.

The input capacitance of vctrl comes from deck `vwin_load.sp` (.ac at 1 MHz, vctrl at 0.45, 0.55, 0.85, 1.15
and 1.25 V, taps as bench sources, schematic). It includes 6 fF of wire inside the cell.

| corner | vctrl load (fF) |
|---|---|
| tt | 23.2 at 0.85 V, 68.0 at 0.45 V |
| ss | 23.0 to 77.3 |
| ff | 23.2 to 61.7 |
| ss_cold | 24.0 at 0.85 V, 139 at 1.25 V |
| ff_hot_low | 23.3 to 95.8 |
| ss_rc_low | 23.0 to 80.0 |
| ff_rc_high | 22.9 to 60.3 |

Inside [v1, v2] the load stays near 23 fF. It rises outside the guard band, where the pair whose gate is
vctrl carries the whole tail, and most at ss and -40 °C above vhi, where the standard-Vt nfet pairs of the
high comparators enter triode.

### Design failures
| case | cause | fix |
|---|---|---|
| `vwin.sp` at ss_cold: 4.95 mV error and 88.6 ns delay from edge_lo (first four-comparator version, nfet_01v8_lvt pairs at the low taps) | at vlo (0.475 V) the lvt pair needed 0.46 V of Vgs for its current, so its tail sat at 12 mV and passed 0.54 uA instead of about 2 uA | pfet_01v8_lvt pairs at the low taps, 2.07 mV and 27.4 ns |
| `vwin_load.sp` at tt: vctrl load up to 131 fF (same version) | above about 1 V the vctrl device of each lvt nfet pair ran in triode with its whole gate area of 10 um² | the pfet pairs turn off above the low taps |
| `vwin.sp` with mismatch, tt, 10 samples: error up to 13.4 mV (pairs w = 2 and 10, loads w = 2, l = 1) | offset standard deviation of 5 to 7 mV, mostly the standard-Vt pairs and the pfet loads | pairs doubled in width, loads w = 4, l = 2: 2.8 to 3.8 mV, errors up to 7.8 mV |
| nominal error 5.2 mV at ss with the larger devices | a 15.8 mV/us ramp, on which the slower comparators lagged by about 5 mV | 4 mV/us within 25 mV of each tap: 2.0 mV |

## lt_clkbuf

### Design
The input is split into ckb and ck by two inverters. The first has a pfet to nfet ratio of 3.2 so that its trip
point is near mid-supply, which keeps the duty cycle of a 60 ps edge. gate is retimed by two transmission-gate
master-slave flops clocked on the falling edge of in (masters open while in is high). A pair of minimum
inverters between the flops keeps flop 2 holding through the short overlap of ck and ckb at ff. A latch that
is open while in is low follows, then a NAND with ck and three inverters of about 3 fanout each (the last is
nfet 16 um, pfet 36 um).

The retimed gate can change only while in is low, so the NAND never cuts a pulse. clr is asserted high and
resets both flops and the latch to 0 through NAND and NOR gates in their loops, so out is held low even when in
is stopped high. The masters reset to the state that matches a slave at 0, so releasing clr at any phase of in
cannot produce an edge. After ungating, the first output pulse comes two to three falling edges later.

### Results
Deck `clkbuf_gate.sp` with `clkbuf_check.py`. in comes from a source through 100 Ohm with 60 ps edges at
1.2 GHz, 600 MHz and 300 MHz (P = 1, 2, 4), and out drives 200 fF. gate comes through 200 Ohm with 100 ps edges
and toggles every 4 + 1/32 output periods, so the rising and the falling toggles each visit 16 phases across
an output period. Every output pulse, high and low, is measured, except the low time while gated. A first run
ramps the supply in 100 ns with clr and gate high, releases clr at 130.3 ns and runs 70 cycles at 1.2 GHz. The
power is taken from its last 40 cycles and includes the load.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| out_min_pulse_pct | 49.8 | 48.2 | 49.1 | ≥ 40 |
| powerup_min_pulse_pct | 49.8 | 48.2 | 49.1 | ≥ 40 |
| clkbuf_edge_ps (20-80 %) | 52.8 | 63.7 | 44.6 | ≤ 100 |
| clkbuf_duty_p1_pct | 49.8 | 48.7 | 50.9 | reported |
| clkbuf_duty_p2_pct | 49.9 | 49.4 | 50.4 | 45 to 55 |
| clkbuf_duty_p4_pct | 50.0 | 49.7 | 50.1 | 45 to 55 |
| clkbuf_power_mw (1.2 GHz, 200 fF) | 1.61 | 1.47 | 1.75 | about 2 at tt |
| out while clr is high (V) | 0.058 | 0.078 | 0.056 | |

The deck takes 60 to 90 s at one thread.

The same deck was also run with the current `lt_postdiv` between the source (now always 1.2 GHz) and in, at tt
and ss only, from a copy that is not kept in the project. It takes about 5 minutes a corner.

| figure | tt | ss |
|---|---|---|
| out_min_pulse_pct | 47.0 | 46.4 |
| clkbuf_edge_ps | 51.5 | 64.0 |
| clkbuf_duty_p1/p2/p4_pct | 52.7, 52.9, 51.2 | 51.8, 53.6, 52.6 |
| power with lt_postdiv (mW) | 1.86 | 1.71 |

The extra duty error comes from the divider's output. It stays inside 45 to 55 %.

The blocks bench prints this deck's narrowest pulse as gate_min_pulse_pct. Row gate_glitch
(out_min_pulse_pct) takes the lower of it and the narrowest pulse of `postdiv_select.sp`, which steps the
post-divider's select across its closing edge into lt_clkbuf and 200 fF (`doc/notes/lt_mmd.md`).

### Input loads
| pin | load |
|---|---|
| lt_clkbuf in | 3.8 fF of gates and junctions, plus 3 fF of wire |
| lt_clkbuf gate | 5.2 fF while in is high, 0.7 fF while in is low |
| lt_vwin vctrl | about 31 fF at 0.8 V (two input gates, one of them the wide lvt pair) |
| lt_bias frc_sel1, frc_sel0 | about 8 fF |

## Crossings
The shortest deck of each cell was run once outside CI at each crossing (`python3 benches/ltsim.py DECK --corner
CROSSING`, schematic, run folders `build/run/crossings/CROSSING/DECK`). The crossings are ss at -40 °C (ss_cold), ff
at 125 °C and 1.71 V (ff_hot_low), and each process at its own sign-off supply and temperature with the opposite
passive corner (ss_rc_low, ff_rc_high). `bias_start.sp` and `vwin.sp` gave the same figures as the crossing tables
under lt_bias and lt_vwin above, to the last digit shown. `clkbuf_gate.sp` gave:

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | limit |
|---|---|---|---|---|---|
| out_min_pulse_pct | 47.46 | 49.56 | 48.15 | 49.08 | ≥ 40 |
| powerup_min_pulse_pct | 47.46 | 49.56 | 48.15 | 49.11 | ≥ 40 |
| clkbuf_edge_ps (20-80 %) | 68.3 | 55.6 | 63.7 | 44.6 | ≤ 100 |
| clkbuf_duty_p1_pct | 49.02 | 50.40 | 48.67 | 50.87 | reported |
| clkbuf_duty_p2_pct | 49.77 | 50.19 | 49.41 | 50.37 | 45 to 55 |
| clkbuf_duty_p4_pct | 50.00 | 50.13 | 49.67 | 50.12 | 45 to 55 |
| clkbuf_power_mw (1.2 GHz, 200 fF) | 1.42 | 1.51 | 1.47 | 1.75 | |
| out while clr is high (V) | 0.064 | 0.102 | 0.078 | 0.056 | |

The three cells meet every limit at every crossing. ibias_ua runs from 43.9 µA (ss_cold) to 57.8 µA (ss_rc_low),
iref R2 stays within -6.0 % and +4.6 % of its typical value, the slowest bias settling is 0.60 µs and the largest
frc_v source resistance 4.32 kOhm, both at ss_cold. The largest comparator error is 1.77 mV, at ss_cold, where the
delay is longest (78.6 ns). lt_clkbuf contains no kit resistor or capacitor, so ss_rc_low repeats its ss figures and
ff_rc_high its ff figures. Its narrowest pulse (47.5 %) and slowest edge (68.3 ps) are at ss_cold.

`bias_force.sp` is not among the crossing decks. An earlier run at two other combinations (ss at -40 °C and ff at
125 °C and 1.71 V, each with the opposite passives) gave force_settle_us 0.46 and 0.76 with the former filter
(about 23 pF). It was not run again with the re-placed filter (about 27 pF), which settles in 0.57 / 0.77 / 0.42 µs at
tt / ss / ff.

## Design failures met
| case | cause | fix |
|---|---|---|
| bias settled in 1.02 us at tt, with 5 mV of error at x | a pass pfet of w = 4, l = 2 needed 1.4 V of Vsg, so the amplifier output ran out of swing near its tail, and 2 pF at the pass gate slewed for 0.9 us | pass unit widened to w = 16, l = 1 and Miller compensated by 0.5 pF from x, so it settles in 0.44 us |
| frc_v source 5.8 kOhm at ss | standard transmission gates of 4 and 8 um added about 1.2 kOhm | gates widened |
| force step to v2 took 1.56 us at ss, -40 °C | a standard-Vt gate is 6.5 kOhm at 1.07 V there | lvt transmission gates, 0.46 us |
| hi threshold 44 mV low at ss, -40 °C | the lvt pair's source at 1.13 V common mode sat above the drain that the pfet load leaves | standard-Vt hi pair, 3 mV |
| ngspice stopped at ff with "u0 at current temperature is not positive" | the nfet_01v8 bin of 5 to 7 um total width at l = 0.15 is broken at ff and -40 °C (the bin follows total width, not finger width) | the stage that used w = 6 now uses 7.5 um |
| duty 52.2 % (tt) to 53.5 % (ff) at P = 1 | the input inverter's trip point was below mid-supply, so a 60 ps input edge widened the high time | input pfet to nfet ratio raised to 3.2 |

Two points about the testbenches. A failed `meas` prints an error that the runner treats as a failed deck, so
settling times are found from vectors (the last sample outside the band) and not from `meas ... cross=last`.
`alter` given before `reset` is lost, so each run sets its sources after the reset.
