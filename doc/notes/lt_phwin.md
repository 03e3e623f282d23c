# Phase window (lt_phwin)

`lt_phwin` watches the detector outputs of `lt_pfd` and tells the logic, once every reference cycle, whether
up or dn stayed high for longer than about 1 ns in the previous cycle. The logic (`lt_lock`) reads the level
`slip` on clk_ref's rising edge. A loop in lock, whose detector pulses are the 150 to 300 ps reset pulses,
never flags, and a loop that slips 1 % flags in nearly every cycle once its phase error passes the threshold.
All figures below are schematic simulations with junction areas and estimated wire loads, from the decks named
with them.

## Ports

| pin | dir | meaning |
|---|---|---|
| ref | in | the 50 MHz reference that also drives `lt_pfd` ref |
| up, dn | in | `lt_pfd` outputs |
| slip | out | high for a whole cycle when the previous cycle held an up or dn pulse longer than the threshold |
| vdd, vss | supply | |

| pin | load (`phwin_load.sp`, .ac at 1 MHz, either logic level) |
|---|---|
| up | 1.80 fF at tt (1.78 at ss, 1.83 at ff, 1.79 at ss_cold), one minimum inverter |
| dn | same as up |
| ref | same as up |

The route from `lt_pfd` is not included in these loads.

## Design

### Width measurement
up and dn each drive a minimum inverter, and a NAND of the two gives w, high while either output is high.
An inverter with a 2 um nfet (wd) then pulls one end of a 27 kOhm res_high_po (w = 0.35 um, l = 26 um) low,
and the node c at its other end, which carries a 4 × 4 um cap_mim_m3_1 (about 35 fF), falls with the RC time
constant. When the pulse ends, a pfet gated by w restores c within a few hundred ps, so every pulse starts
from vdd and pulses a cycle apart do not add up. c drives an inverter whose pfet is four times the nfet
width, so that its trip point stays near mid-supply, and two more inverters give lg, high while the pulse is
too long.

The threshold is close to one RC time constant. The resistor and capacitor corners set most of its spread,
and the gate delays and the trip point add the rest, most of it at ss and -40 °C. The resistor length was
set so that the spread over the corners lands inside 0.6 to 1.6 ns.

### Flag and sampling
lg sets a flag latch made of an AOI21 gate and an inverter, `flag = lg or (flag and clrb)`. The latch is set
for as long as lg is high and only cleared while lg is low, so a long pulse that overlaps the clear survives
it.

The flag is sampled by a static transmission-gate master-slave flip-flop clocked by ck, which is ref delayed
by about 0.5 ns (two l = 0.5 um inverters in a chain of six). The delay sets where a cycle begins. A dn pulse
ends with ref's rising edge (plus the detector's reset), so a dn pulse that is too long is judged before ck
and reported in the cycle it ends. An up pulse starts with ref's edge and cannot be judged earlier than
0.6 ns later, so it is reported in the next sample. slip is the buffered slave. It changes shortly after ck
and then holds until the same point of the next cycle, so a flip-flop on clk_ref reads the previous cycle's
value with about 0.5 ns of hold margin, less any skew between ref and clk_ref.

Two gates after ck a clear pulse of about 0.25 ns is made from a NAND3 of the delayed ck, its inverse through
five inverters (one of l = 0.3 um) and the slave's state. The flag is therefore cleared only after it has been
sampled high. A pulse judged during the clear window of an empty flag is kept and reported one cycle later.

The cell draws 14 to 19 uW at 50 MHz (`phwin.sp`, aligned inputs).

## Results

Deck `phwin.sp` drives `lt_phwin` through the real `lt_pfd`. ref and fb are 50 MHz pulses with 100 ps edges
through 200 Ohm, and up and dn also carry the input gates of `lt_cp` (nfet 3 um and pfet 0.6 um on up, nfet
2 um and pfet 2 um on dn). slip carries 5 fF. The deck runs three parts:

1. fb aligned, 200 ps late and 200 ps early, 12 cycles each. Flags in cycles 3 to 11 are counted as
   phwin_false_flags.
2. fb walks 80 ps a cycle from alignment, late for an up sweep and early for a dn sweep, to about 2.2 ns
   of offset. Cycles 3 to 27 are judged, so the detector's first cycles after the start are left out. The
   threshold is the measured width (mid-supply) of the first pulse that flags, and -1 if the first judged
   pulse already flags. A dn pulse that is judged after ck is reported one cycle late and is then credited
   to the next, 80 ps wider pulse, so the dn figure can read one step high. phwin_sweep_gaps counts
   unflagged cycles after the first flag.
3. fb 1 % slow from alignment (phase walking 200 ps a cycle) for 16 cycles, to about 3 ns of error.
   phwin_slip_cycles counts flagged samples among 15, and phwin_slip_missed counts unflagged samples whose
   cycle had at least 1.6 ns of error (must be 0). phwin_unstable counts cycles in parts 1 and 3 in which slip
   differs between 2 ns after ref's edge and 0.1 ns before the next one (must be 0).

The deck takes 35 to 70 s a corner at one thread, depending on the machine's load.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| phwin_false_flags | 0 | 0 | 0 | 0 |
| phwin_threshold_up_ns | 0.930 | 1.163 | 0.728 | 0.6 to 1.6 |
| phwin_threshold_dn_ns | 1.007 | 1.221 | 0.801 | 0.6 to 1.6 |
| phwin_threshold_ns (worse of the two) | 1.007 | 1.221 | 0.801 | 0.6 to 1.6 |
| phwin_sweep_gaps | 0 | 1 | 1 | |
| phwin_slip_cycles (of 15) | 12 | 11 | 13 | most cycles past 1 ns |
| phwin_slip_missed | 0 | 0 | 0 | 0 |
| phwin_slip_first_ns (error of the first flagged cycle) | 0.8 | 1.0 | 0.6 | |
| phwin_unstable | 0 | 0 | 0 | 0 |
| phwin_power_uw | 15.5 | 14.7 | 16.8 | |

The same deck at the crossings, schematic, run once outside CI (`python3 benches/ltsim.py benches/phwin.sp
--corner CROSSING`, run folders `build/run/crossings/CROSSING/phwin`). The crossings are ss at -40 °C (ss_cold), ff
at 125 °C and 1.71 V (ff_hot_low), and each process at its own sign-off supply and temperature with the opposite
passive corner (ss_rc_low, ff_rc_high). The earlier crossing run of the same cell gave the same figures.

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| phwin_false_flags | 0 | 0 | 0 | 0 |
| phwin_threshold_up_ns | 1.407 | 0.698 | 0.754 | 1.203 |
| phwin_threshold_dn_ns | 1.473 | 0.758 | 0.820 | 1.282 |
| phwin_sweep_gaps | 0 | 1 | 1 | 0 |
| phwin_slip_cycles (of 15) | 10 | 13 | 13 | 11 |
| phwin_slip_missed | 0 | 0 | 0 | 0 |
| phwin_slip_first_ns | 1.2 | 0.6 | 0.6 | 1.0 |
| phwin_unstable | 0 | 0 | 0 | 0 |
| phwin_power_uw | 13.6 | 18.6 | 14.9 | 16.5 |
| wall time | 61 s | 44 s | 77 s | 70 s |

Every crossing meets the limits: no false flag, no missed slip, a stable slip and a threshold inside 0.6 to 1.6 ns.

Over all seven corners the threshold lies between 0.70 ns (up, ff_hot_low) and 1.47 ns (dn, ss_cold). The
single sweep gaps are in the dn sweeps, one step above the first flagged width. There a dn pulse is judged
just after ck, so its flag is either reported one cycle late or, when the flag was just sampled high, merged
into that report. The dn thresholds read one step (80 ps) above the up thresholds for the same reason.

Mismatch was checked at tt with the same deck and copies of the tt header with MC_MM_SWITCH = 1 and seeds 1
to 6 (six samples, schematic, run once, not in CI). Every sample had no false flag, no missed slip cycle and
a stable slip. The up threshold ranged from 0.928 to 0.955 ns and the dn threshold from 0.993 to 1.014 ns,
against 0.930 and 1.007 ns without mismatch, so device mismatch is small beside the corners.

Not done: mismatch at other corners, supply noise on c, and the whole loop with `lt_lock` reading slip.

## Design failures

The rows come from `phwin.sp` at the corner named (schematic), except the second.

| case | cause | fix |
|---|---|---|
| `phwin.sp` took 198 s at tt | `lt_cp` as the detector's load, and a 20 ps maximum step | the pump's input gates as the load, 100 ps maximum step outside the sweeps and 50 ps in them |
| first RC (37 kOhm, 35 fF): c took 1.2 ns to reach the trip point at tt, in a waveform check of `lt_pfd` and `lt_phwin` not kept as a deck | the hand estimate left out the capacitor's fringe and the trip point below mid-supply | resistor shortened in steps to 27 kOhm |
| dn threshold 1.63 ns against up 1.07 ns at tt, with a flag flip-flop clocked by lg and cleared just after ref | a dn pulse ends with ref's edge, so one barely too long is judged just after the edge and its flag was cleared before it was sampled | sampling moved to ck, ref delayed by about 0.5 ns |
| no up pulse flagged at tt with ck 0.75 ns after ref | the clear pulse had grown to 0.6 ns and covered every up judgement | clear shortened, and the flag made a level latch that holds while lg is high |
| dn threshold 1.53 ns against up 1.39 ns at ss_cold | the first input gate was a NOR with two series minimum pfets, which ended the discharge 0.25 ns after dn fell, so the judgement came after ck and fell into the clear | input inverters and a NAND, and a clear that acts only on a flag that has been sampled high |
| up threshold 0.96 ns against dn 0.78 ns at ff_hot_low, with ck delayed by 1 ns | up judgements fell into the clear window | the conditional clear above |
| up threshold 0.62 ns at ss_rc_low, with ck 1.2 ns after ref | short up pulses were judged before the delayed ck and reported in their own cycle, so the bench credited them to the narrower pulse before | ck back to about 0.5 ns after ref |
| dn threshold -1 in two of six mismatch samples at tt, with the sweeps judged from cycle 1 | the detector's first cycle after the start left a long pulse, flagged at the first judged sample | sweeps start aligned and are judged from cycle 3, as the near-lock part already was |
