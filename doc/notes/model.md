# Block models

Every analog block has a real-number SystemVerilog model in `model/`. The models read the block tables
described in "Block tables" from a folder given as `+tables=DIR` at run time, so no bench figure is
written into a model. `lt_core_m` wires them as `lt_core` does, and `lt_pll_m` closes them around the real
`lt_ctrl` from `rtl/`. The same sources run in Verilator (`--binary --timing`) and Icarus (`-g2012`) and
give the same results.

The models are event-driven. The ring is a phase accumulator and produces no edge of its own: its clients
ask for an alarm at a given phase and see it as a step of a hit count. The only clock edges in a run are
the reference, ring16, fb, the detector's up and dn, and whatever the logic makes. Between two events the
filter is solved exactly for the pump current of that interval, and the ring's phase is the integral of
its frequency over the filter's vctrl trajectory (Simpson's rule, steps of at most 2 ns).

## Blocks

| model | block | behaviour | parameters |
|---|---|---|---|
| `lt_ring_m` | lt_ring | frequency interpolated on vctrl in the selected band and multiplied by the testbench's scale, running while en is high and the bias is ready. Outside the table the end segments are extended, never below half the band's lowest point | ring.txt |
| `lt_presc16_m` | lt_presc16 | ring16 toggles every 8 ring periods | |
| `lt_mmd_m` | lt_mmd | N = 8 + p[2:0] with ext = 0 and 16 + p with ext = 1. p and ext are captured N − 8 ring periods after the division boundary and set the next cycle. fb rises the table's delay after the boundary edge and stays high for one ring period | divider.txt |
| `lt_postdiv_m` | lt_postdiv | output phase in output periods, with sel and clr sampled in the middle of each reference cycle | |
| `lt_clkbuf_m` | lt_clkbuf | mean output frequency over each reference cycle, zero while gated or cleared | |
| `lt_pfd_m` | lt_pfd | tri-state, both outputs cleared pfd_reset after both are high | pfd_reset |
| `lt_cp_m` | lt_cp | up and down current of the code interpolated on vctrl and re-evaluated every 2 ns in a long pulse. For headroom the up current falls to zero from vhi to vdd and the down current from vlo to 0 V | pump.txt |
| `lt_lpf_m` | lt_lpf | C1 at the pump node, R2 in series with C2 to ground, and R3 to vctrl with C3, solved in its three modes (one at zero rate). With frc_en the three nodes settle to frc_v with one time constant, chosen so that the step from 0 V to vmid settles to 5 mV in force_settle | r2, c2, c1, r3, c3, force_settle |
| `lt_bias_m` | lt_bias | ready bias_settle after en, with frc_v the tap that frc_sel picks | taps, bias_settle |
| `lt_vwin_m` | lt_vwin | guard_lo, guard_hi, edge_lo, edge_hi against the trip points, evaluated on the falling edge of the reference | thr_vlo, thr_v1, thr_v2, thr_vhi |
| `lt_phwin_m` | lt_phwin | slip if up or dn was high longer than the threshold in the last reference cycle, moved 1 ns after the reference edge | phwin_threshold |

The divider starts in an arbitrary state, taken as one cycle of 16, because 4-state and 2-state simulators
see different words from the logic before its reset has been clocked. The pump and vwin models also treat
an unknown input as inactive.

## Tables

A missing file, a short or long line, a field that is not a number (nan and inf included), a band or code
with fewer than five points, a curve that does not cover vlo to vhi, a comment after the first data line or
a missing scalar stops the run with `model error: FILE:LINE: reason` and a non-zero exit.

The logic bench runs on `tests/cases/tables_tt/`, a generated copy of the tables that the blocks bench wrote
at tt on the drawn ring (`make blocks CORNER=tt`, then `make cases`), whose first line names the digest of the
sources that made them (`doc/tables.md`). The known-answer tests of the models run on
`tests/cases/model_check/`, fixed tables written by `tests/cases/make_model_check.py` from the first loop's
typical figures, so that those tests do not move when a block is redesigned.

## Testbench knobs

| knob | effect |
|---|---|
| ring_scale | multiplies the ring's frequency (heating, slowing, a 1 % step) |
| ring_dead | 1 stops the ring (ring16 stuck), 2 holds the frequency at its vmid value (gain 0), 3 mirrors the curve about vmid (gain negative) |
| pump_dead | pump delivers nothing |
| phwin_dead | slip held low |
| start_phase | ring phase at its first start: `+phase=K` of `+phases=M` (3 by default) starts it at 16 K / M ring periods (the count phase of the sweep and of the cold-start spread) |
| `+scale=S` | ring_scale from the start: every frequency of the ring table times S (the cold-start spread) |

A case changes ring_scale, ring_dead, pump_dead and phwin_dead only through its `disturb()` call, which marks the
ring as disturbed for the tile-clock check (see "Checks in every case").

## Runner

`model/run.py TABLES OUT` builds `tb_cases` once into `OUT/build/verilator/` (each run builds its own,
so that no bench reuses another's build), runs every case one at a time on one core, then the cold-start spread and the calibration
sweep, and prints `name = number` figures and a closing `N passed, N failed` line. A build or run error
exits non-zero. A failed case is counted in `model_failures` and in the closing line. `make model CORNER=x`
runs it on `build/tables/x` into `build/model/x`. One case can be rerun by hand with
`build/model/x/build/verilator/tb_cases/obj/tb_cases +tables=DIR +case=NAME +trace`, where `+trace` prints
every change of the STATE register with vctrl.

The cold-start spread runs the case cold_start again at 32 start phases half a ring period apart across one
ring16 period, on the ring table scaled by 0.997, 1 and 1.003 (96 runs of about 0.1 s each), and prints the
slowest as `coldstart_spread_us` and the runs that failed a check of the case as `coldstart_spread_failures`
(rows coldstart_spread and coldstart_spread_failures at every corner; `--no-spread` leaves it out). The case
itself runs at one phase on the table as measured, where a band search that turns on a fraction of a count
passes or fails with the window's phase; the spread makes such a choice show.

`model/run.py TABLES OUT --step --band B --code C --vctrl V [--vc2 V] [--dstep S] [--nstep 10]
[--cycles 55] [--n 24]` is the step run: the analog models alone with fixed controls (P = 1, output
ungated), the filter preset to vctrl (pump node and vctrl) and vc2, the ring started at the bias and the
reference armed by the first divider edge, with the pump enabled at that edge, as in the transistor
deck. From cycle nstep the reference lags by dstep. `OUT/step.txt` holds one line per reference cycle:
cycle, phase error in s (fb edge minus the nearest reference edge) and vctrl at the reference edge.

`model/run.py TABLES OUT --trim --band B [--n 24] [--count-phase 0.5]` gives the code that the logic trims to in
band B at a cold start of ratio n (`tb_trim_code.sv`): the real `lt_count`, `lt_regs` (TRIM at its reset value) and
`lt_trim`, fed with ring/16 at the table's frequency at v1, vmid and v2 over the logic's count windows, with the
first ring/16 edge the given share of a period after each window opens. It prints `trim_code` with the counts, and
`trim_code_low` and `trim_code_high` over every count phase, and exits non-zero where `lt_search` would not keep
the code. It needs only band B in the table, so the loop bench runs it on its own window row (design review D15).
On the typical tables its code equals the calibration sweep's at N = 24 in every band that holds it.

Monitor readings of the calibration sweep count towards `monitor_err_pct` only where the entry locked inside
[v1, v2], as the loop rows do. A lock outside it is reached only through the band override, and one within a
millivolt of vlo can trip the edge and halt (design review D21), so its window reads no output. Those are printed
apart as `monitor_entries_outside` and `monitor_err_outside_pct`. At ss, with the re-placed filter, n = 20 in band 1
locks at 0.4770 V, under the vlo trip point of 0.4774 V, and its window read -100 %.
The step run needs its tables only for the band, code and ratio it uses, and no comparator, phase-window,
force or bias-start scalar, so the loop bench can build its tables from the preset's own measurements.
On the stand-in tables with band 1, code 5 and a preset of 0.8031 V (the table's lock voltage for 1.2 GHz),
a 200 ps step reads −212.5 ps at cycle 10 and 4.7 ps at cycle 54 (model). The Verilator and Icarus files
of that run agree within 1 fs.

## Cases

Each case counts its failed checks and prints `failures = N`. Relock times run from the TARGET write until
the output (mean over each reference cycle) stays within 0.1 % of the target; the cold start runs from the
enable write. A retune is judged on what the logic decided, which the testbench reads from lt_dvfs's
inband and crossband pulses. A step decided in band must relock within 5 µs with no calibration state and no
gated cycle, whatever the table predicts, and it is printed as an `inband_step` line. A step decided
cross-band is a failure where the table holds it in band, or where the case requires it in band. The table's
call is in band when the new target's lock voltage in the band in use lies 20 mV inside [v1, v2],
cross-band when it lies 20 mV outside, and too close to call in between. Every case ends with a `decided:`
line that lists, in order, each calibration, each lock with its N and band, each in-band and cross-band
decision, re-band, loss of lock, no_band and cal_fail, and the runner prints it as `# case NAME decided:`.

The runner prints `relock_worst_us`, the slowest of every step decided in band over all cases, with the step
and case that set it (row relock_worst). When the cases meant to serve in-band steps were run and none was
decided in band, it prints no figure and counts a failure in `model_failures`. Row relock reads `relock_us`,
the 23 to 24 step of inband_23_24, alone.

| case | what | checks |
|---|---|---|
| cold_start | N = 24, P = 1 | lock, coldstart_us ≤ 30, no flag |
| cold_12_p4 | N = 12, P = 4 (150 MHz), the lowest ring frequency | lock, coldstart_12_p4_us ≤ 30, the output holds 150 MHz for 2 µs, STATE reads 12 and 4, no flag |
| inband_23_24 | F1 | relock_us ≤ 5, no calibration state, no gated cycle, no flag |
| inband_24_20 | F1 | as above when the table admits it in band, else a search and relock |
| cold_13_12 | cold start at 13, then 12 (F2) | as above |
| crossband_16_24 | cross-band with the monitor on (D11) | search, lock at 24, no flag |
| no_band | cold start at 20, then 24 on the cut table (every band slowed until band 0 ends 2 % under 1.2 GHz at vhi) | no_band, relocked at 20 |
| no_band_cold | cold start at 24 on the cut table | no_band, halted, output never ungated |
| refused | N = 11, 25, P = 3, TRIM = 0 and 4095 after lock (D22) | pslverr, err_range, TARGET, TRIM and STATE unchanged |
| np_together | (20, 2) to (24, 1) and back (R3) | output never above the higher target or 1.2 GHz (+0.1 %) |
| locked_100us | 100 µs of lock at 24 (R2, D1) | no state but locked, no flag |
| slowed | the tile heated 10 % at a thermal rate (see "Heated tile") from a lock at the highest N whose lock reaches the vhi trip within 8 % of heating (F7): at each N from 24 down its cold-start lock, then an in-band step up to N + 1 from it | no lock_lost, a re-band and exactly one search, locked at the target at the end |
| slip | ring 1 % short of the target at the pump's limit after release (R4) | never read locked, cal_fail |
| monitor | reading in lock, then a 1 % step with pump and phase window dead | monitor_err_pct ≤ 0.2, monitor_flag_windows ≤ 2 |
| above_v2 | the slowest band that holds 1.2 GHz midway between v2 and vhi forced, ring slowed in steps of at most 0.2 %, 0.5 µs apart, until lock sits there, then 24 to 20 (D9) | in band, relock ≤ 5 µs |
| slowed_23_24 | locked at 23, the tile heated 10 % at a thermal rate, then 24 (F7, D9) | no lock_lost while heating; 24 in band within 5 µs, with or without a re-band first, unless lock has drifted more than 20 mV above v2, where a cross-band decision is the logic's rule |
| requests_1us | 24, 23, 24 written 1 µs apart from lock at 23 (D10) | every division cycle by 23 or 24, locked at 24 |
| widest | the table's widest in-band step (1 % inside v1 and v2) up and down, band forced (D12) | in band, relock ≤ 5 µs |
| widest_12, widest_18, widest_24 | cold start at that N in the band the logic picks, then the farthest N up and down that the table holds in band there, each followed by the step back (D27) | each step judged on the logic's decision |
| jump | ring 5 % slower at once while locked at 24 (F1) | lock_lost within 1 µs, a search, lock at 1.2 GHz |
| pump_stuck | pump dead from a 23 to 24 retune (F1) | lock_lost within 12 µs of the request (the 10 µs lock timeout runs from the N load), then a search |
| ring16_stuck, gain_zero, gain_negative, no_lock | F9 | cal_fail within 40 µs, halted, never locked |
| gate_first | 24 to 12 and 12 to 24 across bands, then the ring moved in 0.3 % steps towards the nearer edge of the window until re-band trips (D18) | a search each time, re-band, locked at the end, and the checks of every case below |
| request_search | cold start at 16, then 24 written 2.2 µs after enable, during the band search (D19) | settled at 1.2 GHz within 30 µs of the request, no output cycle below 99 % of 1.2 GHz, sel never moving with the output open, no flag |
| request_gain | cold start at 23, then 24 written as the gain counts start (D19) | as request_search |
| power_down | CTRL.enable cleared in lock at 24 (D20) | gate falls, then clr rises, then en falls; no output cycle off 1.2 GHz by more than 0.1 % while powering down |
| override_above_vhi | the fastest band that misses 1.2 GHz at vhi forced through OVERRIDE, cold start at 24 (D21) | no_band or cal_fail, halted with the output closed, one calibration in 90 µs |

## Checks in every case

Every case also runs three checks at every reference cycle, which count as failed checks of that case:

- p, ext, band, frc_en and frc_sel at the ports of lt_ctrl move only while gate has been low for a whole
  cycle, except p and ext in state 7 (an admitted in-band retune).
- frc_en rises only with frc_sel at vmid.
- The output's mean frequency over the cycle stays under the higher of the target before the last request
  and the present target, capped at 1.2 GHz, by at most the relock row's 0.1 %. The target before a request
  is dropped once STATUS reads locked and idle in state 6.

Where the testbench itself moves the ring (ring_scale), kills a block (ring_dead, pump_dead, phwin_dead) or
slows it in steps, the loop's own answer overshoots by 13 to 25 % of the step, which no sequence of the logic
can prevent. From such a step until the output has held its target within 0.1 % for 2 µs, a cycle above the
bound is counted apart as `tile_faults_disturbed`, printed by the runner and the logic bench and bound by no
row, and the first three of each case are printed with their time. The other two checks stay in force
throughout. The heating ramp of slowed and slowed_23_24 is the exception: its 0.1 % steps move the output by
about 0.03 %, so they are not marked disturbed and the tile check holds through them.

In the blocks bench of the clean-clone CI runs of 93e0f29 and 341076d, which gave the same figures (model,
Verilator, on each corner's tables of the drawn ring), every case passed at tt, ss and ff. The calibration sweep
wrote the same calibration files as the previous logic had in `make blocks` runs of bf75109 at each corner, whose
tables were byte for byte those of the CI run of 93e0f29 (both compared with cmp and diff). The one unlocked entry at ff, N = 12 in band 14, is the one
that the pending list already names. The cycles counted apart were (slowed and slowed_23_24, which then
stepped the ring by 1 % every 2 µs, are left out, because they now heat at a thermal rate):

| case | stimulus | tt | ss | ff |
|---|---|---|---|---|
| jump | ring 5 % slower at once | 2 | 0 | 4 |
| monitor | ring 1 % fast with the pump dead, by design | 1026 | 1026 | 1026 |
| gate_first | re-band ramp in 0.3 % steps | 0 | 0 | 280 |

| figure (µs, model) | tt | ss | ff | limit |
|---|---|---|---|---|
| request_search_us | 25.69 | 28.53 | 26.09 | cold start's 30 |
| request_gain_us | 15.11 | 14.69 | 14.73 | cold start's 30 |

Results at tt, from the blocks bench run by hand on its own tables (`python3 benches/blocks.py blocks
--corner tt`, schematic tables, model run in Verilator). The sign-off figures at every corner are in the
README.

| figure | value | limit |
|---|---|---|
| coldstart_us | 25.79 | the specification's 30 |
| relock_us (23 to 24) | 2.09 | the specification's 5 |
| relock_24_20_us (cross-band on this table) | 25.55 | |
| relock_13_12_us | 1.97 | 5 |
| crossband_us (16 to 24) | 25.5 | |
| relock_above_v2_us | 2.17 | 5 |
| relock_slowed_us (cross-band after slowing on this table) | 12.05 | |
| relock_widest_up_us, relock_widest_down_us | 2.59, 2.01 | 5 |
| loss_us (5 % jump) | 0.36 | 1 |
| stuck_loss_us (pump stuck after a retune) | 11.1 | |
| monitor_err_pct (monitor case and sweep) | 0.000 | the specification's 0.2 |
| monitor_flag_windows | 1 | the specification's 2 |
| sweep | 129 cold starts (43 pairs of N and band, three phases), every one locked within 30 µs | |

The case above_v2 first forced band 3, which holds 1.2 GHz on the typical table but not at ss, where only
bands 0 and 1 do. It now takes the slowest band that reaches 1.2 GHz midway between v2 and vhi. With that
it passed at tt and failed at ss and ff, for the reasons given in "Retune above v2" below.

In that run two cases failed, np_together and slowed_23_24, because each watched a retune for only 14 and
12 µs while the table sent it across bands, which takes about 25 µs. Both now take the observation time
from the table's decision, as the other retune cases do, and pass on the same tables (`model/run.py` with
`--cases`).

The checks were tried once against a known fault: with the slip output held low (phwin_dead set in a
modified copy of the slip case, run in Icarus and not kept), the loop slipping 1 % read locked 11 times and
the case failed, as R4 of the design review predicts.

On this table 24 to 20 leaves band 1's window, so the logic searches, as the table predicts. The monitor
reads exactly 64·N in lock, because the model's ring is locked to the reference with no noise, so its error
comes only from a count that straddles a window edge.

## Retune above v2

D9 asks the logic to admit an in-band retune on the predicted lock voltage of the new N and to use the
guard only to check that the present lock lies where the calibration puts it. The case above_v2 calibrates
its band with the ring as it is, then slows the ring until lock sits midway between v2 and vhi, so that at
ss and ff the calibration and the guard disagree when 24 to 20 is requested. At tt the band's calibration
already places 24 above v2 (1.141 V), so the two agree and the case tests a lock calibrated above v2.

relock_above_v2_us (model, `model/run.py build/tables/CORNER OUT --cases above_v2 --no-sweep`, on the
tables that the blocks bench wrote in the clean-clone CI run before this mend, which later CI runs wrote
again unchanged; Verilator):

| corner | before | logic mended only | case mended only | both |
|---|---|---|---|---|
| tt | 2.17 | 2.17 | 2.17 | 2.17 |
| ss | 12.05, failed | 3.07 | 12.05, failed | 3.07 |
| ff | 5.35, failed | 5.35, failed | 1.85 | 2.35 |

Every other case gives the same figures as before at all three corners, and the sweep writes the same
calibration files.

At ss the logic was at fault. Band 1 locks 24 at 0.962 V after calibration, whose points are P1 = 486,
Pm = 543 and P2 = 598, so the calibration alone places 20 (T = 480) below v1. After the ring slowed
4.6 %, lock sat at 1.107 V with guard_hi high, and 20 locks at 0.629 V. lt_dvfs read the guard only for the
direction of the step and took the prediction from the calibration alone, so it refused the step and
searched (562 gated cycles). lt_trim now scales the new target from the trip point when the guard
disagrees with the calibration (`doc/lt_ctrl.md`, "Target requests"). 480 becomes 498, inside
[486, 598], and the step is taken in band with code 7. The scaling adds 25 cycles to the decision.

At ff the case was at fault. Its slowing came in five steps of 0.9 %. The first one drove slip for four
cycles at 18.9 µs (the ff table's phase window trips at 0.80 ns), so lt_lock declared a loss and the
sequencer searched again with the band override while the ring went on slowing. The guard check fell inside
that search's gain counts, with vctrl forced, and the request waited for the new calibration, so its
calibration states and 185 gated cycles were counted against the retune. Lock after that search sat at
1.225 V, above v2, and the retune itself was taken in band. The ring is now slowed in steps of at most
0.2 %, 0.5 µs apart, which the loop follows without a slip, and lock reaches 1.225 V between the trips of
v2 and vhi before the request. The checks are unchanged. On this table the calibration alone also admits
the step (480 against P1 = 452), which is why the old logic passes the mended case.

## What each case tests at each corner

The decisions below are those of `model/run.py` on `tests/cases/tables_tt` and on the tables of
`make blocks CORNER=ss` and `CORNER=ff` on 6c14da3, with the cases of this change (model, Verilator; relock in µs).
The last row is that of those runs; after the two corrections below (slowed_23_24 at tt, the sweep's entries
outside [v1, v2]), the clean-clone CI run of 91a216a gave model_failures 0 / 0 / 1 and relock_worst_us
3.01 / 3.31 / 29.45 µs at tt / ss / ff. The row of slowed_23_24 gives the figures of the 0.2 % ramp ("Heated
tile"), which moves relock_worst_us at ff to 29.55 µs, as the clean-clone CI run of 49688c8 gave (3.01 / 3.31 /
29.55 µs, with model_cases met at tt and ss and missed at ff).
Cases with no retune (refused, locked_100us, slip, monitor, no_band_cold, ring16_stuck, gain_zero,
gain_negative, no_lock, power_down) calibrate once and test the same thing at every corner.

| case | tt | ss | ff |
|---|---|---|---|
| cold_start | lock at 24 in band 3 | band 1 | band 6 |
| inband_23_24 | in band, 2.53 | in band, 2.51 | in band, 2.09 |
| inband_24_20 | in band, 2.21 | cross-band (band 1 to 2), 26.13 | cross-band (band 6 to 9), 25.61 |
| cold_13_12 | in band, 2.13 | in band, 2.45 | in band, 1.89 |
| crossband_16_24, gate_first | cross-band each way, gate_first then a re-band | the same | the same |
| no_band | cross-band, no_band, relocked at 20 | the same | the same |
| np_together | (20, 2) to (24, 1) cross-band, back in band, 2.21 | both cross-band | both cross-band |
| slowed | N = 24, re-band from band 3 to 2 | N = 24, re-band from band 1 to 0 | N = 24 by an in-band step from 23 in band 7 (no cold-start lock comes within 8 % of heating), re-band from band 7 to 5 |
| above_v2 | in band, 3.01 | in band, 3.31 | in band, 2.61 |
| slowed_23_24 | no re-band, lock at 1.170 V in band 3 (above v2), 24 decided cross-band, 26.07 (passes since the D9 correction) | re-band from band 1 to 0 while heating, then in band, 2.71 | no re-band, lock at 1.180 V in band 7, 24 decided in band, then a re-band, 29.55, **fails** |
| requests_1us, request_gain, pump_stuck | in band | in band | in band |
| widest | band 9, 12 to 15 and back, 2.65, 2.51 | band 2, 18 to 21 and back, 3.17, 2.77 | band 13, 13 to 17 and back, 2.75, 2.03 |
| widest_12 | band 11, 12 to 13 and back | band 7 holds only 12 in band: no in-band step | band 15, 12 to 15 and back |
| widest_18 | band 6, to 19 and to 16, each and back | band 3, to 16 and back | band 10, to 20 and to 16, each and back |
| widest_24 | band 3, to 21 and back | band 1, to 21 and back | band 6, to 21 and back |
| override_above_vhi | band 4, re-band, no_band | cal_fail | band 8, re-band, no_band |
| relock_worst_us | 3.01 (above_v2), 15 steps | 3.31 (above_v2), 10 steps | 29.45 (slowed_23_24), 14 steps |
| model_failures | 1 | 0 | 2 |

At ff the second failure is the calibration sweep's entry N = 12 in band 14 at phase 0, which ends in cal_fail
after its gain counts (`+trace`: state 4, then halted with status 0x200, at 5.36 µs).
That entry locks at 0.5498 V at the other two phases, between vlo and v1, where only the band override takes
it. The runner first counted every unlocked sweep entry, while the loop budget binds only those inside [v1, v2]
(pending row loop-outside-window), so row model_cases missed at ff from this entry alone, on the logic of 6c14da3
too (`make blocks CORNER=ff`, model_cases 1). The runner now counts, like the budget, the unlocked entries whose
lock voltage on the table lies inside [v1, v2] (`sweep_unlocked`, a failure) and prints the others apart
(`sweep_unlocked_outside`, reported), with each entry's lock voltage. On the same ff tables it then gives
sweep_unlocked 0 and sweep_unlocked_outside 1.

At the crossings the runner was run once on the tables of the blocks bench runs of 6c14da3 at ss_cold and
ss_rc_low (with this change, model, Verilator). At ss_cold every case and the sweep passed (coldstart_us 29.15, relock_us 2.09,
relock_worst_us 3.11 from above_v2 over 14 in-band steps, slowed at N = 21). At ss_rc_low five cases failed: above_v2 (24 to 20
decided cross-band, then cal_fail), slowed_23_24 (24 admitted in band after a re-band, then a second re-band,
45.17 µs), requests_1us (23 to 24 cross-band, not locked at 24 at the end), pump_stuck (23 to 24 cross-band, so
the stuck pump meets a search, not a retune) and request_gain (settled 37.77 µs after the request). relock_us
read 25.57 (23 to 24 cross-band) and relock_worst_us 45.17. Those are the ring's misses at that crossing
(design review D31), not mended here. With the heating at 0.2 % every 5 µs ("Heated tile"), every case run
without the sweep on the last CI run's tables at ss_rc_low gives the six failures of the pending list, and
slowed_23_24 and relock_worst_us read 31.75 µs there.

### Heated tile

The ring is slowed by 0.2 % every 5 µs, 10 % in 250 µs. That is the ring's whole slowing from −40 to 125 °C
(F7) in a quarter of a millisecond, about 0.66 K/µs, faster than a tile's thermal time constant lets it heat,
and the loop follows each step without a loss of lock at any of the five corners. At 1 % every 2 µs a 0.9 % step slipped the loop, so `slowed` lost
lock at tt and passed on a search after lock_lost, and `slowed_23_24` skipped its 5 µs check where the table
called the step cross-band (design review D28). The first thermal ramp took 0.1 % every 5 µs, and its two cases
took about half of the logic bench's Icarus time, so the step was doubled to the 0.2 % that D28 allows. The
checks of both cases are unchanged.

Both cases were run at each rate on the tables of the blocks bench in the last CI run, at tt on
`tests/cases/tables_tt`, which holds the same tables (`model/run.py TABLES OUT --no-sweep --cases slowed
slowed_23_24`, model, Verilator). Every verdict and every decision is the same at both rates:

| corner | slowed | slowed_23_24 at 0.1 % | slowed_23_24 at 0.2 % |
|---|---|---|---|
| tt | N = 24, re-band from band 3 to 2, passed | cross-band, 26.07 µs, passed | cross-band, 26.07 µs, passed |
| ss | N = 24, re-band from band 1 to 0, passed | re-band while heating, then in band, 2.37 µs, passed | the same, 2.71 µs, passed |
| ff | N = 22, re-band from band 8 to 6, passed | in band, then a re-band, 29.45 µs, 3 checks failed | the same, 29.55 µs, 3 checks failed |
| ss_cold | N = 21, re-band from band 1 to 0, passed | in band, 2.55 µs, passed | in band, 2.63 µs, passed |
| ss_rc_low | N = 23, re-band from band 2 to 1, passed | re-band, in band, a second re-band, 45.17 µs, 5 checks failed | the same, 31.75 µs, 3 checks failed |

At ss_rc_low the second re-band search now ends locked at 24 in band 0 before the case ends, so the checks
"not locked at the end" and "not settled" no longer fail there. Each heated case took 0.45 to 0.91 s of wall
time in Verilator at 0.2 % (0.99 to 1.65 s at 0.1 %). In Icarus, on the typical tables with each case run at
both rates side by side on two cores, slowed took 44.0 s and slowed_23_24 46.0 s at 0.2 %, against 83.6 s and
85.1 s at 0.1 %.

slowed_23_24 first required 24 in band at every corner. That is not the logic's rule (D9): once lock has
drifted above v2, only steps away from the drift are admitted in band. The case now takes the lock voltage
after heating: more than 20 mV above v2 the step may be decided cross-band, more than 20 mV below it the step
must be served in band, and a step decided in band is held to 5 µs in either case. On the logic of this change
(model, Verilator):

- At tt, lock at 23 in band 3 climbs from 0.839 V to 1.170 V, 39 mV above v2, where the logic never re-bands
  (R2). Band 3 holds 24 only above vhi after heating, so 24 is refused in band as D9 asks, and the cross-band
  retune takes 26.07 µs. The case passes.
- At ff, lock climbs from 0.898 V to 1.180 V, 8 mV inside v2, so the guard agrees with the calibration and
  lt_trim predicts 24 from the counts taken before heating. It admits 24 in band, the loop runs past vhi,
  re-band trips and a search follows: 1235 gated cycles and 29.55 µs against 5 µs (29.45 µs at 0.1 %). The
  prediction takes no account of drift that stays inside the guard, and the logic has no measure of it there,
  because lt_vwin compares vctrl with vlo, v1, v2 and vhi alone. At the request the logic's inputs are those of
  inband_23_24 at ff, which must be served in band, so the step needs a measure of the lock voltage inside the
  guard. Three attempts in the logic missed, and a fourth with a tap comparator added to the model in a scratch
  copy served it (note "Control logic: sequences that keep a wrong clock from the tile", section "A retune after
  the tile has heated"). Nothing of them was kept, so rows model_cases and relock_worst miss at ff from this
  step (pending list).

### Check of row model_cases (design review D26)

A copy of the tree at 6c14da3 (`git worktree add` in /tmp, not kept) had one check added to the cold_start
case, failing only when the tables' supply is 1.71 V, which among tt, ss and ff only the ss tables have:

    check(vdd < 1.705 || vdd > 1.715, "scratch: the supply of the ss tables, 1.71 V, seen");

After `make layout`, `signoff sim signoff/lithe-tile.toml blocks --corner ss` and then `--corner tt` were run on
the copy, each with one simulation at a time (LT_BENCH_JOBS=1), 281 s and 264 s of wall time:

| corner | model_failures | row model_cases | closing line |
|---|---|---|---|
| ss | 1 | missed on the schematic: 1 (at most 0) at ss | Not a sign-off (exit 1) |
| tt | 0 | met on the schematic: 0 (at most 0) at tt | Not a sign-off (exit 1) |

Both runs also exit 1 because that commit prints no `relock_worst_us` (row relock_worst, not measured), and
the tt run because the blocks bench prints the jitter figure at ss alone (rows jitter and jitter_stretch, not
measured at tt). No other row of either run missed.

## Calibration sweep

For every N from 12 to 24 and every band whose curve holds N × 50 MHz between vlo and vhi, the sweep runs a
cold start through OVERRIDE at three count phases and writes `calibration.txt` in the tables folder (one
line of n, band, phase, code, vlock, locked). Phase 0 also keeps the monitor on for two windows after lock
and adds its reading to monitor_err_pct. On the stand-in tables it holds 63 (N, band) pairs, 189 cold
starts, with codes 5 to 8.

The three phases start the ring at 0, 16/3 and 32/3 of its period, so that the count windows see
ring16 edges a third of a ring16 period apart. Until 2026-12-22 the prescaler model always began low and
rose at its first toggle, so phase 2 put its first rising edge 5.33 ring periods after the start, between
phases 0 (8) and 1 (2.67), and all three edges lay within a third of a period. The model now starts high when
the ring starts in the second half of a prescaler period (edges at 8, 2.67 and 13.33 ring periods). On the
committed typical tables, phase 2 changed the code of 5 of its 45 entries by one or two steps (n = 13, band 11:
7, 7 and 9 over the three phases), bw_max_mhz moved from 2.156 to 2.171 and pm_min_deg from 59.5 to 59.43, and
bw_min_mhz stayed at 1.118 (`model/run.py tests/cases/tables_tt` and `budget/loop.py`, before and after).

## Logic bench

`benches/logic.py` runs the same cases on `tests/cases/tables_tt/` in Verilator with line coverage and in
Icarus, compares failures and figures case by case, runs the Icarus reset test of `rtl/tb/tb_reset.sv`, and
prints `line_coverage_pct`, `icarus_mismatches`, `reset_unknown_outputs` and `failures`. Under signoff it
checks that `$SIGNOFF_NETLIST` and `$SIGNOFF_HEADER` are readable and says that it uses neither, because it
has no analog simulation. Each case's `decided:` line and its in-band steps must also agree between the two
simulators. Its last runs (34 cases, `python3 benches/logic.py` with two cases at a time in each simulator, the whole
bench held to two cores by `taskset`) gave line coverage 93.1 %, no mismatch, no unknown output and no failure,
in 286 s of wall time and 571 s of CPU time with the heated cases at 0.1 % every 5 µs, and in 237 s and 474 s
at 0.2 % ("Heated tile").

## Speed

The cold-start case simulated 29 µs in 0.033 to 0.053 s of wall time, 550 to 890 µs a second (Verilator
5.046, one thread, five runs on a shared machine). 100 µs of lock took 0.21 s. Icarus is about 40 times
slower (2.2 s for the cold start). The whole runner took 82 to 104 s of wall time and about the same CPU time on
two threads, of which 70 to 80 s were the Verilator build on one thread, about 3 s the cases and 9 s the
sweep.

Most of that build was one C++ function of about 83,000 lines: Verilator inlines every task into the process
that calls it, and every case was called from the one initial block. Each case now runs in an initial block of
its own, which waits for the set-up to end, and the build of `tb_cases` takes 44 to 46 s instead of 65 to 66 s
(one thread, -Os as Verilator sets it). Compiling at -O0 took 24 s but made the runs about nine times slower, and
-O1 or splitting the output files saved nothing. Every line that the runner printed on the ss tables was the same
before and after, and so was the logic bench's result (0 failures, 93.1 % line coverage).

The heated cases, the widest steps from 12, 18 and 24 and the decision log added about 6 s to the build and
2 to 3 s to the cases. The runner on one thread (`--jobs 1`), before (6c14da3) and after, each pair run side by
side on the same tables:

| corner | before, wall (build) | after, wall (build) |
|---|---|---|
| tt | 55.5 s (44.1 s) | 61.5 s (48.8 s) |
| ss | 51.5 s (44.4 s) | 59.8 s (50.6 s) |
| ff | 54.3 s (41.3 s) | 63.5 s (48.1 s) |

The widest cases call `retune` from one place, because each call site is inlined into its case's process.

## Simulator hazards

| hazard | workaround |
|---|---|
| Verilator 5.046 truncates `$realtime` to whole time units inside any expression | `now_s()` copies it into a variable first |
| Icarus: string methods on an element of a string array return 0 | the token is copied into a plain string |
| Icarus: `"\r"` is not an escape | characters compared by code |
| Icarus: `$isunknown` of a concatenation reads 1 | reduction XOR compared with x |
| Icarus: unpacked arrays local to an automatic task lose their values | package-level arrays |
| Icarus: `case` on a string | if and else on string equality |
| Verilator: an `always` on a variable can fire at time 0 from its initialiser | every handler compares a count with the last one seen |

## Not done

- The F1 cases are run at the code the logic computes, not at the lowest trimmed fc of the corner.
- In the pump_stuck case the clock runs about 4 % low for about 10 µs before the lock timeout starts a
  search, because the 16-cycle lock count resolves only ±1 count (±4.2 % at N = 24).
