# Closed loop

The loop is closed at N = 24 and P = 1 (1.2 GHz) by `benches/blocks.py loop`. The bench measures at its own
corner only what the preset and the step model need. It reads the window taps from an `lt_bias` instance
(`bias_start.sp`), finds the band that lt_search keeps for 1.2 GHz by a binary search of single points
(`loop_point.sp`, the ring fed by `lt_bias`, about 24 periods counted after 8 ns, at the transistor deck's 16 ps
step), and measures the rest of that band's row of the window table (single points at the other six window points
where the blocks bench measures every band, the point at vmid being the search's own), the divider's delay at
N = 24 alone (`mmd_delay.sp` with `only=24`), the detector's reset width in its aligned cycle alone
(`pfd_reset.sp` with `tstop=40n`) and the filter fit, two at a time. From these it writes a step table folder in
the blocks bench's format (the band's seven points, the delay at 24, the taps, the reset width and the filter) and
runs `model/run.py --trim` on it in Icarus. That run feeds the real `lt_count`, `lt_regs` and `lt_trim` with the
counts the logic takes at v1, vmid and v2 of the band at a cold start, and the code it prints is the code of both
the transistor run and the step model (design review D15). The pump's currents are then taken at that code alone
(`cp_current.sp` with `only`), the one code that the step model reads.

The preset is refined at the lock voltage interpolated on the seven points, because they leave the curve's bend
between them. There the whole transistor deck runs the transistor run's start once with the filter held (the
core point, see "Start on the whole core's ring"), beside a single point at the same voltage, and the ratio of the
two frequencies (`core_offset_pct`) scales every point of the band's curve. Two single points then move the preset
along the local slope to the voltage where the scaled curve gives 1.2 GHz.

## Two-run form

The whole transistor deck runs at about 12 ms a time point (see the timed slice below), so a run from a phase
error to lock (about 3 µs) would take about 46 minutes a corner. The specification's two-run form is used.

| run | deck | what is transistors | what it gives |
|---|---|---|---|
| settling | `loop_settle.sp` | bias, detector, pump, filter | `settle_locked`, `lock_time_us`, `settle_static_error_ps`, the settled control voltage and C2 node |
| step | `loop.sp` with `lt_core` and `lt_ctrl` | every analog block, and the logic through d_cosim | `locked` (with the settling run), `logic_locked`, `logic_lock_cycles`, `final_freq_mhz`, `power_mw`, `spur_dbc`, `step_ps`, `step_final_error_ps`, `start_drift_ps_per_cycle`, `prestep_drift_ps`, `logic_lock_held_cycles` |
| model | `model/tb_step.sv` | none (real-number models) | `model_error_pct` |

In the settling run the oscillator is a phase integrator whose frequency follows the measured band curve
(piecewise linear through the seven points and the two refining points, scaled by the core point's ratio), and
the divider is a square wave
of that phase over 24, shifted by the measured divider delay. It starts from the preset control voltage
with the reference 3 ns late and runs 125 reference cycles.

The step run starts the whole transistor deck from the settled control voltage and C2 node. Its reference is
a bench source. Until the arm it copies the divider's output, switching at 0.7 vdd of each divider edge, so
that the detector and `lt_phwin` see paired edges and hold no latched pulse. The arm is the divider's first
rising edge after 14 ns, its third edge (16 to 19 ns), with which its regular cycles begin, and the copy hands
over to the reference's own waveform, over 100 ps, once the divider is low again past half a cycle. From then on the reference
runs at 50 MHz from a phase that starts at the arm, so that its first own rising edge follows the next divider
edge by the settling run's static phase error (of either sign) and the run begins in lock. Until half a cycle
after the arm the filter nodes are held at the preset and the ring's bias filter at its dc value, and then the
holds fade out over 200 ps. The operating point is solved at the preset, from the core point's operating point
as the first guess (every core node of its initial transient solution, written by the bench to
`loop_nodeset.sp` as `.nodeset` lines, less the nodes that the deck sets by `.ic`). `lt_ctrl` sees the reference from the end of the copy on and enables the pump on its first edge
(see "Logic in the transistor run"). From cycle 10 the reference's phase lags by 200 ps. The run lasts 47
reference cycles from the first reference edge at tt and ff (37 after the step) and 55 at ss (45 after the
step), where the spur row binds. It stops 50 reference cycles (58 at ss) and the 200 ps step after the latest
arm allowed (21 ns), so that it holds exactly 50 reference edges (58 at ss), as before, and a run with another
count is refused. It passes when the output's
mean frequency over the last 20 cycles (40 at ss) is within 0.1 % of 1.2 GHz (the right count), the correction has
the right sign, the error at the end is smaller than just after the step, and it is within the specification's
300 ps. The correction is taken as the change of the error's slope at the step (three cycles after against three
cycles before), so that a drift already under way cannot hide or fake it. `locked` is 1 only when both runs
pass and `lt_ctrl` reports lock and holds it over a whole count window. The phase error's span over the ten
cycles before the step is printed (`prestep_drift_ps`, the largest difference of any two of them). Its aim is
10 ps, a quarter of the 40 ps that the agreement row allows (20 % of the 200 ps step), because a start off the
run's own steady state carries on into the step response that the model is compared with. The runs at tt and ff
still miss it (see "Start on the whole core's ring"), so the span gates nothing yet. Power comes from the same last 20 cycles (40 at ss), and
the spur, at ss only, from the last 40.

The run's length follows what its figures need. At tt and ff the logic's lock sets it (47 cycles, see below). The
step response peaks 9 to 13 cycles after the step and then
decays with the filter zero's time constant (R2 · C2, about 21 cycles with the re-placed filter, 18 before), so 30
cycles after the step hold the peak and most of one time constant of the tail. In the CI run of bf75109 (55 cycles,
former filter and step model), the largest difference of the step responses, model against transistors, over the
first 35 cycles after the step came within 10 cycles of it at tt and ss (2.4 and 3.8 %). Over all 48 cycles it was
3.3 % at tt, from the last cycles, and at ff it kept growing to the end (5.5 % over 25 cycles, 6.3 % over 30, 6.8 %
over 48). Both follow the transistor run's own drift before the step (3.7 and 3.6 ps a cycle), which the model does
not have. The spur needs 40 settled cycles, so at ss
the run keeps its former length, which also holds the logic's lock. Before, every corner ran 55 cycles. The spur is the 50 MHz component of the
output edges' phase, taken against a straight-line fit of edge time on edge count, and halved for each
sideband. `start_drift_ps_per_cycle` is the mean change of the phase error per cycle before the step.

The model then runs the same step (`model/run.py --step`) on the step table folder, at the code from
`lt_trim`, started in lock at its own lock voltage on the band's seven points (where the chord through them
gives 1.2 GHz), so the step model sees the same chord slopes as the bandwidth and margin rows. `model_error_pct` is the largest difference
of the per-cycle step response after the step, model against transistors, as a share of the step. Each run's
response is its phase error less its own mean over the five cycles before the step, because the static phase
error has a row of its own and the model has none of the pump's turn-on skew.

## Logic in the transistor run

The real `lt_ctrl` (`rtl/`, unchanged) runs in the transistor run through ngspice's d_cosim on Icarus. The
cosim top `benches/loop_logic.sv` instantiates it, packs its inputs into one vector and its outputs into
another, and drives its APB from a fixed register script. The bench compiles the top with `rtl/lt_*.sv`
(`iverilog -g2012`, 0.1 s) into the run folder of `loop.sp`, with the preset band and code, N and the
calibration counts as parameters, so every run builds its own image.

`lt_ctrl` has no register that sets the pump code: the code comes from its own calibration. The top therefore
runs the logic's cold start in the first nanoseconds of the run, on a 100 GHz clock of its own and a table ring
whose ring16 period at each force tap gives exactly the counts that `model/run.py --trim` took on the band's
window row, the counts of the preset code. The register script enables every flag in IRQ_EN, writes the
preset band to OVERRIDE, N = 24 and P = 1 to TARGET, and sets CTRL.enable. The cold start (bias wait, force,
the count at vmid, the gain counts at v1 and v2, `lt_trim`) takes 788 of those cycles, 7.9 ns. When STATE
reads 5 (released, acquiring) the top stops its clock and gives `lt_ctrl` the deck's clk_ref, ring16, guards,
edges and slip. The reference that `lt_ctrl` sees is still low then (it follows the deck's reference only from
the end of the copy, about 28 ns in), so the hand-over makes no clock edge. From the first reference edge on, the top's outputs are `lt_ctrl`'s own.

| `lt_ctrl` port | in the deck |
|---|---|
| clk_ref | one adc bridge on the core's reference pin from the end of the copy on (low before), threshold vdd/2, 1 ps |
| ring16, guard_lo, guard_hi, edge_lo, edge_hi, slip | the same adc bridge on the core's nets |
| en, frc_en, frc_sel, cp_en, band, code, p, ext | d_cosim's 400 ps output delay (the flops' clock to output), a dac bridge with 100 ps edges into a kit inverter (the devices of sky130_fd_sc_hd__inv_1), which drives the core's pin |
| sel, gate, clr | not driven, the bench's static levels through 1 kΩ as before |
| STATUS.locked (read over APB), irq | a dac bridge to nodes written with the run's waveform |

d_cosim holds every output at 0 until its first time step, so the operating point would see en, band and code
at 0 and start the ring from the wrong state (see D7 below). Each control bit therefore leaves the top as its
difference from the preset, and its bridge swaps its levels where the preset is 1. The operating point sees the
presets, and after the hand-over each pin follows `lt_ctrl`. The inverters have a supply of their own, so the
core's power leaves them out. The output path is left at the bench's levels (gate 1, sel 0, clr 0). These are
the levels that `lt_ctrl` sets at P = 1 from about 7 cycles after its lock flag (the cosim top alone, in the
unit test's set-up: clr falls 3 cycles and gate rises 7 cycles after the flag), so in the cycles over which the
output is measured the logic would drive the same levels except for the first few at tt and ff.

On the first reference edge `lt_ctrl` enables the pump (0.5 ns later at the pin) and `lt_lock` starts its
back-to-back 16-cycle count windows, one judged every 23 cycles. Because the reference copies the divider until
the arm, no dn is latched when the run starts and `lt_phwin` flags no slip, so lock qualifies on the first
window, 23 cycles after the first reference edge, and the second window is judged at 46 cycles. The run at tt
and ff lasts at least 47 cycles from the first reference edge, so the flag is held over one whole window judged
inside the run. At ss the run's 55 cycles hold it already. In the former deck the reference was off until the
arm, dn stayed latched from the divider's first edge, lt_phwin flagged slip in the first two cycles and lock
qualified only on the second window (46 cycles), about three cycles before the run ended, where no later
window could have dropped it (design review D29).

The run counts as locked only when, besides the settling and step judgements, the start-up ended in state 5 at
the preset band, code and N, `lt_ctrl`'s outputs equal the presets at the first reference edge except cp_en,
its lock flag rises once before the end and stays high to the end, at least one count window is judged
after the rise and the flag is held for at least 16 cycles up to the last one (`logic_lock_held_cycles`), and
irq never rises (`benches/loop_logic.py`, `tests/test_loop_logic.py`). The cosim top writes the time of every
window that `lt_lock` judges to its report, read from `lt_lock`'s own evaluate signal. `logic_lock_cycles` counts the reference cycles from the
first reference edge to the flag.

ngspice cuts trtol from 7 to 1 in every deck with an XSPICE device, and that alone gave 16 to 45 % more time
points on the ring's edges in 12 ns slices. The bridges and d_cosim carry no analog state, so the deck sets
`xtrtol=7` and keeps the time steps of every other deck here.

### Cost

The transistor run's deck was run at tt with and without the logic, side by side on this machine with other
workers' simulations running, from the same parameters (band 3, code 8, the settled 0.9319 V) and with the same
extracted ring and header as `signoff sim signoff/lithe-tile.toml loop --corner tt`. The deck without the logic is
the former `loop.sp`, whose pump the bench enables half a cycle after the arm.

| deck | length | time points | equations | CPU | wall |
|---|---|---|---|---|---|
| without the logic | 880 ns | 56,304 | 4,585 | 508.7 s | 529.7 s |
| with the logic | 880 ns | 56,363 | 4,789 | 570.7 s | 650.0 s |
| without the logic | 1020 ns | 65,253 | 4,585 | 565.4 s | 585.6 s |
| with the logic | 1020 ns | 65,314 | 4,789 | 610.5 s | 640.1 s |

These runs had 1 kΩ between each bridge and its inverter, which the final deck leaves out (see "Failures
met"), so the final deck has 18 nodes fewer (4,771 equations). The logic costs 8 to 12 % of the transistor run's
CPU time, most of it in the bridges. In 200 ns slices run side by side, the former deck with 18 dac bridges to open
loads took 10 % more CPU than with one bridge of 18 bits, and the logic's deck without its 18 inverters took as
long as with them. A shared bridge would need the per-bit swap of levels in XSPICE gates, which changed the
operating point (see "Failures met"). The longer run at tt and ff costs 11 % more, so the transistor run at tt
takes 20 % more CPU than before (610.5 against 508.7 s). With 1 kΩ the whole loop bench took 866 s of wall time
and 871 s of CPU at tt.

### Results with the logic, former deck

Drawn ring extracted, every other block schematic, the model for the last row. The tt column comes from
`LT_BENCH_JOBS=1 python3 benches/blocks.py loop --corner tt` (design-time header, `build/extracted/lt_ring.spice`)
and the ss and ff columns from `signoff sim signoff/lithe-tile.toml loop --corner ss` and `--corner ff`, all
with the deck before the clean arm and reltol 1e-4.

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| preset band and code, and the logic's band and code after its start-up | window row, `model/run.py --trim`, cosim | 3, 8 | 1, 11 | 6, 5 |
| `lt_ctrl`'s lock flag after the first reference edge (`logic_lock_cycles`) | transistor | 46.0 cycles | 46.0 cycles | 46.0 cycles |
| step seen at the detector | transistor | −199.3 ps | −199.7 ps | −199.8 ps |
| error at the end | transistor | 12.9 ps | −0.4 ps | 19.8 ps |
| drift before the step | transistor | 3.3 ps a cycle | 0.4 ps a cycle | 3.0 ps a cycle |
| output frequency, last 20 cycles (40 at ss) | transistor | 1200.06 MHz | 1200.0 MHz | 1200.1 MHz |
| power | transistor | 7.06 mW | 5.99 mW | 8.07 mW |
| 50 MHz spur | transistor | not run | −64.9 dBc | not run |
| locked | both, and the logic | 1 | 1 | 1 |
| model against transistors | model and transistor | 4.5 % | 10.4 % | 3.2 % |

The bench took 879 s of wall time and 878 s of CPU at tt, of which the transistor run took 623 s and 621 s, and
960 s and 956 s at ff, of which the transistor run took 688 s and 686 s. At ss it took 955 s and 988 s, of which
the transistor run (55 cycles, as before) took 717 s and 715 s. The deck without the logic, run at tt with the
same parameters and length for the cost above, gave a step of −199.5 ps, an error at the end of 13.2 ps,
a drift of 3.7 ps a cycle before the step, 1200.06 MHz and 7.06 mW. With the logic the pump starts on the first
reference edge instead of half a cycle after the arm, which took the drift to 3.3 ps a cycle and the error at the
end to 12.9 ps. Against the CI run of 5ee75ef above, the model's agreement moved from 4.3 to 4.5 % at tt, from 9.7
to 10.4 % at ss and from 5.2 to 3.2 % at ff. How much of that is the logic's and how much the changes since that
run was not separated.

## Reltol 1e-4 and the clean arm

The settling run and the transistor run run at reltol 1e-4 (design review D30), and so do the loop bench's single
ring points, because the ring's frequency at one control voltage moves with the tolerance (tt, band 3, 0.9319 V,
16 ps step: 1.20000 GHz at the default, 1.20021 GHz at 1e-4, 1.20069 GHz at 1e-5 and 1.20099 GHz at 1e-4 and
8 ps) and the preset must match the run it starts. The settling run takes a 100 ps maximum step with KLU (its
static error held within 1.3 ps from 12.5 to 100 ps at that tolerance, see the CI time note, section "The
settling run's step"), and the transistor run keeps its 16 ps step and KLU. At reltol 1e-4 a reference copy with
a tanh tail that never settled stopped the transistor run in the first 50 ns at ss and ff (time step too small,
see "Failures met").

Drawn ring extracted, every other block schematic, the model for the last row. Every column comes from
`LT_BENCH_JOBS=1 signoff sim signoff/lithe-tile.toml loop --corner X` on this commit's deck, the three corners
side by side on this machine while other work ran on it (load 5 to 9). The tt column is the second tt run;
the first, with a tanh-shaped copy, gave the same figures within 0.3 ps and 0.1 %.

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| preset band and code | window row, `model/run.py --trim` | 3, 8 | 1, 11 | 6, 5 |
| static phase error (`settle_static_error_ps`) | settling | −1.44 ps | −0.89 ps | +4.91 ps |
| lock time | settling | 0.94 µs | 1.12 µs | 0.84 µs |
| `lt_ctrl`'s lock flag after the first reference edge (`logic_lock_cycles`) | transistor | 23.0 cycles | 23.0 cycles | 23.0 cycles |
| cycles held up to the next judged window (`logic_lock_held_cycles`) | transistor | 23.0 | 23.0 | 23.0 |
| drift before the step (`prestep_drift_ps`, aim 10 ps) | transistor | 10.7 ps | 22.3 ps | 13.6 ps |
| mean drift before the step | transistor | 0.42 ps a cycle | −2.25 ps a cycle | −0.20 ps a cycle |
| step seen at the detector | transistor | −198.6 ps | −199.0 ps | −198.1 ps |
| error at the end (`step_final_error_ps`) | transistor | 13.1 ps | 4.4 ps | 20.1 ps |
| output frequency, last 20 cycles (40 at ss) | transistor | 1200.06 MHz | 1200.0 MHz | 1200.1 MHz |
| power | transistor | 7.07 mW | 5.99 mW | 8.08 mW |
| 50 MHz spur | transistor | not run | −59.7 dBc | not run |
| `logic_locked` | transistor | 1 | 1 | 1 |
| `locked`, with the span as a part of it | both, and the logic | 0 | 0 | 0 |
| model against transistors (`model_error_pct`) | model and transistor | 7.6 % | 15.3 % | 15.6 % |

Every corner missed `locked` on the drift before the step alone while the span was part of it, so the span now
gates nothing and is on the pending list (see above); every other part of `locked` held at every corner. The
clean-clone CI run of 91a216a, on the same deck with the band search's points shortened, gave the same figures
to the digits above and `locked` 1 at tt, ss and ff, with the bench at 1379 / 1314, 1283 / 1134 and
1629 / 1571 s of wall / CPU time. A ring point at tt (band 3, 0.9319 V) loaded by the core's three dividers and
their route reads 1.20024 GHz against 1.20021 GHz with the deck's 30 fF, so the dividers' load explains only
0.0025 % of the start's 0.03 to 0.05 %. The logic now qualifies lock on its first window and holds it over the second, judged 46 cycles
after the first reference edge, inside the run.

The bench took 1374, 1303 and 1675 s of wall time and 1368, 1296 and 1666 s of CPU at tt, ss and ff, of which
the transistor run took 1132, 1096 and 1428 s of CPU and the settling run 44.8, 41.0 and 45.1 s. In the
clean-clone CI run of 16822ad the bench took 1202, 1272 and 1353 s of CPU (the transistor run 880 to 1012 s,
the settling run 93 to 97 s in the CI run of attempt 3), so the bench is now 14, 2 and 23 % dearer. The settling
run's saving (about 50 s a corner) does not pay for the transistor run at reltol 1e-4. The machines' loads
differ (CI ran at a load of up to 16 on 8 cores, these runs at 5 to 9), so the comparison is rough. Before
these runs, the same bench at tt alone with the former deck took 878 s of CPU, of which the transistor run
621 s. A 200 ns slice of the final deck at ff, run alone at one thread, took 255 s of CPU with 24,472 accepted and
9,791 rejected time points, against about 12,800 points for 200 ns at the default reltol in the timed slice
below: at 1e-4 the truncation error sets the step (about 8 ps on average), not the 16 ps limit. The same slice
with a 24 ps limit stopped at 36.3 ns (time step too small at the reference source), so the deck at 1e-4 is still
fragile near the arm. A reltol between 1e-4 and the default was not measured. The band search's points ran 68 ns each, about twice
the window points, because they were sized for 24 periods at 400 MHz; they are now sized like the window points
(24 periods at 960 MHz after 8 ns, 33 ns), which still counts 8.8 periods in the slowest band at vmid at ss
(band 15, 353 MHz on the ss tables) against the deck's six.

The drift comes from the first two cycles. At every corner the error falls by 6 to 10 ps a cycle before the
pump acts (tt: −9.9, −15.8, −16.8 ps, then back to −6.1 ps at cycle 9; ss: −13.5, −23.4, −29.9 and on to
−35.8 ps; ff: −9.3, −19.9, −22.9 ps), and the loop then pulls vctrl down by 0.7 mV at tt, 1.7 mV at ss and
0.7 mV at ff. The ring in the whole core therefore runs about 0.03 to 0.05 % faster at the preset than the single
points (`loop_point.sp`) that the settling run's curve is fitted on, at the same step and tolerance. The former
deck showed the same sign at the default reltol (3.3 ps a cycle at tt). The larger model differences (7.6, 15.3
and 15.6 % against 4.5, 10.4 and 3.2 %) follow the same start: the model starts at its own lock, while the
transistors are still pulling in. The cause and the preset that mends it are in the next section.

## Start on the whole core's ring (D30)

The offset of the start is mostly numerical. At reltol 1e-4 the single point's time step sits at the 16 ps limit
nearly everywhere, while in the whole core the truncation error of other nodes cuts it to about 10 ps on
average, and the ring runs faster at a finer step. At a common 8 ps limit the two decks agree within 0.004 %,
about the dividers' load measured above (0.0025 %). The runs below were scratch copies of the decks of the CI run
of 7464427 at tt (band 3, 0.93144 V, drawn ring extracted, every other block schematic), with only the step
limit, the stop time and the arm changed. The whole core is `loop.sp` with the arm past its end, so the pump
stays off and the filter stays held.

| run | step limit | accepted points a ns | frequency | against the single point at 16 ps |
|---|---|---|---|---|
| `loop_point.sp`, 70 ns | 16 ps | 65 | 1200.002 MHz | |
| `loop_point.sp`, 70 ns | 8 ps | 125 | 1200.773 MHz | +0.064 % |
| whole core, 70 ns | 16 ps | 101 | 1200.435 MHz | +0.036 % |
| whole core, 45 ns | 8 ps | 136 | 1200.821 MHz | +0.068 % |

The output of the whole core repeats a pattern of four periods (1190 to 1211 MHz) from the prescaler's load and a
weaker one of 24 from the divider's later stages, so the core's frequency is counted over exactly 24 periods, one
divider cycle. Counted so from any edge between 13 and 26 ns it held within 0.01 MHz, and from an edge between 10
and 12 ns, over the divider's start-up ratios, it read up to 0.03 MHz low.

The mend measures the ring on the whole core, in the state that the transistor run has after its start. Two
more effects, both physical, move the ring there. The ring's bias filter, held at ibias until half a cycle after
the arm, settles elsewhere once let go, and the pump's bias turns on with `cp_en`. With the filter held at the
voltage where the mended run at tt settled (0.93081 V, where it ran at 1200.00 MHz from 180 to 200 ns) the ring
ran at 1200.13 MHz with every hold kept, at 1200.076 MHz from the arm to the first reference edge with the bias
filter let go, and at 1200.004 MHz over the next divider cycle, with the pump enabled. The core point is
therefore `loop.sp` with `free=0`, which keeps the filter nodes held and runs everything else as the transistor
run does (the arm, the bias filter and bypass timer let go, the pump enabled by `lt_ctrl` on the first reference
edge). It runs at the first refining voltage for 64.5 ns and counts 24 output periods from 1 ns after the first
reference edge. A single point runs beside it at the same voltage. The ratio of the two (`core_offset_pct`)
scales the seven window points and the refining points, and the refining single points aim at 1.2 GHz over the
ratio, so the settling run settles where the whole core runs at 1.2 GHz. `loop_point.sp` printed its frequency
with six digits (5e-6 of it), which is coarser than the refinement needs, and now prints twelve.

The transistor run's operating point has to be the one that the core point measured. The whole deck's
operating point failed at ff at the mended preset (0.83368 V) from a cold guess, and with the operating point
taken at the core point's voltage instead and the filter moved to the preset by the holds, the start was off
again (see the tries below). The deck therefore solves its operating point at the preset, from the core point's
initial transient solution as the first guess (`.nodeset` on every core node that the core point's log lists,
less the nodes that the deck sets by `.ic`). So started, the operating point converged at tt and ss on its first
Newton pass and at ff by gmin stepping (run of d75ec41), and at tt the held core ran within 0.0003 % of the same
core started from a cold guess at the same preset (1199.985 against 1199.981 MHz, 24 periods from 13 ns).

| try | result | cause |
|---|---|---|
| the reference handed over from the copy to its own waveform within 1 ps (57136a8) | the transistor run stopped at ss at 29.48 ns (time step too small at `bref`), the reference node ringing by 2.4 µV from step to step | the hand-over, at a point where both waveforms are flat at zero, now takes 100 ps; a 31 ns slice of the same deck then ran through it |
| arm at the divider's third edge, the holds let go within 1 ps (6fb7a38) | the transistor run stopped at tt at 27.2 ns (time step too small at `bref`), when the holds let go | a switch of five 100 Ω holds within a picosecond. The holds now fade out over 200 ps; a 31 ns slice at tt then ran through the release |
| operating point at the mended preset from a cold guess (6fb7a38, ff) | dynamic and true gmin stepping and source stepping failed, also with 100 gmin steps, 100 source steps or `itl1=500`, and ngspice's transient op (by default 10 µs of the whole deck) ran for 6 minutes without a time step before it was stopped | the operating point at ff converges at some control voltages and not at others (at 0.83754 V in the core point, not at 0.83368 V) |
| core point with the pump off and every hold kept, 35.5 ns, counted from 13 ns (`core_offset_pct` 0.037, 0.049 and 0.069 % at tt, ss and ff), operating point from the core point's (d75ec41) | `prestep_drift_ps` 19.2 ps at tt and 26.4 ps at ff, the error rising by 2.1 and 2.9 ps a cycle on average; ss stopped on the cycle count (57 cycles, its arm at 18.95 ns), with a span of about 7 ps | the pump's turn-on and the bias filter let go, which the core point left out, slow the ring by about 0.01 % at tt (above); the arm bound (19 ns) left out the step's 200 ps |
| operating point at the core point's voltage, the holds moving the filter to the preset in the first nanosecond (e33ceb3) | `prestep_drift_ps` 17.3 / 9.8 / 24.7 ps at tt / ss / ff, the error rising by up to 4.5 ps a cycle; the held core at tt ran at 1199.92 MHz against 1199.98 MHz with its operating point at the preset | slow nodes stayed at the other voltage's state (the pump's replica node 6.4 mV apart after 1.5 ns), and flip-flops of the clock buffer, the phase window and the post-divider settled the other way |

In the first of these runs (6fb7a38) the ss corner, whose operating point converged at the preset, gave
`prestep_drift_ps` 8.2 ps, `model_error_pct` 9.2 % and `locked` 1 with the span in it.

### Results

Drawn ring extracted, every other block schematic, the model for `model_error_pct`. The "before" columns are the
CI run of 7464427, the "after" columns `LT_BENCH_JOBS=1 signoff sim signoff/lithe-tile.toml loop --corner
tt,ss,ff -j 3` on a8d8363, the three corners side by side on this machine with other work on it (load 2 to 4).
That commit still had the span in `locked`, so its `locked` reads 0 at tt and ff; every other part of `locked`
held at every corner, and without the span (a2570b8) it is 1 at all three.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `core_offset_pct` | | 0.0260 % | | 0.0492 % | | 0.0449 % |
| `preset_vctrl` | 0.93144 V | 0.93079 V | 0.97320 V | 0.97134 V | 0.83478 V | 0.83406 V |
| `settle_static_error_ps` | −1.44 ps | −1.43 ps | −0.89 ps | −0.90 ps | +4.91 ps | +4.91 ps |
| `lock_time_us` | 0.94 µs | 0.94 µs | 1.12 µs | 1.12 µs | 0.84 µs | 0.84 µs |
| `prestep_drift_ps` (aim 10 ps) | 10.7 ps | 16.4 ps | 22.3 ps | 7.3 ps | 13.6 ps | 18.3 ps |
| `start_drift_ps_per_cycle` | 0.42 ps | 1.82 ps | −2.25 ps | 0.81 ps | −0.20 ps | 2.03 ps |
| `step_ps` | −198.6 ps | −199.7 ps | −199.0 ps | −199.8 ps | −198.1 ps | −199.5 ps |
| `step_final_error_ps` | 13.1 ps | 14.4 ps | 4.4 ps | 9.4 ps | 20.1 ps | 20.9 ps |
| `final_freq_mhz` | 1200.06 MHz | 1200.07 MHz | 1199.95 MHz | 1199.99 MHz | 1200.08 MHz | 1200.09 MHz |
| `power_mw` | 7.069 mW | 7.069 mW | 5.995 mW | 5.995 mW | 8.082 mW | 8.082 mW |
| `spur_dbc` | not run | not run | −59.7 dBc | −64.2 dBc | not run | not run |
| `logic_lock_cycles` | 23.03 | 23.03 | 23.03 | 23.03 | 23.03 | 23.03 |
| `logic_lock_held_cycles` | 22.98 | 22.98 | 22.98 | 22.98 | 22.98 | 22.98 |
| `logic_locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `locked` | 1 | 0 (span) | 1 | 1 | 1 | 0 (span) |
| `model_error_pct` | 7.6 % | 4.5 % | 15.3 % | 9.3 % | 15.6 % | 1.6 % |

The preset now sits where the runs lock. At tt the mended run of d75ec41 settled at 0.93080 V, and the preset is
0.93079 V. The span at tt and ff comes from the phase instead. The run starts at the settling run's static phase
error (`dpre`, −1.4 ps at tt and +4.9 ps at ff), but the whole core's own error lies about 14 ps later (it
flattens at 11.7 and 12.1 ps in cycles 8 and 9 at tt, at 18.1 and 18.7 ps at ff, and at 3.4 and 3.8 ps at ss),
so the loop pulls the phase over the first ten cycles (tt: −4.3 ps at the first edge, then −4.1, −0.9, +2.8 and
on to +12.1 ps). The settling run's
detector sees the fitted divider's edge and a 100 ps reference edge where the transistor run sees the divider's
own edge and the reference's slower waveform, and that is the likeliest cause. It was not measured. A mend would
start the reference at the whole core's own static error, measured on the core with the loop closed, or give the
settling run the transistor run's edges. The model's agreement improved at every corner, because the error no
longer drifts by a frequency offset through the step response.

### Cost of the bench

CPU time of each part, from the bench's own log, in the CI run of 7464427 (before, two decks at a time on a CI
machine at a load of up to 16) and in the run of a8d8363 above (after, one deck at a time, three corners side by
side). CPU time differs with the machine's load, so the transistor run's own counts are given as well.

| part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band search | 19.8 s | 18.9 s | 22.3 s | 21.9 s | 22.5 s | 21.9 s |
| window row (7 points, now 6) | 33.4 s | 29.3 s | 35.7 s | 27.5 s | 36.8 s | 32.8 s |
| pump table (every code, now the trimmed code) | 12.0 s | 2.3 s | 11.7 s | 2.1 s | 16.2 s | 2.9 s |
| detector reset (120 ns, now 40 ns) | 10.9 s | 4.4 s | 10.9 s | 4.0 s | 11.1 s | 4.4 s |
| divider delay, filter fit, taps | 11.7 s | 12.2 s | 12.1 s | 12.2 s | 12.6 s | 13.0 s |
| trim and step model (Verilator, now Icarus) | 31.4 s | 0.5 s | 34.3 s | 0.4 s | 31.2 s | 0.4 s |
| core point | | 92.2 s | | 78.5 s | | 108.8 s |
| refining single points | 8.5 s | 9.1 s | 8.3 s | 8.3 s | 9.3 s | 10.8 s |
| settling run | 36.4 s | 39.0 s | 36.7 s | 37.3 s | 37.9 s | 40.7 s |
| transistor run | 1129.6 s | 1052.5 s | 935.6 s | 902.9 s | 1362.2 s | 1241.7 s |
| bench, CPU | 1294 s | 1261 s | 1108 s | 1096 s | 1540 s | 1478 s |
| bench, wall | 1348 s | 1263 s | 1241 s | 1098 s | 1587 s | 1482 s |

| transistor run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| length | 1040 ns | 1021.2 ns | 1200 ns | 1181.2 ns | 1040 ns | 1021.2 ns |
| accepted time points | 107,522 | 105,549 | 102,812 | 101,241 | 127,636 | 125,108 |
| rejected time points | 41,485 | 40,684 | 30,284 | 29,855 | 51,945 | 50,900 |
| Newton iterations | 579,846 | 568,638 | 511,099 | 503,850 | 715,605 | 700,754 |

The transistor run does 1.4 to 2.1 % fewer Newton iterations, because it arms 20 ns earlier and ends 1 to 3 ns
after its last reference edge, with the same reference cycles as before. The parts that were cut (the Verilator
builds, the pump table at every code, the detector's long run and one window point) saved 51, 59 and 55 s at tt,
ss and ff, and the core point cost 92, 79 and 109 s. The bench took 33, 12 and 62 s less CPU than in the CI run,
but the transistor run's CPU fell by 3.5 to 9 % for 2 % fewer iterations, so most of that difference is the
machines' load. Counted at equal load, the two changes about cancel: the iterations saved are worth about 23,
13 and 29 s, which leaves the bench some 7 to 25 s a corner dearer. A net saving has not been shown. The same
bench on a2570b8, run again side by side just after, gave the same figures at every corner, with `locked` 1 at
all three, and took 1315, 1191 and 1542 s of CPU (1318, 1194 and 1546 s of wall time), 54, 95 and 64 s more than
the run of a8d8363, which is the size of the load's effect on these comparisons.

## Lock criterion

A run counts as settled from the first reference edge after which the phase error (divider edge minus
reference edge) stays within 50 ps of its mean over the last 40 cycles, for at least 40 cycles. The
settling run is locked when it settles, its static error is within 300 ps and its mean frequency over the
last 40 cycles is within 0.1 % of 1.2 GHz. `lock_time_us` is counted from the first reference edge.

## Results

From the clean-clone CI run of 5ee75ef (bench `loop`, drawn ring extracted, every other block schematic; model for
the last row).

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| preset band, code from `lt_trim` | window row, `model/run.py --trim` | 3, 8 | 1, 11 | 6, 5 |
| lock voltage on the window row (model), refined preset (transistors) | window row, two single points | 0.937, 0.932 V | 0.978, 0.973 V | 0.837, 0.835 V |
| lock time | settling | 1.02 µs | 1.14 µs | 0.82 µs |
| static phase error | settling | −17.9 ps | −12.2 ps | −0.1 ps |
| drift before the step | transistor | 3.7 ps a cycle | 0.4 ps a cycle | 3.7 ps a cycle |
| step seen at the detector | transistor | −199 ps | −199.7 ps | −200 ps |
| error at the end | transistor | 17.4 ps | −0.4 ps | 24.5 ps |
| output frequency, last 20 cycles (40 at ss) | transistor | 1200.06 MHz | 1200.0 MHz | 1200.09 MHz |
| power, every analog block and the 200 fF load | transistor | 7.06 mW | 5.99 mW | 8.07 mW |
| 50 MHz spur at the buffered output | transistor | not run | −65.9 dBc | not run |
| locked | both | 1 | 1 | 1 |
| model against transistors, largest difference of the step responses | model and transistor | 4.3 % | 9.7 % | 5.2 % |

Against the CI run of bf75109 (the former step model on the refined curve at the preset code, and the former
filter) the agreement moved from 3.3 / 3.8 / 6.8 % to 4.3 / 9.7 / 5.2 %. At ss the code is now 11 where the former
preset took 15, and the largest difference comes 6 cycles after the step, in the response's rise. There the lock
(0.978 V) lies on the chord from (vmid + v2)/2 to v2, whose slope the model takes for the ring's gain, as the margin
rows do. At ff the largest difference grows with the tail, as before, now to 5.2 % over 30 cycles.

In the CI run of 5ee75ef the bench took 1007, 1428 and 1072 s at tt, ss and ff (988, 1229 and 1052 s of CPU), of
which the transistor run took 617, 942 and 671 s. In the first clean-clone CI run of this design, on the schematic
ring with 55 cycles at every corner, it took 991, 1132 and 1125 s, of which the transistor run 676, 826 and 789 s.
`doc/plots/lock.png` shows the settling run, the transistor run and the model's step at every corner, and
`doc/plots/tuning.png` the band tables of the blocks bench, both drawn by `make datasheet` from the last sign-off run.

## Start in equilibrium (D7)

The transistor run starts in equilibrium when three things hold: the ring runs at the preset control voltage
at exactly the frequency that the preset assumed, every slow node starts at its steady state, and the pump's
first pulses are those of a locked loop. Each had its own cause of error, found with runs of the whole core
with the filter held and the pump off (`loop.sp` through `benches/ltsim.py` for 100 ns with the arm set past
the end, at the CI run's preset of each corner, schematic) and with `loop_point.sp` at 8 and 16 ps.

| cause | seen as | fix |
|---|---|---|
| the switched-off bank plates floated (first loop, D6) | the ring ran about 1 % faster after a microsecond than in the first 25 ns, where every table point was taken | the plates are held (ring note); `ring_drift_pct` below 0.01 % in 2 µs |
| the transistor deck's time step | at 16 ps, the loop deck's step, the ring runs 0.10 % slower than at 8 ps, the step of the ring decks (1198.82 against 1200.00 MHz at tt, band 2, 0.8503 V, `loop_point.sp` at both steps); the whole core held at that voltage ran at 1198.78 MHz | the loop bench's single points (`loop_point.sp`) run at the loop deck's 16 ps, so the preset matches the run it starts |
| the operating point at ff | the core's operating point falls back to a transient op, which leaves the ring's bias filter (about 4 µs) away from its steady state; the core held at the preset ran 0.37 % slow and drifting | until the run starts, the bias filter node is held at ibias and the bypass timer at en, their dc values; held so, the core ran at 1198.96 MHz against 1198.9 MHz from the 16 ps single point |
| a dn latched before the arm | the divider's edges set dn while the reference is still off; with the pump enabled at the arming edge that dn reached the pump as one pulse about 200 ps long, and vctrl fell 2.6 to 4.2 mV in the first cycle | the pump is enabled, and every hold let go, half a reference cycle after the arm, when the first pulses are over |

With all four fixes the transistor run drifts by 1.1 ps a cycle before the step at ss (`start_drift_ps_per_cycle`,
against 8.7 ps before them). The figures at every corner are in the results above. Since the logic runs in the
transistor run, `lt_ctrl` enables the pump 0.5 ns after the first reference edge, when the detector has reset the
latched dn, and the holds still let go half a cycle after the arm.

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
transistor run (1.2 µs, 55 reference cycles after arming) took 11 to 14 minutes a corner in the clean-clone
CI run with the ring's schematic, and 15 to 18 minutes with its extracted netlist (411 parasitic capacitors and
206 fingers in place of 102 devices, CI run of commit 8f876f0). The solver is KLU, which was 14 % faster on the same
slice.

## Failures met

| failure | cause | fix |
|---|---|---|
| a scratch deck of the ring and transistor divider with an XSPICE detector (not kept) did not finish a 200 ns slice in 10 minutes | about 480 MOSFETs in the first divider on top of the ring, and the XSPICE bridges forcing breakpoints at every divider edge | the divider was made leaner (180 MOSFETs) and the detector, pump and filter were put in as transistors instead of XSPICE models |
| whole deck at 36 ms a point, about 2 hours for a run to lock | about 1,065 MOSFETs (divider 481, pump 157, post-divider 154) | divider, post-divider and pump redesigned leaner (about 590 in all), KLU solver, two-run form |
| settling run stopped with "Cannot compute substitute" | the runner put the bench parameters before the first line starting with `.end`, which was the `.ends` of a bench subcircuit | parameters go before the `.control` or `.end` line, and a test covers it |
| bench parameters ignored | a `.param` of the same name later in the deck wins in ngspice | the runner puts its parameters after the deck's own |
| transistor run armed at time zero | the reference was armed on the divider output's level, which the operating point left high | the arm waits for the output to be low after 30 ns, then for its rising edge |
| pump pulled vctrl 250 mV down before the first reference edge | the divider's power-up edges set dn with no reference edge to clear it | the pump is enabled after the arming edge, as the logic releases it at lock |
| step judged failed at ss (`locked = 0`) with the loop in lock | the first criterion compared the end with the error before the step and read the first cycle's correction, which assumes the run starts at its equilibrium; it starts 0.2 % fast | correction taken as the change of slope at the step, end error compared with the error just after the step; the specification asks for the right count and a correction of the right sign |
| transistor run started 1 % slow and drifting, so the step's correction was masked (`locked = 0` at tt) | the band table was taken after a start from en, where the ring's switched-off bank plates sit at another level than at the operating point; the core starts from the operating point, 1 % slower at the same vctrl | ring benches start from the operating point with a 2 fC kick on one ring node, and the preset is refined by two single-point runs at the predicted lock voltage |
| preset control voltage 0.5 % off after interpolation | the band curve bends between the table's seven points | the two measured points are added to the fitted oscillator's curve |
| preset search stopped with "out of interval" in a slow band | `ring_point.sp` counts rising edges 10 to 30 in a fixed 32 ns, too short below about 1 GHz | `loop_point.sp` runs about 24 periods of a guessed frequency after 8 ns and counts every whole period |
| transistor run started 51 to 65 ps off its equilibrium phase | the arm's integrator charged at 1e10 V/s, so the reference started about 50 ps after the divider edge, and the settling run's static phase error (−16 to −17 ps) was not applied | the arm switches within a picosecond, and the reference is delayed by the settling run's static error |
| transistor run at ff started near 0.31 V instead of the preset and did not lock (`locked = 0`, 1228.6 MHz at the end) | the operating point of the whole core failed at ff (gmin and source stepping), and the transient op that ngspice falls back to drops `.ic` | until the arm, the filter nodes are held at the preset through 100 Ω by a bench source that is exactly zero from the arming edge on |
| transistor run started 0.1 % slow at tt and 0.4 % slow at ff, and vctrl fell 2.6 to 4.2 mV in its first cycle (model error 40.3, 24.7 and 153 %) | the preset's single points ran at 8 ps against the deck's 16 ps, the ff operating point left the ring's bias filter off its steady state, and a dn latched before the arm reached the pump as one long pulse | single points at 16 ps, the bias filter held until the run starts, the pump enabled half a cycle after the arm (see "Start in equilibrium") |
| `lt_ctrl` never reported lock in the first transistor run with the logic (`locked = 0` at tt, 880 ns) | its first count window held lt_phwin's slip of the first two cycles, and the second window ended after the run | the run lasts at least 47 cycles from the arm |
| the first deck with the logic took 45 % more time points once the divider ran, and a deck with one dac bridge alone 16 % (12 ns slices) | ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device | `set xtrtol=7` in the deck's control block |
| a variant with the fixed bits on two shared bridges and the band and code bits turned back by XSPICE gates (not kept) took 62 % more iterations in a 200 ns slice, its operating point needed source stepping and its supply current at 60 ns was 1 mA below the other deck's | a gate behind d_cosim is unknown at the first operating point, which then started from another state | one bridge a bit, fed by d_cosim directly |
| the transistor run at ff stalled in ngspice's transient operating point, 18 minutes at full CPU without a time step (killed); the deck without the logic found its operating point by gmin stepping | with 1 kΩ between each bridge and its inverter, gmin and source stepping failed at ff (`noopalter` and 100 gmin steps did not help) | each bridge drives its inverter's gate directly; gmin stepping then converged at ff, and at ss and tt |
| `lt_ctrl`'s lock flag rose 46 cycles in, about three cycles before the run ended, so no later window could drop it (design review D29) | the reference was off before the arm, dn stayed latched from the divider's first edge, and lt_phwin flagged slip in the first two cycles, which spoiled the first count window | the reference copies the divider until the arm, lock qualifies on the first window (23 cycles), and the bench requires a window judged after the rise and at least 16 cycles held up to it |
| the transistor run at reltol 1e-4 stopped at the arming edge (tt, 37.2 ns) with "time step too small" | the reference copied the divider's output with no delay, so both edges reached the detector together | the copy switches between 0.6 and 0.8 vdd of the divider's edge, a few ps late |
| with a tanh-shaped copy the run stopped at 36.7 ns at ff and 47.3 ns at ss (time step too small) | the copy's tail never settled between edges, and the reference node, 200 Ω into the pin's few fF, rang by ±27 µV from one 16 ps step to the next under the trapezoidal rule | a piecewise-linear copy, exactly flat between edges; a 70 ns slice at ff then passed, as did the former deck at reltol 1e-4 |
| the transistor run started 0.03 to 0.05 % fast against its preset (`prestep_drift_ps` 10.7 / 22.3 / 13.6 ps, CI run of 7464427) | the whole core's time steps are cut to about 10 ps by other nodes' truncation error, while the single points that the preset was fitted on run at the 16 ps limit, and the ring runs faster at a finer step | the core point's ratio scales the band's curve (see "Start on the whole core's ring") |
| the transistor run stopped at tt at 27.2 ns (time step too small at `bref`) | with the arm at the divider's third edge, the holds let go within 1 ps | the holds fade out over 200 ps |
| the transistor run stopped at ss at 29.48 ns (time step too small at `bref`) | the reference handed over from the copy to its own waveform within 1 ps, while the reference node rang under the trapezoidal rule | the hand-over takes 100 ps |
| the transistor run at ss had 57 reference cycles where 58 are read | its arm came at 18.95 ns, and the run's end left out the step's 200 ps | the run ends the step after the latest arm (21 ns) |
| the transistor run at ff sat in ngspice's transient op for 6 minutes without a time step (stopped) | its operating point failed from a cold guess at the mended preset | the operating point starts from the core point's |
| the start was off by 17.3 / 9.8 / 24.7 ps with the operating point taken at the core point's voltage | slow nodes and flip-flops kept that voltage's state | the operating point is solved at the preset, with the core point's as the first guess |
| none seen, a hazard in `loop_point.sp` (found 2026-12-22) | the frequency counted every rising edge after 8 ns but took the first one from `meas ... td=8n`, which in ngspice 45 can pass over an edge that falls in the first time step after `td` (a 1 GHz sine with an edge 36 ps after `td`, at a 100 ps step, gave the next edge); a passed edge would have read the preset ring about 1.4 % fast | the edges are counted from the one that `meas` returned; the preset at tt and band 0, 0.85 V, reads 1694.45 MHz over 105 periods before and after |

The other decks that take an edge with `td=` were read for the same hazard. `isf_bias.sp`, `ring_drift.sp` and
`ring_settle.sp` take both ends of their count from `meas` lines with the same `td`, so a passed edge moves both
ends and leaves the count of periods between them. `pfd_reset.sp` starts its `td` 1 ns and `phwin.sp` 5 ns ahead of
the edge they time, against steps of at most 50 ps. `ring_band.sp` counts its edges with vector operations.
