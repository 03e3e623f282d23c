# Control logic: sequences that keep a wrong clock from the tile

The sequences of `lt_ctrl` were reworked after a set of DVFS sequences, run on the models and the logic at
tt, ss and ff, showed the tile a clock it must not see or left the logic looping without a bound (D17 to
D22 of the design review). The reference is `doc/lt_ctrl.md`. This note keeps what failed, why, and what
was changed, with the runs that showed it.

## Gate first (D18)

Cause. A cross-band decision in lt_dvfs moved n_use in the cycle of the decision, so p and ext reached the
divider one cycle before lt_seq had even left the locked state. lt_search only moved its force tap back to
vmid when it saw its start pulse, so the output flop of frc_sel took the v2 tap of the last gain count for
one cycle while frc_en rose. With the gate still open, the tile saw the force pull the ring up. The model
case gate_first, run on the previous logic in Verilator on the typical tables committed before the ring was
drawn (an early version of the case, which went on to a re-band at N = 12), let the tile see 1214.12 MHz at
tt, the review's figure. The cases request_search, request_gain and override_above_vhi below were run on the
previous logic in the same way.

Fix. lt_seq passes through a closing state (9) on a cross-band decision, a re-band, a loss of lock and a
halt under the override. It leaves it once gate has been low for a whole cycle, and only then asserts
frc_en and the commit that loads a cross-band N and P into lt_dvfs. lt_search holds its force tap at vmid
while idle. In the CI run of 341076d the present case gate_first passed at tt, ss and ff: every move of N,
band and force came behind a closed gate, and no cycle exceeded the bound outside its re-band ramp, where
280 cycles at ff were counted apart as the loop's answer to the ramp (`doc/notes/model.md`).

## Requests during a search (D19)

Cause. The output opened whenever lock qualified, so a request written during a cold start's search was
only taken once the output ran at the stale target, and it then needed a calibration of its own. On the
previous logic the case request_search settled at 1.2 GHz 40.1 µs after the request (tt), and the case
request_gain let the tile see 575 MHz (23 at P = 2, while the R3 rule held P = 2 for the rising N) with sel
moving twice while the output was open.

Fix. A request keeps a closed output closed until it is served. During the band search a new N restarts the
search at once. During the gain counts it restarts only if the new target lies more than 1/16 from the
chosen band's vmid count, so that a step the band can hold is served from the fresh calibration after the
loop has locked, still gated. The 1/16 is narrower than the window's reach at the lowest relative gain
(about ±7 % from vmid at 0.25 /V), so a request it keeps is nearly always admitted in band. A request it
keeps that is then refused costs the rest of the gain counts and a search, about 37 µs in the worst case.

## Power-down (D20)

Cause. Clearing CTRL.enable sent the sequencer straight to off, where en fell and gate fell and clr rose
on the same edge.

Fix. A power-down state (10) closes the gate, raises clr four cycles later and lets en fall one cycle after
that. The first version re-entered the power-down state on every cycle with enable low, because the
generic enable check came after the state's own transition, so it never reached off. tb_ctrl's power-down
checks failed on it, and the check now leaves the power-down and off states alone.

## Decisions before trips (D17)

Cause. The locked state tested a re-band trip ahead of lt_dvfs's in-band pulse, so a trip in that cycle
dropped a decision whose N had already moved.

Fix. lt_dvfs's pulses come first, and a trip is not acted on while a request is being decided. tb_ctrl sweeps
the request over 17 offsets against a masked trip and counts the cycles where a trip meets a decision (one
in that sweep). On the previous logic the same testbench lost lock and gated the output in that sweep.

## Bounded re-band (D21) and TRIM (D22)

A re-band search under the band override used the same band again, so a band that holds N only above vhi
locked, tripped and recalibrated without end. Under the override a trip now sets no_band and halts, and
otherwise a second trip within 1024 cycles of a re-band's lock sets no_band and starts no search. On the
previous logic the case override_above_vhi calibrated band 4 five times in 90 µs at tt with only reband
flagged. On the new logic (model cases run by hand on the CI tables of each corner) it calibrates once and
halts with the output closed, flagging no_band at tt and ff. At ss the loop never locks above vhi, so the
10 µs lock timeout ends the calibration in cal_fail before any trip.

TRIM now takes 17 to 277 only. The bounds come from code = round(A / ((K/f) h)) with A = TRIM / 256,
h = 0.28 V and the relative gain's design range of 0.25 to 0.45 /V: outside them the code leaves 1 to 15
somewhere in that range. They do not remove every clamp on the drawn ring, whose local gain at the top of a
band can be lower than 0.25 /V (0.09 /V near v2 at ff), where the code still clamps at 15 with the default
trim.

## P alone at the relock (D25)

Cause. lt_seq raises relocked in the cycle it enters the locked state, and lt_dvfs sees ready in the same
cycle. A request for the same N at a new P that was pending then was served (p_use, p_hold and good_p to the
new P), and the relock branch further down the same `always_ff` set p_hold and good_p back to the old p_use.
The request was no longer pending, so the output opened at the old divide for good, while STATE and the
monitor used the new P and no flag was raised.

The model cases p_at_lock_cold (24 at P = 4 written during a cold start's band search at 24),
p_at_lock_crossband (12 to 24 at P = 1, then 24 at P = 4 written 3 µs into its search) and p_at_lock_inband
(23 to 24 at P = 1, then 24 at P = 4 written 2 µs into the retune with the output open) judge every open
reference cycle in the idle locked state against N × 50 MHz / P of the setting in use, within 0.1 %, and the
monitor's reading against the tile's mean clock over the last window, within 0.2 %. They were run in Verilator
(`model/run.py`) on the committed typical tables at tt and on the tables of `make blocks` at ss and ff (block
schematics with the extracted ring, at 6c14da3). On the previous logic all three failed at every corner: the
tile ran at 1200 MHz from the lock to the end of the case while STATE read N = 24, P = 4 and the monitor read
300 MHz.

| case | open cycles off target, tt | ss | ff |
|---|---|---|---|
| p_at_lock_cold | 2155 of 2155 | 2158 of 2158 | 2157 of 2157 |
| p_at_lock_crossband | 2157 of 2161 | 2158 of 2162 | 2156 of 2160 |
| p_at_lock_inband | 2164 of 2168 | 2159 of 2163 | 2163 of 2167 |

Fix. The relock branch now comes before the request is served, so a request taken in the relock cycle sets
p_use, p_hold and good_p together. With the fix the three cases pass at tt, ss and ff with no cycle off
target: the tile runs at 300.00 MHz and the monitor reads 300.00 MHz, and the worst open cycle is 0.026 % off
at tt, 0.040 % at ss and 0.008 % at ff. The 28 earlier cases pass at all three corners. The calibration sweep
at ff leaves one entry unlocked (N = 12, band 14, phase 0), as it did in the `make blocks` run on the previous
logic, so `model_failures` reads 1 there. tb_ctrl now writes P alone during the relock of 24 to 23 and during
a cold start's band search. Both failed on the previous logic in Icarus and Verilator (sel and p_hold at the
old P) and pass with the fix.

## Test cases that changed their own stimulus

The first version of gate_first slowed the ring at N = 12 to trip re-band. At ff, N = 12 sits in band 15,
the slowest, where the band's curve flattens above v2, so the loop slipped and lost lock before the edge
comparator had tripped for 64 cycles, and no re-band came. Moving the ring the other way at ff made band 15
too fast for N = 12, and the search ended in cal_fail. The case now relocks at 24 after the 24 to 12 step
and moves the ring at N = 24, in a band with neighbours on both sides, towards the nearer edge of the
window. It trips re-band at tt, ss and ff.

## A retune after the tile has heated (F7, D9, D28)

The model case slowed_23_24 locks at 23, heats the tile 10 % at a thermal rate (0.2 % every 5 µs) and then
requests 24. The figures below are those of `model/run.py TABLES OUT --no-sweep` on the tables of the blocks
bench in the last CI run (at tt `tests/cases/tables_tt`, which holds the same tables), model, Verilator:

- At tt, lock in band 3 climbs from 0.839 V to 1.170 V, between v2 and vhi, where no re-band is taken (R2).
  Band 3 holds 24 only above vhi by then, so the step is refused in band as D9 asks (a lock beyond v2 admits
  only steps away from it), and the cross-band retune takes 26.07 µs.
- At ss the heating trips re-band at 23 first, and 24 is then served in band in 2.71 µs.
- At ff, lock in band 7 climbs from 0.898 V to 1.180 V, 8 mV inside v2, so the guard agrees with the
  calibration and lt_trim predicts 24 from the counts taken before heating. 24 is loaded in band about 1 µs
  after the request, and lock qualifies 2.6 µs later at 1.469 V, beyond vhi on the model's extended curve. The
  edge then trips re-band after 64 cycles, and the search, gain counts and lock take 24.6 µs more: 29.55 µs
  and 1235 gated cycles against the relock row's 5 µs (29.45 µs with the earlier ramp of 0.1 % every 5 µs).

### Why the logic cannot decide the ff step

After 10 % of heating band 7 reaches 0.9 × 1294.5 MHz = 1165 MHz at vhi, so no retune in band 7 can serve 24
at all, and a search takes at least the search and gain counts (about 22 µs). The step could therefore only
pass by being decided cross-band at the request. At that moment the logic sees exactly what it sees in
inband_23_24 at ff. A scratch copy of the cases that prints the logic's state at the request reads, in both,
N = 23 in band 7 at code 5 with the counts c1 = 227, cmid = 184 and c2 = 307 (P1 = 454, Pm = 552, P2 = 614, so
T0 = 552 and T = 576), both guards and both edges low, and lock qualified. Only the time since lock differs,
255.2 µs against 2.0 µs. inband_23_24 locks 24 at about 0.99 V and must be served in band, so no rule on the
logic's present inputs can decide both cases right, and a rule on the age of the calibration would refuse
every in-band step toward a trip in a tile that has run for a while, which is what D9 removed. The prediction
needs the present lock voltage inside [v1, v2], and lt_vwin tells only its side of v1 and v2.

### Attempts

Each attempt was made in a scratch copy of the tree, run on every case at tt, ss and ff (`--no-sweep`), and
dropped. `rtl/` is unchanged.

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| 1 | lt_trim admits a step toward a trip with both guards low only if the target lies 10 % inside that trip's point (a drift of up to the ring's whole 10 % hidden inside the guard) | 10 cases fail (inband_23_24, cold_13_12, requests_1us, widest, widest_12, widest_18, widest_24, pump_stuck, request_gain, p_at_lock_inband); slowed_23_24 cross-band, 26.07 µs | the same but widest_12, and slowed_23_24 refused where it must be served (28.59 µs) | 10 fail; slowed_23_24 passes, cross-band, 25.71 µs |
| 2 | lt_seq ends a retune in a re-band search once an edge (vlo or vhi) has held for 16 cycles, instead of after lock and 64 cycles | 34 pass | 34 pass | slowed_23_24 fails, 26.19 µs, decided in band |
| 3 | as 2, with the guard on the side the step moves to held for 32 cycles | inband_24_20 and np_together fail: 20 locks within 20 mV of v1 in band 3, so the guard holds and ends a step served in 2.21 µs before | 34 pass | slowed_23_24 fails, 26.47 µs, decided in band |

Attempt 1 shows the trade: the same counts that refuse 24 after heating refuse it at a fresh lock. Attempts
2 and 3 only shorten the way back from a step that was wrongly admitted, and a gated search cannot end within
5 µs.

### What would mend it

A measure of the lock voltage inside the guard. A fourth attempt added one in another scratch copy, in the
model and the logic only: a comparator in lt_vwin_m against a tap at vlo + k (vhi − vlo) / 8, with k = 1 to 7
chosen by the logic (ideal taps without offset, because no circuit or table gives them yet). lt_ctrl steps
through the taps in lock, four cycles a tap behind a two-flop synchroniser, and lt_dvfs latches the highest
tap below vctrl with the guards. When the calibration places the present target outside the two taps around
the lock, lt_trim scales the new target from the nearer of them, as it does from v1 and v2. The heated lock at
1.180 V on the ff table lies above the 1.170 V tap, so 24 scales to about 1330 MHz against P2's 1280 MHz and
is refused, while the fresh lock at 0.898 V lies between the 0.893 V and 0.985 V taps, where the calibration
puts 23, and 24 is admitted as before.

Every case without the sweep, on the same tables (model, Verilator):

| corner | cases failed | slowed_23_24 | relock_worst_us |
|---|---|---|---|
| tt | 0 | cross-band, 26.07 µs | 3.01 (above_v2), 15 steps |
| ss | 0 | in band after a re-band, 3.17 µs | 3.31 (above_v2), 10 steps |
| ff | 0 | cross-band, 26.03 µs | 2.75 (widest), 13 steps |
| ss_cold | 0 | in band, 3.11 µs | 3.19 (widest_24), 14 steps |
| ss_rc_low | the six of the pending list | refused after its re-band, because band 1 no longer holds 24 (D31) | 2.39 (widest_18), 5 steps |

Every other decision is the same as on the present logic. Where the taps and the calibration disagree by a
little, the target is now scaled, which adds 25 cycles to the decision, so nine in-band relocks at tt, ss, ff
and ss_cold grow by 0.08 to 0.50 µs (the slowest of them, 22 to 24 in widest_24 at ss_cold, from 2.71 to
3.19 µs).

The sensor needs taps and a comparator in the analog blocks, a port each way on lt_ctrl and lt_core (tap
select out, comparator in), and the flow's port list, so none of it was committed, because the model must
describe circuits that exist. The taps would fit lt_bias's ladder, which the mend of the ring and its bias
(D31) will redesign. Rows model_cases and relock_worst still miss at ff from this step (pending list).


## The band choice at ss_rc_low (D34)

At ss_rc_low (ss, 1.71 V, 125 °C, low resistors and capacitors) bands 1 and 2 straddle 1.2 GHz almost
exactly at vmid: 1263.9 and 1135.2 MHz, or 202.2 and 181.6 search counts against T128 = 192. Band 2 reaches
only 1190.4 MHz at v2. lt_search used to keep the band whose count lay nearer T128, so band 1 won by 0.2 of a
count on the table as measured, and band 2 won wherever the count windows fell otherwise or the ring ran a
little faster. With band 2, lt_trim predicts a lock above v2, the neighbour trial of band 1 follows, and the
cold start takes about 40 µs against 30 µs. The case cold_start runs at one start phase on the table as
measured, so it passed at 26.25 µs.

### How it shows

The model runs the cold start again at 32 start phases across one ring16 period and on the ring table scaled
by 0.997, 1 and 1.003 (rows coldstart_spread and coldstart_spread_failures, see the model's note). On the
blocks bench's tables at ss_rc_low from 5dd5f1d, with the rule of nearest count, the slowest cold start was
40.71 µs, and all 32 runs at 1.003 failed their checks.

### Cause and fix

A band's curve is flatter above vmid than below, so the faster of the two bands reaches further down to the
target than the slower one reaches up. In the fraction x of the step between the two vmid counts, counted from
the slower band's, the targets that both bands hold inside [v1, v2] lie in these stretches of the blocks
bench's tables (the faster band holds x above the first figure, the slower below the second):

| corner | narrowest pairs of bands |
|---|---|
| ss | 0 and 1: 0.26 to 0.52, 1 and 2: 0.19 to 0.54, 2 and 3: 0.09 to 0.62 |
| ss_cold | 0 and 1: 0.28 to 0.59, 1 and 2: 0.05 to 0.79, 2 and 3: 0.02 to 0.81 |
| ss_rc_low | 1 and 2: 0.35 to 0.43, 2 and 3: 0.24 to 0.51, 3 and 4: 0.19 to 0.53 |

At tt and ff every stretch runs from below 0 to above 0.78. The nearer count splits at x = 0.5, outside the
stretch of bands 1 and 2 at ss_rc_low, where N = 24 lies at 0.50 and a ring 0.3 % faster moves it by about
0.03. lt_search now keeps the slower band only where x < 0.4 (3 times its count's distance from T128 under
2 times the faster band's). That split lies inside every stretch at every corner, 0.05 and 0.03 of the step
from the ends of the narrowest one, where one search count is 0.05 of the step. It costs no count and no cycle.
The loop bench's preset follows the same rule.

### Runs after the fix

`model/run.py` on the blocks bench's tables of each corner (model, Verilator), the tables as 5dd5f1d made them:

| corner | coldstart_spread_us | spread failures | model_failures | relock_worst_us |
|---|---|---|---|---|
| tt | 25.85 | 0 | 0 | 3.01 |
| ss | 28.65 | 0 | 0 | 3.31 |
| ff | 26.25 | 0 | 1 (slowed_23_24, as before) | 29.55 |
| ss_cold | 29.19 | 0 | 0 | 3.11 |
| ss_rc_low | 26.27 | 0 | 6 (the same six as before) | 31.75 |
| ff, 125 °C | 26.25 | 0 | 5 (the same five as before) | 2.73 |

Every figure that the cases print is the same as before the change (a run of the old rule on the same tables,
without the sweep). The calibration sweep forces its bands, so the rule does not reach it, and it locks every
entry inside [v1, v2] at every corner, as before. The band kept at a cold start changed in four cases: at tt
N = 20 in no_band and np_together (band 0 for 1 on the cut table, 4 for 5), at ss_cold N = 16 in
crossband_16_24 (2 for 3) and at ss_rc_low N = 18 in widest_18 (4 for 5). The case slowed at ff found no N
whose cold-start lock comes within 8 % of heating from the vhi trip, because the locks now lie nearer vmid,
so the case also tries an in-band step up to N + 1 from each cold-start lock, whose lock lies higher in the same
band. At ff it takes 24 in band 7 by a step from 23, at 0.989 V, and passes. The unit bench of lt_search now
names the band of the new rule, and the logic bench passed (failures 0, coverage 93.1 %).

Keeping the nearer band and counting first at the tap that the target lies beyond (v2 for the slower band)
was worked through and not built. It would find band 2's miss after one gain count instead of after both, but
the switch to band 1 would still cost a count and its settling, about 4 µs, or about 30.2 µs at ss_rc_low.

### The ring table's load

The ring's own configuration reads band 0 at vhi 0.21 % faster than the table deck at ss_rc_low (1479.6
against 1476.6 MHz), and its deck loads the ring with the three dividers where the table deck has 30 fF. A
table deck with the three dividers at N = 24 and P = 1 and the routes of lt_core was built and run at
ss_rc_low and ss_cold (extracted ring, design-time header). At ss_rc_low its table agreed with the
30 fF one within 0.055 % point by point, except band 15 at vlo (−0.22 %), and it took 397 CPU-s against 85.
At ss_cold six of band 3's seven points failed, and a run of bands 2 and 3 alone saw band 3 start at 51 ns.
The ring's configuration on its own deck gave 1478.27 MHz with the dividers and 1478.24 MHz with 30 fF in their place, 1477.10 MHz with the
table deck's step of a fiftieth of a period instead of 8 ps, and 1479.59 MHz under the ngspice settings of
signoff's deck benches (`ngbehavior=hsa` among them) instead of the project's (`num_threads=1` alone). So the
difference comes from the simulator's settings and the step, not from the load, and the spread's ±0.3 % covers
it. The deck was not kept, and the table deck's load stands on the pending list (ring-table-load).
