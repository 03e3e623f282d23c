# Detector, charge pump and loop filter

The phase path is a static tri-state PFD (`lt_pfd`), a current-steering charge pump with a 4-bit code
(`lt_cp`) and a third-order passive filter with a force switch (`lt_lpf`). All figures below are schematic
simulations with junction areas and estimated wire loads, made with the decks named in each table.

## Ports

| cell | ports (in order) |
|---|---|
| `lt_pfd` | `ref fb up dn vdd vss` |
| `lt_cp` | `up dn code3 code2 code1 code0 en iref out vdd vss` |
| `lt_lpf` | `in vctrl frc_en frc_v vdd vss` |

| pin | load or drive |
|---|---|
| `lt_pfd` ref, fb | about 4 fF each (two gates), driven in the benches through 200 Ω with 100 ps edges |
| `lt_cp` up, dn | one NAND input each, nfet 3 µm + pfet 0.6 µm on `up` and 2 µm + 2 µm on `dn` |
| `lt_cp` iref | sinks `lt_bias`'s iref (10.07 µA at tt, 8.05 µA at ss, 12.57 µA at ff) into a diode-connected nfet |
| `lt_cp` code, en | static; each code bit drives two nfet switch gates (2 × 8 µm on `code3`), `en` one NAND input per side |
| `lt_lpf` frc_en | 17 fF |
| `lt_lpf` frc_v | must settle the filter (about 27 pF) through at most 5 kΩ plus the switch |
| `lt_lpf` vctrl | drives the ring's control input and the `lt_vwin` comparators only (45 to 95 fF below 5 MHz, 100 to 150 fF above 30 MHz; `lpf_ac.sp` loads it with both) |

## lt_pfd

Each input clocks its own static D = 1 flip-flop built from NAND and NOR gates. The master is a NAND pair
(`x = nand(clk, mb)`, `mb = nand(clrb, x)`) and the slave a NOR pair (`y = nor(clk, q)`, `q = nor(mb, y)`).
The clear is the NAND of `up` and `dn`, delayed by one starved inverter and one plain inverter, and acts
on `mb` of both masters, so a clear reaches the outputs through two gates. A clear released while the
clock is high leaves `q` low until the next rising edge.

The minimum pulse must stay within 150 to 300 ps at every corner, while a gate chain alone spreads by
1.7 to 2 between ff (-40 °C, 1.89 V) and ss (125 °C, 1.71 V). The starved inverter takes its current from a
pfet diode, an nfet diode and a 10 kΩ `res_high_po` in series, so the current is
(vdd - Vsg - Vgs)/R. The thresholds are highest at the cold fast corner, so this stage is slower at ff
than at ss and flattens the spread. A 2 µm always-on pfet in parallel with the starving device bounds the
clear delay where the bias nearly collapses (ss at -40 °C). The bias branch draws about 5 µA.

| device | size (µm) | reason |
|---|---|---|
| starving pfet | 24 / 0.3 | sets the clear delay, about 20 ps of the pulse at ff |
| bias diodes (pfet, nfet) | 2 / 0.3 each | low current density, so their drop stays near threshold |
| bias resistor | 10 kΩ, w = 0.35 | about 5 µA at tt |
| floor pfet | 2 / 0.3 | bounds the clear delay at ss and -40 °C. At 0.5 µm the pulse there was 327 ps |
| clear-path gates (`mb` NAND, `q` NOR) | nfet 2, pfet 3 to 4 | the two gates every clear passes |

| figure (`pfd_reset.sp`) | tt | ss | ff |
|---|---|---|---|
| `pfd_min_pulse_ps` | 206 | 267 | 161 |
| `pfd_gain_ok` | 1 | 1 | 1 |

`pfd_gain_ok` checks that up − dn width follows offsets of ±50 ps and ±1 ns with the right sign and within
30%. The PFD is loaded by `lt_cp` at code 8, fed by an `lt_bias` instance, with `out` held at 0.4725 vdd
(the vmid tap's share of the supply). The PFD drew 18 µA average at 50 MHz (tt, aligned inputs), including
the 5 µA bias, measured with the 0.5 µm floor pfet.

## lt_cp

The pump steers one current source and one current sink between `out` and `dump`. The sink is four
binary-weighted nfet legs (5, 10, 20 and 40 µA) mirrored from the `iref` diode, and each leg is selected by
an nfet switch at its source that the code bit drives directly. The source is a single pfet (`xpu`), and
its gate `vbp` comes from a replica loop. A copy of the sink legs with their own code switches and a copy of
the source meet at node `rep` through steering switches held on, and a five-transistor amplifier moves
`vbp` until `rep` equals `out`. The source then delivers exactly what the sink draws at the present `out`
voltage and code. Up and down match over the window without cascodes, and the pfet side needs no code
switches. The absolute current is set by the sink legs alone.

Each side has two steering switches from its source drain, one to `out` and one to `dump`. The up side is
driven by a NAND of `up` and `en` (`up_b`, on the `out` switch) followed by an inverter (`up_t`, on the
`dump` switch). The down side has the same gates, with the inverter output on the `out` switch. With `en`
low both sides steer into `dump`, so the pump current keeps flowing but none reaches `out`. With balanced
gates the down pulse came out about 70 ps longer than the up pulse at tt (85 ps of static phase error).
The up NAND is therefore skewed towards a strong pull-down and the down inverter has a weak pull-up, which
lengthens the up pulse and delays the down turn-on.

`dump` is held at `out` by an lvt nmos-input and a pmos-input five-transistor follower in parallel, 20 µA
tail each. At 0.5 V, ff and -40 °C the lvt pair leaves its tail at about 10 mV, and a mismatch sample with
the lvt follower alone read 111 ps of static phase error. `dump` carries 0.25 pF, so that it recovers
within a few ns after a long one-sided pulse.

The replica amplifier has an lvt input pair with a 2.5 µA tail and is compensated by 1 pF in series with
5 kΩ from `vbp` to `rep`, across the replica pfet. This gives about 6 MHz of loop bandwidth and keeps the
zero in the left half plane down to code 1. With a 10 µA tail and 20 kΩ the loop rang at about 70 MHz
(ss, code 9). The amplifier slews `vbp` at about 2.5 V/µs, so a step of `out` from 0.5 to 1.14 V takes 340
to 550 ns to settle within 1% (`cp_step.sp`, below). The ripple on `out` in lock is a few mV, small against
this.

| device | size (µm) | reason |
|---|---|---|
| `iref` diode | 8 / 2, two fingers | 10 µA at the density of the legs |
| sink legs (and replica copy) | 4, 8, 16, 32 / 2, 4 µm fingers | 5 to 40 µA. At l = 1 the legs gave 41.9 µA at code 8 (tt) |
| code switches (and replica copy) | 1, 2, 4, 8 / 0.15 | a few mV of drop, scaled with the leg |
| source `xpu`, replica `xpr` | 96 / 1.5, twelve fingers | 75 µA within 0.4 V of headroom at ss and 1.2 V, and the area for matching (see below) |
| steering switches | pfet 4 / 0.15, nfet 2 / 0.15 | small gate charge; the replica sees the same drop |
| up NAND | nfet 3 / 0.15, pfet 0.6 / 0.15 | skew for the static phase error, with about the input load of the down NAND |
| down inverter | nfet 1 / 0.15, pfet 1 / 0.15 | weak pull-up, same purpose |
| replica amplifier | lvt pair 8 / 0.5, tail 2 / 2 | weak inversion for `out` down to 0.5 V, 2.5 µA for stability |
| compensation | 1 pF MIM (22 × 22 µm), 5 kΩ `res_high_po` (0.35 × 5.2 µm) | see above |
| followers | lvt pair 8 / 0.5, pfet pair 16 / 0.5, tails 16 / 2 and 16 / 1 | one follower covers each end of the window |

`cp_current.sp` takes `iref` and the window from an `lt_bias` instance at the corner's own supply (en
high through 1 kΩ, frc_sel low, ibias into a diode-connected nfet of 4 / 0.5 µm). `out` is held by a
source at seven points: vlo, v1, (v1 + vmid)/2, vmid, (vmid + v2)/2, v2 and vhi of that instance. Every
code from 1 to 15 is measured at every point with `up` high and with `dn` high, and written to
`cp_table.txt` in the run folder as `code vctrl iup idn` lines (magnitudes in A).

| figure (`cp_current.sp`) | tt | ss | ff |
|---|---|---|---|
| window vlo to vhi (V) | 0.500 to 1.201 | 0.477 to 1.139 | 0.524 to 1.262 |
| `cp_iref_ua` | 10.07 | 8.05 | 12.57 |
| `cp_mismatch_max_pct` (codes 1 to 15, vlo to vhi) | 0.21 | 0.11 | 0.28 |
| `cp_leak_na` (idle at code 15, and `en` = 0) | 0.0008 | 0.011 | 0.0009 |
| `cp_i_code8_ua` (mean at vmid) | 40.55 | 32.60 | 51.05 |

The worst mismatch is at code 15 and vhi at every corner. The code 8 current is 4.03 to 4.06 times `iref`
at every corner, so it follows the resistor corner through `iref`, and Icp·R2 (with R2 from `lpf_ac.sp`)
is 0.648 V at tt, 0.624 V at ss and 0.681 V at ff, -3.7% and +5.1% of tt. At code 8 the current rises by
2.3 to 3.2% from vlo to vhi, because the sink legs have no cascode. Code 1 gives 4.59 to 4.74 µA at tt,
about 7% below its share of code 8. The model's narrow-width terms follow the total width of an instance, not
its finger width, so the single 4 µm leg carries 6.5% less per µm than the 4 µm fingers of the two-finger
diode (one device each at tt, 0.75 V on the gate, 0.85 V on the drain). Legs of 8 µm at l = 4 have no such
step (attempt 2 below). With the 10 µA ideal reference used
before, the pump drew 127 µA from vdd at code 8 (tt, idle, `out` at 0.85 V), including `iref`, and 196 µA
at code 15. The replica branch doubles the code current. At code 0 the pump delivers 0.01 nA with `up`
high.

### Design change

The first pump had 157 MOSFETs. It was built from repeated 5 µA units in binary groups, each group selected
by gating its mirror gates, and it steered by switching the gates of per-bit cascodes driven from replica
references. The closed loop on transistors (about 1065 MOSFETs) ran at 36 ms per time point in ngspice,
and the matrix load grows with the MOSFET count, so every block was made leaner. The present pump has 55
MOSFETs. At tt `pfdcp.sp` runs in 9 s with it and in 22 s with the first pump. The first pump had 1.4 to
2% mismatch, 23 to 39 ps of static phase error, and drew 118 µA at code 8 besides `iref`.

## lt_lpf

| element | value | device |
|---|---|---|
| C1 | 0.4 pF | one 14.14 × 14.14 µm MIM |
| R2 | 16 kΩ | `res_high_po` w = 1.41, l = 68.2 µm |
| C2 | 26.0 pF | nine 38 × 38 µm MIM |
| R3 | 8.0 kΩ | `res_high_po` w = 1.41, l = 33.7 µm |
| C3 | 0.3 pF | one 12.25 × 12.25 µm MIM |

After trim the loop crosses over between about 1.0 and 2.2 MHz, depending on the entry and the corner, and
the filter's phase must cover that whole span. At the low end the margin is set by the zero, which follows
R·C and is therefore highest at ff. There the flat ends of the drawn ring's bands, near v2, trim to
1.03 MHz. At the high end the margin is set by the second pole (C1, with C3 below the third pole), the third
pole and the detector's half-period delay, which alone costs 3.6° per MHz. R2 stays at 16 kΩ because the
trim constant assumes Icp·R2. C2 puts the zero at 380 kHz (tt, 513 kHz at ff), low enough for 53° at
1 MHz at ff. C1 is cut to C2/65 so that the phase peak stays wide enough for 2.2 MHz. R3 and C3 put the
third pole near 45 MHz with the gates on `vctrl`, which costs about 3° at 2.2 MHz.

A larger C2 also lowers the smallest trimmed bandwidth, because |Z| at the crossover approaches R2 as the
zero falls. At 26 pF it is 1.026 MHz at ff (1.039 MHz before), which is why C2 was not raised further.

`lpf_ac.sp` drives 1 A of ac current into `in` with the switch open. `vctrl` is loaded by its real next
stages, the control input of the drawn `lt_ring` (extracted netlist, band 0) and `lt_vwin`, with ibias and
the taps from an `lt_bias` instance at the corner's supply. With the switch open the filter's nodes have no
DC path, so a 1 GH feed from the v1 tap holds them there and opens above a few hertz. The gates on `vctrl`
are heaviest at v1 inside [v1, v2] (75 to 95 fF below 1 MHz, against 45 fF mid-window and up to 110 fF at
vlo and vhi), so the fitted C3 is the largest that a lock admitted by the guard sees. Above 30 MHz they
rise to 100 to 150 fF. The ring's control input is a bias leg outside the oscillating stages, and at 0.6 V
(tt) it measured 28.7 fF at 5 MHz both by `.ac` at the ring's balanced DC point and over a 1 µs transient
with the ring running, so the bench linearises the ring at its DC point. These load figures come from
separate `.ac` and transient runs of the same instances, made outside CI.

Because every capacitance in the cell goes to ground and each resistor is a pure resistance between two
nodes, the node ratios give R2·C2 and R3·C3, and the current balance at `in`,
1 = jωC1·v(in) + (v(in) − v(c2))/R2 + (v(in) − v(vctrl))/R3, gives C1, R2 and R3 by least squares over
41 points from 10 kHz to 100 MHz. The fit is done in the deck. C1 contains the wire load on `in`, C2 the
switch junctions and wire on the C2 node, and C3 the gates, the wire and the switch junctions on `vctrl`.
`lpf_fit_err_pct` is the largest error of the fitted network's |Z| against the simulated one, at `in` and
at `vctrl`, over the same range. One capacitor cannot follow the gates' rise above 10 MHz, so the error
reaches 6 to 7% near 100 MHz at `vctrl`. Below 10 MHz it stays within 1.1% (tt).

| figure (`lpf_ac.sp`, schematic filter, drawn ring extracted) | tt | ss | ff |
|---|---|---|---|
| `lpf_c1_f` | 0.426 p | 0.481 p | 0.375 p |
| `lpf_r2_ohm` | 15 985 | 19 149 | 13 350 |
| `lpf_c2_f` | 26.24 p | 29.40 p | 23.24 p |
| `lpf_r3_ohm` | 8 039 | 9 622 | 6 719 |
| `lpf_c3_f` | 0.429 p | 0.471 p | 0.389 p |
| `lpf_fit_err_pct` | 6.55 | 6.43 | 7.12 |
| `lpf_zero_khz` | 379 | 283 | 513 |
| `lpf_pole3_mhz` | 45.7 | 34.5 | 60.5 |
| `lpf_ctot_pf` | 27.1 | 30.3 | 24.0 |
| `lpf_z_1mhz_kohm` | 16.5 | 19.1 | 14.5 |
| `lpf_frc_ohm` (worst of 0.5, 0.85, 1.2 V) | 431 | 484 | 408 |

The zero moves by about ±30% over the corners because R and C both follow the corner. The loop gain
depends on Icp·R2, and Icp follows 1/R through `iref`, so the calibrated loop sees the zero move but not
the gain.

The loop figures below are model figures. They come from `budget/loop.py` on copies of the drawn ring's
block tables at each corner, with the five filter scalars taken from the table above and `force_settle`
from `bias_force.sp` with the new filter. The calibration sweep and the cases were rerun on those tables by
`model/run.py`.

| figure | tt | ss | ff |
|---|---|---|---|
| `bw_min_mhz` (model) | 1.116 | 1.147 | 1.026 |
| `bw_max_mhz` (model) | 2.170 | 2.073 | 2.241 |
| `pm_min_deg` (model) | 59.44 | 58.60 | 55.15 |
| worst margin at n, band, code (model) | 20, 4, 6 | 22, 1, 8 | 22, 9, 7 |
| `force_settle_us` (`bias_force.sp`, schematic) | 0.571 | 0.765 | 0.419 |
| `coldstart_us` (model) | 25.79 | 28.15 | 25.77 |
| `relock_us` (model) | 2.51 | 2.47 | 2.07 |
| model cases passed (model) | 29 of 29 | 29 of 29 | 29 of 29 |
| calibration entries locked (model) | 135 of 135 | 78 of 78 | 189 of 189 |

At ss the jitter estimate (`budget/jitter.py` on the same tables, a model estimate from `.noise` and
simulated sensitivities) is 3.63 ps rms, of which the filter resistors give 1.06 ps. The reference run
of the previous filter gave 3.80 and 1.10 ps.

At ss the static phase error (`signoff sim` of `pfdcp`, schematic, 30 mismatch samples) spans 10.1 to
66.5 ps, against 66.3 ps at most in the reference run with the previous filter. The transistor run of the
loop bench at ss (`signoff sim` of `loop`, drawn ring extracted) locks and gives a spur of −67.4 dBc,
against −66.5 dBc with the previous filter.

`cap_mim_m3_1` is 2.0 fF/µm² in the model (area term only, ±11.5% at the high and low corners). The filter
uses 13 350 µm² of MIM (C2 12 996, C1 200 and C3 150 µm²), against 11 520 µm² with the previous values,
`lt_cp` another 605 µm² (compensation and `dump`), and `lt_pfd` none.

The force switch is two transmission gates (lvt nfet 10/0.15 µm, pfet 20/0.15 µm) from `frc_v` to `vctrl`
and to the C2 node, so release leaves no charge between C2 and the rest of the filter. A standard nfet
barely conducts at mid-window at ss, hence the lvt devices.

### Placement

Every attempt below kept R2 and the trim constant. The placement was chosen with `budget/loop.py` over
element values scaled per corner, then each candidate was simulated with `lpf_ac.sp` (real load) at the
three corners and its fitted values put through `budget/loop.py` on the final calibration entries. The
first row is the reference CI run of the previous filter (blocks bench, 30 fF on `vctrl`).

| filter (`pm_min_deg`, model) | tt | ss | ff | result |
|---|---|---|---|---|
| previous (C1 0.73 pF, C2 21.9 pF, R3 8.6 kΩ, C3 0.4 pF), 30 fF load | 53.74° | 52.34° | 49.71° | row missed at ff |
| previous, real load | 52.72° | 51.36° | 49.21° | the 30 fF load read 0.5 to 1° high |
| C1 0.4 pF, R3 8 kΩ, C3 0.3 pF, C2 kept | 57.51° | 57.28° | 51.51° | under 53° at ff, the zero too high |
| C2 26 pF, the rest as before | 54.43° | 52.62° | 52.93° | under 53° at ss and ff, peak too narrow |
| C2 26 pF, C1 0.4 pF, R3 8 kΩ, C3 0.3 pF | 59.44° | 58.60° | 55.15° | kept |

## Static phase error

`pfdcp.sp` drives the PFD and pump (code 8) through the real edges, feeds `iref` from an `lt_bias`
instance, loads the pump with `lt_lpf` forced through 5 kΩ to each of vlo, v1, vmid, v2 and vhi of that
instance, and integrates the pump output current over a reference cycle with `fb`
100 ps early and 100 ps late. The zero-charge offset is interpolated between the two. Three details of the
deck matter, because the charge is a difference of two near-equal pulses of about 30 fC and 1 ps of the figure
is about 0.04 fC. The charge is integrated by the trapezoid rule (`integ()` of the pump current). `meas integ`
switches to Simpson's rule wherever consecutive steps are equal, and so weights the ringing that the
trapezoidal method leaves in the pump current (about ±11 µA from one step to the next for nanoseconds after a
pulse), which put the figure off by up to 8.8 ps. The deck runs at `reltol=1e-4` and `trtol=1`. At the default
reltol the figure still moves by up to 3.4 ps between maximum steps of 10 ps and 200 ps, and at `trtol=3` or
`reltol=3e-4` by up to 0.9 ps. At these settings it holds within 0.3 ps of a run at a 10 ps maximum step and
of one at `reltol=1e-5`, so the deck takes a 1 ns maximum step with KLU. It also starts the detector idle with
`.ic v(up)=0 v(dn)=0`, because the DC solution can hold one PFD output high, which drags `dump` to a rail for
the first cycles. Without it, mismatch samples read up to 534 ps. A mismatch sample takes about 6 s at one
thread.

| `spe_ps`, 30 mismatch samples (`signoff sim ... pfdcp`, schematic) | tt | ss | ff |
|---|---|---|---|
| this deck (5b75782) | 6.2 to 57.9 | 12.0 to 66.5 | 5.5 to 52.0 |
| former deck (Simpson's rule, default reltol, 50 ps step) | 8.5 to 55.6 | 10.1 to 66.5 | 5.3 to 50.6 |
| largest change of one sample | 8.8 | 7.0 | 4.2 |

The older figures below were made with the former deck.

| figure (`pfdcp.sp`) | tt | ss | ff |
|---|---|---|---|
| `spe_ps`, nominal | 14.1 | 13.5 | 17.7 |
| `spe_ps`, mismatch samples (4 at tt and ff, 6 at ss) | 7.9 to 57.5 | 20.4 to 48.9 | 9.9 to 26.3 |

The mismatch samples were run outside signoff with copies of the design-time headers that set
`MC_MM_SWITCH=1` and seeds 21 to 26 (ss), 31 to 34 (tt) and 41 to 44 (ff), so `lt_bias` and its taps carry
mismatch too. The figures from the earlier `signoff run` of the whole configuration (54.2 ps at tt, 68.4 ps
at ss and 38.4 ps at ff, 30 samples at each corner) were made with the ideal 10 µA reference, the fixed
window of 0.50 to 1.20 V and the 0.5 µm floor pfet in the PFD, and have not been repeated.

## Crossings

Every deck was run once at the four crossings of the design-time headers, with the final cells (schematic,
except the drawn ring's extraction in `lpf_ac.sp`'s load). `pfd_reset.sp` and `cp_current.sp` were run again on the
drawn ring's design-time set (`build/run/crossings/CROSSING/DECK`) and gave the figures below to the last digit,
and `lpf_ac.sp` was run with the re-placed filter and its real load. `pfdcp.sp` was not run again, and its row is
from the earlier run with the former filter. The pump and static phase error benches take their window from
`lt_bias` at the crossing's own supply (vlo to vhi is 0.475 to 1.141 V at ss, -40 °C, 0.476 to 1.139 V at ff,
125 °C, 1.71 V, 0.474 to 1.136 V at ss with low R and C, and 0.526 to 1.264 V at ff with high R and C).

| figure (deck) | ss, -40 °C | ff, 125 °C, 1.71 V | ss, 125 °C, R/C low | ff, -40 °C, R/C high |
|---|---|---|---|---|
| `pfd_min_pulse_ps` (`pfd_reset.sp`) | 282 | 202 | 267 | 161 |
| `pfd_gain_ok` (`pfd_reset.sp`) | 1 | 1 | 1 | 1 |
| `cp_mismatch_max_pct` (`cp_current.sp`) | 0.46 | 0.15 | 0.15 | 0.40 |
| `cp_leak_na` (`cp_current.sp`) | 0.0008 | 0.011 | 0.011 | 0.0009 |
| `cp_iref_ua` (`cp_current.sp`) | 8.76 | 10.39 | 10.70 | 9.44 |
| `cp_i_code8_ua` (`cp_current.sp`) | 35.17 | 41.46 | 43.25 | 38.37 |
| `spe_ps`, nominal (`pfdcp.sp`, former filter) | 31.9 | 14.4 | 12.0 | 14.0 |
| `lpf_zero_khz` (`lpf_ac.sp`) | 309 | 470 | 477 | 304 |
| `lpf_pole3_mhz` (`lpf_ac.sp`) | 37.9 | 54.7 | 55.2 | 37.8 |
| `lpf_r2_ohm` (`lpf_ac.sp`) | 17 547 | 14 568 | 14 343 | 17 822 |
| `lpf_c2_f` (`lpf_ac.sp`) | 29.40 p | 23.24 p | 23.24 p | 29.39 p |
| `lpf_c3_f` (`lpf_ac.sp`) | 0.474 p | 0.389 p | 0.393 p | 0.467 p |
| `lpf_frc_ohm` (`lpf_ac.sp`) | 804 | 280 | 484 | 408 |

Every block works at every crossing, and the minimum pulse stays within 150 to 300 ps. `lpf_frc_ohm` is
taken at fixed 0.5, 0.85 and 1.2 V, not at the taps.

## Pump matching under mismatch

The pump's up and down currents match only as well as the replica copies the output branch. The samples
below were run outside signoff with `benches/ltsim.py benches/cp_current.sp` (schematic) on copies of the
design-time headers in which `MC_MM_SWITCH` is 1 and `.option seed` is the sample's seed: 31 to 36 at tt,
21 to 23 at ss and 41 to 49 at ff. A sample's mismatch at a code is the largest of the seven window
points. The codes the trim selects are those of the locked entries of the calibration sweep in the
sign-off run of ece6c25: 4 to 9 at tt, 6 to 11 at ss and 3 to 8 at ff.

The first figures of this section (2.1 to 7.1% at tt, 1.4 to 2.5% at ss, 1.95 to 13.9% at ff, 8 of 18
samples over 5%) were made with the `lt_bias` of d91bb3e. The share of ibias added to `lt_bias` since then
draws its own random numbers ahead of the pump, so the same seeds now give other samples. With that
`lt_bias` put back, tt (2.10 to 7.11%) and ss (1.44 to 2.46%) come out as before and ff seed 42 gives the
13.90% at code 1, but ff reads 2.10 to 14.83% (seed 48), and 9 of 18 samples exceed 5%. With the present
`lt_bias` the worst is 9.13% (ff, seed 43, code 2), and 6 of 18 exceed 5%. The standard deviation at
vmid falls from 4.0% at code 1 to 1.7% at code 15. It stays at 1.7% with every leg on, so the sink legs
are not the only source. Runs with one group at four times the area and the same W/L (attempt 1 for the
pfets, and the legs alone outside the attempts) put about two thirds of the variance at code 1 and most
of it at code 15 in `xpu` against `xpr`. At 5 µA these
64-square pfets are in weak inversion, where a threshold step moves the current most. The rest comes from
the sink legs against their replica copies.

Each attempt scales width and length together, so W/L and the headroom stay as they were. Each row is
measured on the same 18 seeds. The static phase error is the worst of the 30 mismatch samples of
`signoff sim signoff/lithe-tile.toml pfdcp --corner ss`. Before the attempts it is from the sign-off run
of ece6c25 (same pump and bench).

| design | change | code currents moved (tt, ss, ff) | `cp_mismatch_max_pct` nominal (tt, ss, ff) | worst of 18, codes the trim selects | worst of 18, codes 1 to 15 (samples over 5%) | static phase error at ss |
|---|---|---|---|---|---|---|
| before | `xpu`, `xpr` 32 / 0.5, four fingers | | 0.28, 0.10, 0.52 | 7.74% (ff, code 3) | 9.13% (6) | 66.5 ps |
| attempt 1 | `xpu`, `xpr` 64 / 1, eight fingers | 0.02, 0.01, 0.09% | 0.24, 0.12, 0.34 | 5.08% (ff, code 3) | 6.59% (3) | 56.2 ps |
| attempt 2 | as attempt 1, with the sink legs, their replica copies and the `iref` diode at twice the width and l = 4 | 8.5, 7.3, 9.0% (code 1) | 0.26, 0.13, 0.34 | 3.94% | 4.63% (0) | 127.9 ps |
| attempt 3 | `xpu`, `xpr` 96 / 1.5, twelve fingers | 0.03, 0.01, 0.12% | 0.21, 0.11, 0.28 | 4.14% (ff, code 3) | 5.97% (2) | 59.2 ps |

Attempt 1 leaves one sample at 5.08% at code 3 (ff). Attempt 2 meets 5% at every code, but its code 1
leg no longer carries the 7% deficit of the 4 µm leg, so codes 1, 3 and 5 move by 8.5, 2.2 and 1.3% at tt
and the tables would change. Its static phase error also doubles (mean of the 30 samples 64.1 ps against
28.3 ps). The cause was not traced, although the legs' drain node `ns` now carries about twice the
junction and overlap capacitance. Attempt 3 is kept. Over codes 4 to 9 at every corner its worst is 3.38%. The
standard deviation at vmid is 2.7% at code 1 and 0.8% at code 15. Only codes 1 and 2, which the trim does
not select, exceed 5% (5.97% and 5.26%, ff seeds 42 and 43). The spur term from mismatch scales with the
current difference times the on-time, so at the selected codes it stays at least 1.6 dB under the term
the budget took for 5%.

With attempt 3 the blocks bench at ss (`signoff sim signoff/lithe-tile.toml blocks --corner ss`) meets
every row it binds, with the same bandwidth (1.15 to 2.08 MHz), phase margin (58.6°) and relock (2.51 µs)
as before. The static phase error under mismatch is 58.7 ps at tt and 54.2 ps at ff (`pfdcp --corner
tt,ff`), against 55.6 and 50.6 ps before. Nominal, it is 17.9 ps at tt, 9.5 ps at ss and 19.9 ps at ff
(`ltsim.py benches/pfdcp.sp`), against 15.3, 14.2 and 17.9 ps before.

The gate of `xpu` and `xpr` is nine times larger, which loads `vbp` and slows the replica loop's slew a
little. `cp_step.sp` holds `up` on at the code given (`ltsim.py benches/cp_step.sp --corner ss -p code=6`),
steps `out` from 0.5 to 1.14 V at 500 ns, and gives the up current's error 160 ns after the step and the
time until it stays within 1% of its value at 4.99 µs. One µs after the step every case is within 0.05%.
The deck needs gear integration, because with trap the current through the `out` source alternates by
about 1% from point to point and looks like a slow tail.

| `cp_step.sp` | error at 160 ns, before | error at 160 ns, attempt 3 | within 1%, before | within 1%, attempt 3 |
|---|---|---|---|---|
| ss, code 1 | +46.8% | +50.3% | 531 ns | 550 ns |
| ss, code 6 | +5.8% | +7.7% | 452 ns | 459 ns |
| ss, code 8 | +4.0% | +5.7% | 428 ns | 438 ns |
| tt, code 4 | +9.8% | +11.2% | 335 ns | 337 ns |

## Design failures

| failure | cause | fix |
|---|---|---|
| pump delivered no current (first pump) | cascode bias generated in a loop through both mirrors, whose zero-current state was stable | resistor-biased wide-swing references, replicas for the driver levels |
| `vcn` shorted to ground (first pump) | a net named `gnd`, which ngspice treats as node 0 | cascode gate nets renamed `gnout`, `gndump`, `gpout`, `gpdump` |
| code currents off by 2 (first pump) | `mult` on the PDK devices changes only their mismatch, not their current | repeated instances of one unit |
| BSIM parameter errors (negative mobility) | `nf` with 0.75 to 1.5 µm fingers at l = 0.15 picks a bin meant for another width | no `nf` on the cascodes |
| 3 to 5% code-dependent mismatch (first pump) | one shared cascode pair per side, so the source drain moved with the code | own cascodes per bit |
| PFD minimum pulse 420 ps (ff) to 800 ps (ss) | a poly RC delay in the clear path, spreading with the corner like the gates | shorter clear path and the starved stage above |
| 235 ps static phase error at tt (first pump) | pfet cascode gates (250 fF) driven by 2 µm devices never settled within the pulse, and their charge lifted `vcp` | short pfet cascodes, larger drivers, three-inverter chains, second `vcp` replica |
| static phase error changed with time step | default `trtol` | `.options trtol=1` in `pfdcp.sp` |
| static phase error moved by up to 8.8 ps with the linear solver or the time step | `meas integ` took Simpson's rule where steps were equal and weighted the trapezoidal method's ringing in the pump current, and the default reltol left up to 3.4 ps of step noise | charge by `integ()` (trapezoid rule), `reltol=1e-4` |
| mismatch samples up to 534 ps | DC solution with one PFD output high, then a slow 1 pF `dump` recovery | `.ic` on `up` and `dn`, 0.25 pF and 20 µA follower tails |
| replica loop rang at about 70 MHz (ss, code 9) | 10 µA amplifier tail and a 20 kΩ zero resistor, so the gain stayed above 1 past the compensation zero | 2.5 µA tail, 5 kΩ |
| 85 ps static phase error at tt | balanced steering gates, the down pulse effectively 70 ps longer | skewed up NAND and down inverter |
| PFD minimum pulse 12 ps longer at ss | the first skewed NAND (nfet 6 µm) loaded `up` | nfet 3 µm, pfet 0.6 µm |
| 111 ps static phase error in one ff mismatch sample at 0.5 V | the lvt follower starved its tail at ff and -40 °C, so `dump` lagged `out` | pmos-input follower in parallel |
| 41.9 µA at code 8 (tt) | sink legs at l = 1, with the drain at `out` and the diode at its gate voltage | l = 2 |
| PFD minimum pulse 327 ps at ss and -40 °C | the starving bias nearly collapses where vdd is low and the thresholds high, and the 0.5 µm floor pfet alone set the clear delay | floor pfet 2 µm, 282 ps there and 161 ps at ff |
| pump table and static phase error from an ideal 10 µA reference and a fixed 0.5 to 1.2 V window | the bench did not follow `lt_bias`, which gives 8.0 µA and a window up to 1.14 V at ss | `cp_current.sp`, `pfdcp.sp` and `pfd_reset.sp` fed from an `lt_bias` instance and swept over its taps |
| `lpf_ac.sp` stopped with "no such plot op1" once the fit was added | ngspice numbers a new plot after the ones already present, so the second ac plot moved the operating-point plot to `op2` | every plot destroyed after its figures are copied to `const` |
| phase margin 49.7° at ff (model) | the zero, 609 kHz at ff, too high for the 1.03 MHz end of the trimmed span, and C1 = C2/30 too narrow a phase peak for its 2.2 MHz end | C2 26 pF, C1 0.4 pF, R3 8 kΩ, C3 0.3 pF |
| fitted C3 light, margin read 0.5 to 1° high | `lpf_ac.sp` loaded `vctrl` with 30 fF, where the ring and `lt_vwin` gates measure 45 to 110 fF | the real next stages on the corner's taps, linearised at v1 |
| up/down mismatch up to 9.1% (ff, code 2) in mismatch samples | `xpu` against `xpr` (32 / 0.5) in weak inversion at low codes, and the sink legs against their replica copies | `xpu` and `xpr` 96 / 1.5, worst 4.14% at the codes the trim selects |

## Known problems

- Under mismatch the pump's up and down currents differ by more than 5% at codes 1 and 2 in 2 of 18
  samples run (up to 5.97% at ff, code 1). The trim does not select these codes. See the section on pump
  matching above.
- The pump's replica loop needs 340 to 550 ns to follow a step of `out` from 0.5 to 1.14 V. 160 ns after
  such a step (ss), up is still 5.7% high at code 8 and 50% high at code 1. This affects only acquisition
  after large steps.
- A long one-sided pulse in acquisition pulls `dump` towards a rail. It recovers within a few ns and
  affects only the cycles right after a large phase step.
- `lt_phwin` has not been designed.
