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
requests 24 (`model/run.py` on `tests/cases/tables_tt` and on the tables of `make blocks CORNER=ff`, model):

- At tt, lock in band 3 climbs from 0.839 V to 1.170 V, between v2 and vhi, where no re-band is taken (R2).
  Band 3 holds 24 only above vhi by then, so the step is refused in band as D9 asks (a lock beyond v2 admits
  only steps away from it), and the cross-band retune takes 26.07 µs. A re-band taken while lock stays beyond
  v2 and a faster band holds the target nearer vmid would serve it in band.
- At ff, lock climbs from 0.898 V to 1.180 V, 8 mV inside v2, so the guard agrees with the calibration and
  lt_trim predicts 24 from the counts taken before heating. 24 is admitted in band, lock runs past vhi, re-band
  trips and a search follows: 29.55 µs, 1235 gated cycles, against the relock row's 5 µs (29.45 µs with the
  earlier ramp of 0.1 % every 5 µs). The prediction needs
  the present lock voltage, not only the guard's side, once the ring has drifted inside the guard.

At ss the heating trips re-band at 23 first, and 24 is then served in band in 2.71 µs (2.37 µs at 0.1 %). The ff fault is not
mended, and rows model_cases and relock_worst miss at ff from it (pending list).
