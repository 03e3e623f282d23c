# Closed loop

The loop is closed at N = 24 and P = 1 (1.2 GHz) by `benches/blocks.py loop`. The bench first measures,
at its own corner, what the preset needs: the band table (`ring_band.sp`, with the ring fed by `lt_bias`),
the pump current of every code (`cp_current.sp`) and the divider's delay (`mmd_delay.sp`). It picks the band
whose frequency at vmid lies nearest 1.2 GHz, interpolates the control voltage for 1.2 GHz in that band,
takes the local relative gain there, and sets the pump code for fc = 1.8 MHz from
fc = Icp · R2 · (K/f) · fref / 2π, with Icp the measured current of code 1 and R2 = 16 kΩ.

## Two-run form

The whole transistor deck holds about 1,065 MOSFETs in its first cut and runs at 36 ms a time point at tt
(see the timed slice below), so a run from a phase error to lock (about 3 µs) would take about 2 hours a
corner. The specification's two-run form is used instead:

| run | deck | what is transistors | what it gives |
|---|---|---|---|
| settling | `loop_settle.sp` | bias, detector, pump, filter | `settle_locked`, `lock_time_us`, `settle_static_error_ps`, the settled control voltage and C2 node |
| step | `loop.sp` with `lt_core` | every analog block | `locked` (with the settling run), `final_freq_mhz`, `power_mw`, `spur_dbc`, `step_ps`, `step_final_error_ps` |

In the settling run the oscillator is a phase integrator whose frequency follows the measured band curve
(a piecewise-linear function of vctrl through the seven table points), and the divider is a square wave of
that phase over 24, shifted by the measured divider delay. It starts from the preset control voltage with
the reference 3 ns late and runs 125 reference cycles.

The step run starts the whole transistor deck from the settled control voltage and C2 node. Its reference is
a bench source armed by the divider's first edge, so that its first rising edge meets the divider's second
and the run begins in lock. From cycle 10 the reference's phase lags by 200 ps. The run lasts 55 reference
cycles. It passes when the output's mean frequency over the last 40 cycles is within 0.1 % of 1.2 GHz, the
first correction after the step has the sign that reduces the error, the error at the end is below half the
step, and below the specification's 300 ps. `locked` is 1 only when both runs pass. Spur and power come from
the last 40 cycles of the step run. The spur is the 50 MHz component of the output edges' phase, taken
against a straight-line fit of edge time on edge count, and halved for each sideband.

## Lock criterion

A run counts as settled from the first reference edge after which the phase error (divider edge minus
reference edge) stays within 50 ps of its mean over the last 40 cycles, for at least 40 cycles. The
settling run is locked when it settles, its static error is within 300 ps and its mean frequency over the
last 40 cycles is within 0.1 % of 1.2 GHz. `lock_time_us` is counted from the first reference edge.

## Closing the loop

The loop was first closed on behavioural blocks (`loop_behavioural.sp`: a phase-integrator oscillator at
K/f = 0.35 /V, an XSPICE divider and detector with a 200 ps reset delay, an ideal pump of 40 µA and the planned
filter). Starting 6.9 ns out of phase at vmid, it held the phase error within 100 ps from 1.0 µs and settled to
2 ps, with the output at 1199.999 MHz. That fixed the deck's structure, the preset and the lock criterion.

The blocks were then put in as transistors. Each run below is at tt, N = 24, from the preset control voltage.

| step | transistor blocks | result |
|---|---|---|
| 1 | ring (`lt_ring`, 50 µA ideal bias) | locked in 0.60 µs from a 2.2 ns phase error, static error 0 ps, 1199.98 MHz, spur −61.7 dBc, ring 1.10 mW; 2.4 minutes for 3 µs |
| 2 | ring and divider (`lt_mmd`), XSPICE detector | stopped unfinished: a 200 ns slice had not ended after 10 minutes, see the failures below |
| 3 | bias, detector, pump and filter around the fitted oscillator and divider (`loop_settle.sp`) | locked in 0.90 µs from 2.9 ns, static error −1 ps; 3.7 minutes for 3 µs |
| 4 | every block (`loop.sp`), started in lock with a 200 ps reference step | STEP4 |

## Timed slice

The whole transistor deck (`loop.sp`, tt band 1, code 6) was timed over its first 200 ns at one thread, on
the same machine with other simulations running. The matrix load, which grows with the MOSFET count, took
about 70 % of the time in the first cut.

| deck | corner | MOSFETs | equations | time points | CPU for 200 ns | CPU a point |
|---|---|---|---|---|---|---|
| first cut | tt | about 1,065 | 6,001 | 12,918 | 467 s | 36 ms |
| after the divider and pump were made leaner | tt | about 590 | 3,349 | 12,806 | 184 s | 14.4 ms |
| the same, KLU solver | tt | about 590 | 3,349 | 12,806 | 158 s | 12.3 ms |
| the same | ss | about 590 | 3,349 | 12,607 | 167 s | 13.2 ms |

That is 64 points a nanosecond (50 to 54 a ring cycle, set by the 16 ps step limit). A run from a phase error to
lock would take 3 µs, about 46 minutes a corner even after the changes, so the two-run form is used. Its
transistor run of 57 reference cycles (1.13 µs after arming) takes about 15 to 18 minutes, and the solver is KLU,
which was 14 % faster on the same slice.

## Failures met

FAILURES
