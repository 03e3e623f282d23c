# CI time

CI runs `signoff run` on both configurations, so its time is the benches' time at three corners, the
mismatch samples of `pfdcp`, the logic bench and one whole bench run for each planted fault. The benches share
no results and keep no cache (design review D13), so each fault reruns its bench at every corner where the
row it moves binds. The budget is at most 30 minutes of wall time on 8 cores, at most half of the CPU time of
the reference commit bf75109 on the same machine, and at most a tenth of it for the fault reruns.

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

The wall time meets the aim (22.4 minutes). The CPU budget and the fault budget stay in `signoff/pending`
(ci-budget) with the figures of attempt 3.
