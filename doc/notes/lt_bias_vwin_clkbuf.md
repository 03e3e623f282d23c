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
compensated by 0.5 pF from its drain back to its gate. The outputs are copies of the pass device: one unit
for iref and five for ibias, so that

    iref = vmid / Rref = 0.472 vdd / Rref,    iref R2 = 0.472 vdd (R2 / Rref).

The ratio of two resistors of the same film cancels the sheet and temperature spread, which leaves the supply
(±5 %) and the mirror error. ibias follows the same law and so moves with the resistor corner.

Start-up needs no separate kick circuit. The amplifier tail is biased by a resistor from the switched ladder
top, so the amplifier has current as soon as en is high. With the pass device off, x sits at 0 V, the whole
tail current flows on the output side and pulls the pass gate down, so the loop has no zero-current state.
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
ibias, iref and every tap stay within 1 % of the final value. The power includes the 60 uA delivered to the two
loads. iref_r2_v is iref times a 16 kOhm res_high_po (w = 1.41 um) read by a bench source at the same corner.
frc_r is the worse of the vmid and v2 taps under a 10 uA pull. The ibias spread is over a pin voltage of 0.4
to 1.0 V.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bias_settle_us | 0.44 | 0.57 | 0.35 | ≤ 1 |
| ibias_ua | 50.1 | 40.1 | 62.5 | |
| iref_ua | 10.03 | 8.01 | 12.53 | |
| iref_r2_v | 0.1602 | 0.1532 | 0.1671 | ±10 % |
| ibias_pin_spread_pct | 1.7 | 1.8 | 1.7 | |
| vlo, v1, vmid (V) | 0.500, 0.570, 0.851 | 0.477, 0.542, 0.808 | 0.524, 0.599, 0.893 | |
| v2, vhi (V) | 1.131, 1.201 | 1.074, 1.139 | 1.188, 1.262 | |
| frc_r_kohm | 3.88 | 4.70 | 3.22 | ≤ 5 at ss |
| bias_power_mw | 0.356 | 0.270 | 0.468 | < 0.5 |
| force_settle_us | 0.585 | 0.761 | 0.451 | ≤ 1 |

iref R2 spans -4.4 % to +4.3 % of its typical value. ibias spans -20 % to +25 % over the corners, which is
the resistor corner and the supply. The ring's band table must therefore be measured with this cell's ibias
at each corner.

The force_settle_us figures in the tables above were taken with a stand-in filter of res_high_po and
cap_mim_m3_1 (1 kOhm force switches to the C2 node and to vctrl), because `analog/lt_lpf.sp` did not exist
then. `bias_force.sp` now drives the real `lt_lpf`. The filter starts at 0 V, and frc_sel steps 00, 01, 10
every 2 us. The figure is the worst step until vctrl, in and the C2 node all stay within 5 mV of the tap. With
the real filter the `signoff run` of the whole configuration (bench `blocks`, schematic) gave 0.497 us at tt,
0.661 us at ss and 0.365 us at ff.

## lt_vwin

### Design
There are two comparators with the same structure. Each is an nfet pair with a pfet mirror load, then a pfet
common-source stage with an nfet current sink, then inverters. The second stage runs at the same current
density as the mirror load, so the first stage is balanced exactly at the trip point and the systematic offset
is a fraction of a millivolt. There is no deliberate hysteresis. A 430 kOhm res_high_po sets about 3 uA in
each branch, so the cell needs no bias port.

The two pairs differ because of headroom. The pfet load takes about 1.1 V of Vsg at ss and -40 °C. At v2
(1.13 V) that leaves the pair no room unless its source sits low, so the hi pair is a standard-Vt nfet_01v8
(w = 2, l = 1). At v1 (0.57 V) the tail needs room below the pair, so the lo pair is a wide nfet_01v8_lvt
(w = 10, l = 1) in weak inversion. A pfet pair cannot be used at either tap, because the pfet threshold is
close to 1 V.

### Results
Deck `vwin.sp`. v1 and v2 come from bench sources scaled with the supply as the ladder is (0.317 and
0.628 of vdd). vctrl is a triangle from 0.45 to 1.25 V and back over 100 us (16 mV/us). The threshold error is
the largest distance between the tap and vctrl at an output's mid-supply crossing, both directions, so it
includes the lag of the comparator on the ramp. The delay is for a 50 mV overdrive step. Outputs load 5 fF.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vwin_err_mv | 3.1 | 4.1 | 2.5 | ≤ 10 |
| vwin_delay_ns | 40 | 56 | 32 | tens of ns |
| vwin_power_uw | 17.4 | 13.5 | 22.7 | < 50 |

These are nominal devices. Mismatch of the input pairs is not included and will add to the threshold error.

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

### Input loads
| pin | load |
|---|---|
| lt_clkbuf in | 3.8 fF of gates and junctions, plus 3 fF of wire |
| lt_clkbuf gate | 5.2 fF while in is high, 0.7 fF while in is low |
| lt_vwin vctrl | about 31 fF at 0.8 V (two input gates, one of them the wide lvt pair) |
| lt_bias frc_sel1, frc_sel0 | about 8 fF |

## Crossings
The shortest decks were run once outside CI at the crossings, with the passives at the opposite extreme to
the transistors: ss transistors at -40 °C and 1.71 V with low R and C, and ff transistors at 125 °C and
1.71 V with high R and C.

| figure | ss, -40 °C, low R C | ff, 125 °C, 1.71 V, high R C |
|---|---|---|
| bias_settle_us | 0.45 | 0.54 |
| ibias_ua, iref_ua | 58.1, 11.60 | 38.8, 7.77 |
| iref_r2_v | 0.1524 | 0.1510 |
| frc_r_kohm | 3.32 | 4.67 |
| bias_power_mw | 0.388 | 0.266 |
| force_settle_us | 0.46 | 0.76 |
| vwin_err_mv | 3.1 | 4.0 |
| out_min_pulse_pct | 47.5 | 49.6 |
| clkbuf_edge_ps | 68.3 | 55.6 |
| clkbuf_duty_p1/p2/p4_pct | 49.0, 49.8, 50.0 | 50.4, 50.2, 50.1 |

iref R2 at the ff crossing is 5.7 % under its typical value, because the supply is low there. It stays
inside ±10 %.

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
