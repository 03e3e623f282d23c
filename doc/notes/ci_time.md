# CI time

CI runs `signoff run` on both configurations, so its time is the benches' time at their corners, the mismatch
samples of `pfdcp`, the logic bench, the flow and one whole bench run for each planted fault. The benches share
no results and keep no cache (design review D13), so each fault reruns its bench at every corner where the row
it moves binds. The budget is at most 30 minutes of wall time on 8 cores, and CPU time no more than that of the
reference commit 16822ad run alone just before on the same machine, so that a 2-core machine still ends CI
within its 120 minutes. Until the crossings were added the reference was bf75109, with an aim of 60 % of its
CPU time and a tenth of it for the flow; the sections below keep the figures of that time.

## Where the time goes

Clean-clone CI run of fe43665 on 8 cores, run alone right after the reference (times logged by the benches,
CPU as user plus system of the bench and its children):

| part | tt | ss | ff | all |
|---|---|---|---|---|
| `blocks`: table decks | 215 s | 198 s | 258 s | 671 s |
| `blocks`: model, loop budget, jitter estimate (ss) | 52 s | 112 s | 58 s | 222 s |
| `blocks`: divider speed, reload and gate sweeps | 192 s | 155 s | 253 s | 600 s |
| `loop`: transistor run | 386 s | 484 s | 435 s | 1305 s |
| `loop`: settling run | 96 s | 97 s | 93 s | 286 s |
| `loop`: its own decks, ring points and model runs | 141 s | 146 s | 148 s | 435 s |
| `pfdcp`, 30 samples a corner | | | | 1171 s of summed sample wall |
| `logic` (no corners) | | | | 297 s |
| fault `r2_half_length` (reruns `blocks`) | 435 s | 444 s | 538 s | 1417 s |
| fault `trim_truncate` (reruns `logic`) | | | | 298 s |

The whole run took 1342 s of wall time and 6581 s of CPU time (109.7 minutes). The reference took 1364 s and
7228 s (120.5 minutes). The same code took 189 CPU-minutes on this machine earlier in the day (5ee75ef) and
127 CPU-minutes later the same day (d33b279, which changed only documents, a comment and the typical tables' header line), so only runs close together in time
are compared.

## Attempts

| attempt | change | CI wall / CPU | reference, same machine | share of the reference | fault reruns |
|---|---|---|---|---|---|
| 1 (5ee75ef) | cache removed; blocks bench measures the tables first and runs the model beside the long sweeps; ring table one transient a band; divider fine sweep 2 %; ring drift out of CI; transistor run 40 cycles at tt and ff; second circuit fault moved to the drawn ring's own deck bench | 36.4 min / 189 min | 41.0 min / 203 min, earlier the same day | 93 % | about 50 min (25 %) |
| 2 | a circuit fault on the jitter row, which binds at ss alone, so that its rerun would run `blocks` at one corner instead of three (patched copies, `make blocks CORNER=ss`) | | | | see below |
| 3 (fe43665) | deck cuts: divider speed (MMD ratios go fine inside their coarse sweep, post-divider and prescaler coarse only), reload steps placed from the simulated edges, ISF kicks two periods apart, one process a model case (Verilator build 46 s instead of 66 s) | 22.4 min / 109.7 min | 22.7 min / 120.5 min, just before | 91 % | 1417 s and 298 s, with the ring's two faults (32 s of wall) about 24 % |
| 4 (9ceb938) | `pfdcp` on the trapezoid rule at reltol 1e-4 with a 1 ns step and KLU; the ring's 12 noise points in one run; KLU in the ring band, window comparator and phase window decks | not run in CI | | about 86 % by the bench figures below | `r2_half_length` about 16 s less at ss |

The jitter-row candidates of attempt 2, all on ss tables of the drawn ring:

| slip | jitter at ss | caught |
|---|---|---|
| the ring's fixed-part filter capacitor at w = l = 4.5 instead of 45 (0.04 pF) | 4.14 ps | no |
| filter R2 at l = 6.82 instead of 68.2 (a tenth) | 11.59 ps | no, under the 12 ps row |
| C2 as one unit instead of nine | 5.09 ps | no |
| R2 with w and l swapped | none: the loop budget stops on 61 unlocked entries | no, a crash is no catch |

The jitter estimate barely moves with the loop's phase margin (5.09 ps at 16.5°), and the ring's degenerated
fixed part keeps most of `lt_bias`'s noise out even with its filter capacitor at a hundredth, so none of the slips
tried moves that row.

## Attempt 4

Measured on this machine with `signoff sim` at two runs at a time, while other work loaded it (load 8 to 15), so
CPU times of one deck vary by about 10 % from run to run. Figures and tables were compared in full.

| part | before | after | figures |
|---|---|---|---|
| `pfdcp`, 30 samples at tt / ss / ff, CPU of `signoff sim` | 259 / 285 / 303 s | 165 / 168 / 203 s | worst sample 55.6 / 66.5 / 50.6 ps before, 57.9 / 66.5 / 52.0 ps after |
| `pfdcp`, the same, wall at `-j 2` | 133 / 145 / 159 s | 84 / 96 / 103 s | |
| `noise_ring.sp` at ss, 12 points | 12 runs, 19.9 s | one run, 4.2 s | spectra and jitter figures identical |
| `ring_band.sp` at tt, two side-by-side pairs | 107.0 and 102.5 s | 94.9 and 92.1 s | table and figures identical |
| `vwin.sp` at tt, two pairs | 15.1 and 19.5 s | 14.2 and 13.9 s | identical |
| `phwin.sp` at tt, two pairs | 33.4 and 32.7 s | 32.4 and 31.4 s | threshold within 1 fs, power within 0.01 % |
| `blocks` at tt, the bench's own log | 254 s wall, 477 s CPU | 220 s wall, 471 s CPU | every figure and table identical |

The former `pfdcp.sp` was off by up to 8.8 ps in a sample, so its figures move (`doc/notes/lt_pfd_cp_lpf.md`).
`meas integ` took Simpson's rule wherever steps were equal and weighted the ringing of the trapezoidal method in
the pump current, and the default reltol left up to 3.4 ps of step noise. The new deck holds within 0.3 ps of a
run at a 10 ps maximum step, checked on four samples at each corner, so its step is a question of cost alone.
At the bench level the KLU decks are within the run-to-run noise of `blocks` (477 and 471 s). `logic` passes on
the regenerated typical tables (122 s wall, 317 s CPU). The CI run itself was not repeated. From the bench
figures, CI should take about 340 s less CPU than attempt 3 (311 s in `pfdcp`, 16 s in `blocks` at ss and again
in the fault rerun), about 86 % of the reference.

Tried and dropped:

| change | CPU | figures |
|---|---|---|
| `pfdcp.sp` at `trtol=3`, or at `reltol=3e-4` | a further 27 % less | up to 0.9 ps off |
| `mmd_delay.sp` at a 40 ps maximum step | 30.8 s against 43.2 s | delays 0.75 to 1.0 ps longer, spread 0.53 ps against 0.12 ps, power 1.9 % lower |
| `cp_current.sp` on KLU | the same | identical |
| `loop_settle.sp` on KLU | within the noise (107 s against 112 s) | identical |
| `div_speed.sp` at a 50 ps maximum step | 93.0 s against 109.6 s | post-divider /2 fmax 3841 MHz against 4351 MHz, prescaler 5279 MHz against 5694 MHz |

## The settling run's step

The settling deck at tt with the parameters of a loop bench run of 6864d99, alone at one thread:

| settings | CPU | static error | lock time | vctrl | c2 |
|---|---|---|---|---|---|
| deck as committed (25 ps step, default reltol) | 94 s | −17.94 ps | 1.02 µs | 0.931895 V | 0.931895 V |
| 50 ps maximum step | 53 s | +22.13 ps | 1.10 µs | 0.932442 V | 0.932009 V |
| 100 ps maximum step | 30 s | −19.88 ps | 0.94 µs | 0.931890 V | 0.931885 V |
| 25 ps, reltol 1e-4 | 110 s | −6.79 ps | 0.96 µs | 0.931894 V | 0.931894 V |
| 50 ps maximum step, reltol 1e-4, KLU | 56 s | −5.48 ps | 0.96 µs | 0.931919 V | 0.931890 V |
| 100 ps maximum step, reltol 1e-4, KLU | 53 s | −5.89 ps | 0.96 µs | 0.931863 V | 0.931892 V |
| 12.5 ps, reltol 1e-4 | 221 s | −6.11 ps | 0.96 µs | 0.931896 V | 0.931890 V |

At the default reltol the static error depends on the step by tens of ps (−17.9, +22.1 and −19.9 ps at
25, 50 and 100 ps), because the pump's charge carries the same numerical error as in `pfdcp.sp`, and c2 moves by
up to 0.11 mV. The 100 ps step's result lies close to the committed one by chance, so the step is not sound at
that tolerance. At reltol 1e-4 the static error stays within −5.5 to −6.8 ps and c2 within 4 µV from 12.5 to
100 ps, so the deck is sound there at a 100 ps step with KLU, at 53 s a corner instead of 94 s. The transistor
run (`loop.sp`, default reltol) carries the same error (a final error of 17.4 ps at tt) and is started at the
settling run's static error, so both runs must change their tolerance together. The settling run alone at reltol
1e-4 would start the transistor run some 12 ps off its own lock.

Both decks now run at reltol 1e-4: the settling run at a 100 ps maximum step with KLU, the transistor run at
its 16 ps step with KLU as before. The loop bench's single ring points (`loop_point.sp`) moved with them, because
the ring's frequency at one control voltage moves with the tolerance (1.20000 GHz at the default and 1.20021 GHz
at 1e-4, tt, band 3, 0.9319 V, 16 ps) and the preset must match the run it starts. The costs and figures of the
loop bench after the change are in the closed-loop note, section "Reltol 1e-4 and the clean arm".

## Why the budget is out of reach

The reference's CPU time was measured with the deck cache: its loop bench took its block decks from the
blocks bench's runs, and its three fault reruns took 184 s of wall time in all. Without shared results, the
benches that the specification's rows need already take more than half of it before any fault: `blocks` 1494 s,
`loop` 2028 s, `pfdcp` about 1171 s (the sum of its samples' wall times) and `logic` 297 s, about 4990 s or 69 %
of the reference. The transistor
runs alone, with their settling runs, are 1591 s (22 %).

Every row of the model except the jitter binds at all three corners, and the locked rows read the model's rows
and the long sweeps' rows (divider_speed, divider_reload, prescaler_speed, gate_glitch) from the one bench
`blocks`, which `signoff` cannot split because a bench needs a name of its own. So the circuit fault that moves a
model row reruns the whole of `blocks` at three corners, 1417 s or 19.6 % of the reference, twice the tenth on its
own. With the long sweeps in a bench of their own, the same fault would still rerun the table decks and the model
at three corners (893 s), which with the logic fault (298 s) comes to 16 % of the reference measured here.

The wall time met the aim in the run of attempt 3 (22.4 minutes).

## With the flow and the logic in the loop

The clean-clone CI run of c6aa19e, run alone on 2026-12-22 right after the reference bf75109 on the same machine,
took 32.2 minutes of wall time and 167.4 CPU-minutes (9875 s user, 168 s system). The reference took 29.3 minutes
and 154.6 CPU-minutes there (9120 s user, 156 s system), 28 % more CPU than on 2026-12-21, so the machine ran
slower that day. The run is 108 % of the reference's CPU time against the aim of 60 %, and over 30 minutes.

| part | CPU, c6aa19e |
|---|---|
| `blocks` at tt, ss, ff | 562 + 549 + 708 s |
| `loop` at tt, ss, ff (transistor runs 746, 787, 896 s) | 1023 + 1067 + 1184 s |
| `flow` | 1595 s |
| `logic` | 343 s |
| fault `r2_half_length` (`blocks` at three corners) | 549 + 526 + 668 s |
| fault `trim_truncate` (`logic`) | 350 s |

Against attempt 3 the run gained the flow (1595 s, 17 % of the reference on its own, where its aim is a tenth), the
logic in the transistor run with the second count window that its lock needs (about 20 % more CPU in the transistor
run at tt and ff, `doc/notes/loop.md`), and the select-step deck of the post-divider (about 30 s a corner, twice with
the fault). Attempt 4 took a third off `pfdcp`. The flow's detailed routing takes most of its time, and the settings
tried are in `doc/notes/flow.md`. The CPU budget, the wall time and the flow's share stay in `signoff/pending`
(ci-budget, flow-budget).

## With the crossings, the held lock and reltol 1e-4

The reference is now 16822ad. It was run as `.ci/run` on a clean clone with the lock of its time beside it, alone
on this 8-core machine with an empty HOME, right before the clean-clone run of 91a216a with today's lock, run the
same way. Times are the benches' own logs, CPU as user plus system of the bench and its children.

| part | 16822ad, CPU | 91a216a, CPU |
|---|---|---|
| `blocks` at tt, ss, ff (16822ad with the long sweeps) | 504 + 485 + 606 s | 265 + 293 + 307 s |
| `blocks` at ss_cold, ss_rc_low | | 249 + 253 s |
| `sweeps` at tt, ss, ff | | 274 + 228 + 356 s |
| `loop` at tt, ss, ff | 737 + 779 + 822 s | 1314 + 1134 + 1571 s |
| `flow` | 1230 s | 1323 s |
| `logic` | 309 s | 569 s |
| fault `r2_half_length` | 492 + 473 + 599 s (blocks at three corners) | 285 s (blocks at tt) |
| fault `trim_truncate` (logic) | 301 s | 545 s |
| whole run, wall / CPU | 24.7 min / 135.2 min | 37.2 min / 164.5 min |

The split of the long sweeps into `sweeps` and the fault's row bw_min_tt took 1279 CPU-s out of the fault's rerun,
as the review expected, and the two crossing corners of `blocks` cost 502 CPU-s. Against that, both loop decks at
reltol 1e-4 (design review D30) cost 1681 CPU-s more: the settling run is cheaper (36 to 47 s against about 95 s),
but the transistor run takes about twice the time points, because at 1e-4 the truncation error sets its step
(about 8 ps on average, `doc/notes/loop.md`). The heated-tile cases of design review D28 simulate 500 µs each and
take about 45 s each in Icarus, so `logic` and its fault rerun gained 504 CPU-s. The run is 122 % of the
reference, and its wall time is set by the loop bench at ff (1629 s) with the faults after it.

On a 2-core machine the reference took 85.4 minutes at review for 157 CPU-minutes (183 % of a core). At the same
share, this run's CPU time measured on the review's machine would come to about 105 minutes of wall time, inside
CI's 120 but with little to spare. The next places to look are the transistor run (its length is set by the
logic's second count window, 47 cycles, and by the spur's 40 cycles at ss) and the heated cases' simulated time in
Icarus.

The heated cases now ramp at 0.2 % every 5 µs and simulate about 250 µs of heating each. Held to two cores by
`taskset`, the logic bench took 286 s of wall time and 571 s of CPU time before that change and 237 s and 474 s
after it, so the bench and its fault rerun should each take about 100 CPU-s less in CI (not yet measured there).

## After the whole-core preset and the 0.2 % ramp

The clean-clone run of 49688c8, made the same way as the two above and alone on the machine, took 39.3 minutes of
wall time (2354 s for `make test`) and 170.0 CPU-minutes (10051 s user, 150 s system), 126 % of the reference.

| part | 91a216a, CPU | 49688c8, CPU |
|---|---|---|
| `blocks` at tt, ss, ff, ss_cold, ss_rc_low | 265 + 293 + 307 + 249 + 253 s | 276 + 302 + 318 + 262 + 267 s |
| `sweeps` at tt, ss, ff | 274 + 228 + 356 s | 261 + 226 + 334 s |
| `loop` at tt, ss, ff | 1314 + 1134 + 1571 s | 1419 + 1281 + 1683 s |
| transistor run in `loop` at tt, ss, ff | 1126 + 1029 + 1360 s (7464427) | 1187 + 1084 + 1428 s |
| `flow` | 1323 s | 1374 s |
| `logic` | 569 s | 458 s |
| fault `r2_half_length` (blocks at tt) | 285 s | 324 s |
| fault `trim_truncate` (logic) | 545 s | 522 s |

The 0.2 % ramp took 111 CPU-s off `logic`, less than the two-core runs above suggested, and 23 off its fault rerun.
The loop bench gained 105 to 147 CPU-s a corner. Its preset now takes a core point on the whole deck (79 to 109 s a
corner in the loop helper's runs), and the cuts in the same change (the pump table at the trimmed code, a shorter
reset run, the band search's point at vmid reused, the trim and step runs in Icarus) saved 51 to 59 s a corner. The
transistor runs themselves took 55 to 68 s more than in the CI run of 7464427, with an earlier arm and the same
number of cycles. The same code run twice beside other work differed by 54 to 95 CPU-s a corner (`doc/notes/loop.md`),
so that difference is within the spread of this machine's load, but the core point's cost is not. `blocks`, `flow`
and the r2 fault, whose code did not change, took 3 to 14 % more than in the run of 91a216a.

The loop bench at ff started about 4.5 minutes into the spec stage, after `signoff` had started the five `blocks`
runs and the loop at ss, and the spec stage took 2021 s against 1853 s before. The aims stay on the pending list
(ci-budget). What is left to try is the transistor run's length, which the logic's second count window (47 cycles)
and the spur's 40 cycles at ss set, and the core point, which a starting phase taken from the whole core could
replace.

## With the ring's low end at ff, 125 °C

The rows ring_low_ff_hot and model_cases_ff_hot run the `blocks` bench once more, at ff with 125 °C. The
clean-clone run of 3a2ff9b, made the same way and alone on the machine, took 37.2 minutes of wall time (2228 s for
`make test`) and 166.4 CPU-minutes (9842 s user, 144 s system), 123 % of the reference. The new `blocks` run took
178 s of wall time and 283 s of CPU time, and the model's new case cold_12_p4 takes well under a second a corner.

| part | 49688c8, CPU | 3a2ff9b, CPU |
|---|---|---|
| `blocks` at tt, ss, ff, ss_cold, ss_rc_low | 276 + 302 + 318 + 262 + 267 s | 277 + 303 + 318 + 261 + 267 s |
| `blocks` at ff, 125 °C | | 283 s |
| `sweeps` at tt, ss, ff | 261 + 226 + 334 s | 264 + 220 + 332 s |
| `loop` at tt, ss, ff | 1419 + 1281 + 1683 s | 1311 + 1203 + 1572 s |
| `flow` | 1374 s | 1261 s |
| `logic` | 458 s | 463 s |
| fault `r2_half_length` (blocks at tt) | 324 s | 264 s |
| fault `trim_truncate` (logic) | 522 s | 427 s |

The loop, flow and fault benches, whose code did not change, took 60 to 113 s less each, so the run as a whole came
out 3.6 CPU-minutes shorter than that of 49688c8 in spite of the added `blocks` run. The spread between the two runs
is that of this machine's load and state, not of the code. The aims stay on the pending list (ci-budget).

A second clean-clone run, of 1b04911 (the model testbench's two cold-start cases sharing one task, with the same
figures), ended with the same verdicts and the same figures and exit 0, but took 54.7 minutes of wall time and
219.9 CPU-minutes (13026 s user, 168 s system). The loop bench took 2079, 1769 and 2534 CPU-s at tt, ss and ff and
the flow 1707 CPU-s, 35 to 61 % more than in the run of 3a2ff9b for the same code, and the blocks runs 8 to 17 %
more. The machine was slower during that run, so it is not compared with the reference.


## With the cold-start spread

The model now runs the cold start 96 times more at each corner (32 start phases, three ring scales). Each run
takes about 0.07 s, so the spread adds about 7 CPU-s to each `blocks` run, against the 60 s of the model's own
Verilator build. The clean-clone run of 708149c, made the same way and alone on the machine, took 41.0 minutes
of wall time (2460 s for `make test`) and 177.5 CPU-minutes (10488 s user, 162 s system), 131 % of the reference.

| part | 3a2ff9b, CPU | 708149c, CPU |
|---|---|---|
| `blocks` at tt, ss, ff, ss_cold, ss_rc_low | 277 + 303 + 318 + 261 + 267 s | 330 + 358 + 374 + 316 + 310 s |
| `blocks` at ff, 125 °C | 283 s | 292 s |
| `sweeps` at tt, ss, ff | 264 + 220 + 332 s | 288 + 240 + 363 s |
| `loop` at tt, ss, ff | 1311 + 1203 + 1572 s | 1419 + 1327 + 1720 s |
| `flow` | 1261 s | 944 s |
| `logic` | 463 s | 496 s |
| fault `r2_half_length` (blocks at tt) | 264 s | 324 s |
| fault `trim_truncate` (logic) | 427 s | 531 s |

The loop and sweeps benches, whose code did not change, took 8 to 10 % more, so most of the 11 CPU-minutes come
from the machine's state during the run rather than from the spread (about 40 CPU-s over the six `blocks` runs).
The flow took 317 CPU-s less. The aims stay on the pending list (ci-budget).
