# The logic's flow: lt_ctrl on sky130hd

`lt_ctrl` is placed and routed by the stock OpenROAD-flow-scripts on sky130hd (`flow/config.mk`), and the
bench `flow` (`flow/run.py`) judges the result. This note gives the floorplan and constraints with their
reasons, what each figure is read from, and what failed on the way.

## Floorplan

The block is synthesised flat from every `rtl/lt_*.sv` with Yosys's slang frontend and `SYNTH_ARGS =
-noabc`. The option leaves out only the generic ABC pass inside Yosys's `synth`, which runs after the
adders have been mapped to Kogge-Stone carry logic. The flow's own ABC mapping onto sky130_fd_sc_hd still
runs. With the generic pass, the ring16 counters' carry became ripple chains of half adders and the setup
slack fell from 1.25 ns to 0.34 ns, for 5 % fewer cells, 2.5 % less power and no less routing time
(attempt 1 under CPU time), so the pass stays off.

The core is sized for 40 % utilisation, with a placement density of 0.6 and one free site on each side of
every cell. Global routing keeps 90 % of met1 free (a layer adjustment of 0.9 on met1 and the stock 0.2
above it), so that met1 serves mostly pin access. Antennas are repaired with diodes alone and a ratio
margin of 50 % after global routing (`flow/grt_antennas.tcl`), in place of the flow's repair there, which
also uses jumpers. After detailed routing, a net that still violates gets diodes the same way and the
router runs again (`flow/drt_antennas.tcl`), in place of the flow's repair without a margin. Timing is
repaired at the slow and fast libraries (`CORNERS = slow fast`) with a hold margin of 0.1 ns. The repair
after the clock tree reads the design's own constraints again with the clock tree marked as built
(`flow/post_cts.tcl`), because the flow has unset `SDC_FILE` by that step. The only seed is `OR_SEED = 1`,
and the flow runs on two threads.

None of these settings stands in the way of gating the logic's clocks in lock with the kit's
integrated clock-gating cells (sky130_fd_sc_hd__dlclkp), which the flow does not mark as don't-use.

## Libraries

| corner | Liberty of sky130_fd_sc_hd | used for |
|---|---|---|
| slow | ss, 100 °C, 1.60 V | setup, hold, repair |
| fast | ff, −40 °C, 1.95 V | setup, hold, repair |
| typical | tt, 25 °C, 1.80 V | power |

The kit has no sky130_fd_sc_hd library at the specification's slow corner (1.71 V, 125 °C) nor at its fast
corner (1.89 V, −40 °C). The slow library is taken at a lower supply and the fast one at a higher supply
than the specification's, which brackets both on supply. At 100 °C against 125 °C the slow library is not
the hotter of the two, and the 5 % derate is the only allowance for that difference.

## Constraints

`flow/lt_ctrl.sdc` is read at every step of the flow and again by the bench. It has two clocks. clk_ref
runs at 50 MHz. ring16 is the ring divided by 16, and its clock is set at 160 MHz (6.25 ns), because the
drawn ring's highest frequency at ff was 2503.6 MHz in the project's last CI run, which is 156.5 MHz after
the prescaler, rounded up. Every delay is derated by 5 % (0.95 early, 1.05 late) at both libraries.

The APB inputs and rst_n arrive 30 % of a clk_ref period after its edge, and prdata, pready, pslverr and irq
must leave 30 % before the next one. The outputs to lt_core (en, frc_en, frc_sel, cp_en, band, code, p, ext,
sel, gate and clr) must settle within 6 ns of clk_ref's rising edge, because lt_mmd captures p and ext half
a reference period later. Every output drives 20 fF.

The two clocks are not declared asynchronous as a whole, because one crossing is a bus. Every path
between them is named by an exception, each with its reason in the SDC. Any other path between the clocks
would be timed against the closest pair of edges (1.25 ns) and would show as a setup miss.

| crossing (in u_count and u_mon.u_count) | kind | constraint |
|---|---|---|
| window (clk_ref) to u_window_sync.meta (ring16) | two-flop synchroniser | max delay 6.25 ns, no hold check |
| window_last (ring16) to u_ack_sync.meta (clk_ref) | two-flop synchroniser | max delay 6.25 ns, no hold check |
| ring_hold (ring16) to count (clk_ref) | bus held stable by the handshake | max delay 20 ns, no hold check |
| rst_n to ring_rst (ring16) | reset synchroniser | false path |
| guard_lo, guard_hi, edge_lo, edge_hi, slip to u_sync.meta (clk_ref) | asynchronous inputs, two-flop synchroniser | false path |

ring_hold loads on the same ring16 edge as the fall of window_last, and count takes it only after that fall
has passed both stages of u_ack_sync, at least two clk_ref periods later. A bound of one clk_ref period on
the bus therefore leaves a full period of margin. Synthesis merges the two counters' reset synchronisers
into one pair of flip-flops, which is why ring_rst matches two cells. The SDC names leaf cells by the
register names that synthesis keeps (`u_count.ring_hold[3]$_DFFE_PN0P_`). The bench also enables recovery
and removal checks, and the five synchroniser inputs of u_sync are its only unconstrained endpoints.

## Figures

| figure | read from |
|---|---|
| setup_slack_ns, hold_slack_ns | OpenSTA in openroad (`flow/final.tcl`): `6_final.odb`, both libraries as corners, the SDC above, the flow's RCX extraction `6_final.spef`, worst slack over both corners |
| drc_errors | KLayout with the kit's `sky130A_mr.drc` (front end, back end, grid) on the final GDS, items in its report |
| lvs_errors | Magic extraction of the final GDS (devices only) against `write_verilog -include_pwr_gnd` of `6_final.odb`, compared by Netgen with the kit's setup; 0 for a unique match, otherwise the unmatched nets, devices and pins of the top cell |
| antenna_violations | `check_antennas` on `6_final.odb`, violating nets |
| power_mw | `report_power` at typical with `6_final.spef` and the workload's activity (`flow/power.tcl`) |
| area_um2 | cell area of `6_final.odb` without fill, tap and decap cells |

The final GDS carries the top cell's pins on datatype 16 alone. The DRC runs on a copy in which these pin
shapes are also drawn on datatype 20, because the metal of a pin must be drawn.

The power workload is the model's case `monitor` on `tests/cases/tables_tt`, run in Icarus with
`flow/activity.sv` beside the testbench: lt_ctrl is dumped from 2 µs after its first lock at N = 24 and P = 1
for two monitor windows (40.96 µs), with ring16 at 75 MHz. The dump is taken on the RTL. `flow/vcd_pins.py`
maps each dumped register bit onto the Q pin of the flip-flop that carries its name, and OpenSTA propagates
the activity through the gates. Flip-flops whose names synthesis changed (a re-encoded state register) keep
OpenSTA's default activity, and their number is printed.

## Results

Two runs of `signoff sim signoff/lithe-tile.toml flow` with the settings above (attempts 2 and 4 under CPU
time) gave the same figures, on the routed design with the flow's RCX extraction (the power at typical,
the slacks at the slow and fast libraries with the 5 % derate). The core is 342.7 µm by 340.0 µm and holds
5,582 cells other than fill and tap cells, 103 of them antenna diodes.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 1.2473 | flow_setup, at least 0 |
| hold_slack_ns | 0.1517 | flow_hold, at least 0 |
| drc_errors | 0 | flow_drc, at most 0 |
| lvs_errors | 0 (unique match) | flow_lvs, at most 0 |
| antenna_violations | 0 | flow_antenna, at most 0 |
| power_mw | 3.1524 | logic_power, at most 12 |
| area_um2 | 51,644.5 | none |

The worst setup path is the carry of u_mon.u_count.ring_count (bit 3 to bit 11) at the slow library. The
worst hold check is the removal check of ring_rst's release at u_mon.u_count.ring_hold at the fast library.
With the analog loop's 7.06 mW at tt (the loop bench's figure, not rerun here), the goal total_power_mw
comes to about 10.2 mW against its 12 mW. Of the logic's power, the clock network takes 51 % and the
flip-flops 46 %, which is what clock gating in lock will act on. 671 of the 680 flip-flops took their
activity from the dump, and the other 9 (u_search.job and u_trim.phase bits re-encoded by synthesis) kept
OpenSTA's default.

## CPU time

Detailed routing takes most of the bench's CPU time. In the run of the former settings (attempt 0 below),
the stock flow took 1,112 CPU-s: 95 in global routing (66 of them in pin access), 930 in detailed routing
and 87 in every other step together. The first detailed routing took 382 CPU-s (65 in pin access). The
flow's antenna repair after it then found 3 nets, inserted 3 diodes and routed again, with a new pin access
(72 CPU-s) and a last "stubborn tiles" iteration over the whole block that alone took 323 CPU-s. The checks
after the flow (timing, KLayout's DRC, Magic and Netgen, antennas, power) and the activity run took about
120 CPU-s, of which KLayout's DRC about 53 s on one thread, and were left as they are.

Every attempt was one run of `/usr/bin/time -v signoff sim signoff/lithe-tile.toml flow` on this 8-core
machine on 2026-12-22, with other work beside it. CPU is user plus system time of the whole command,
wall is its elapsed time, and the flow column is the stock flow's stages alone (the sum of their logs).
Every figure is from the routed design with the flow's RCX extraction.

| attempt | settings | load | CPU s | wall s | flow CPU s | detailed routing CPU s | routings | setup ns | hold ns | DRC, LVS, antennas | power mW | cells | area µm² |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | former settings (6c14da3) | 2 to 3.5 | 1,232 | 697 | 1,112 | 930 | 2 | 1.2479 | 0.1554 | 0, 0, 0 | 3.1523 | 5,483 | 51,397 |
| 1 | generic ABC pass on, diodes with a 30 % margin after global routing, the flow's repair after detailed routing | 2 to 3.5 | 1,050 | 599 | 928 | 747 | 3 | 0.3363 | 0.1400 | 0, 0, 0 | 3.0744 | 5,214 | 48,934 |
| 2 | -noabc, diodes with a 50 % margin after global and after detailed routing | 2 to 6 | 869 | 514 | 744 | 562 | 1 | 1.2473 | 0.1517 | 0, 0, 0 | 3.1524 | 5,582 | 51,644 |
| 3 | as 2, at 45 % utilisation (core 322.9 µm by 321.0 µm) | 4 to 6 | 1,015 | 605 | 877 | 667 | 2 | 1.1800 | 0.1848 | 0, 0, 0 | 3.1032 | 5,566 | 51,461 |
| 4 | as 2, again | 5 to 6.5 | 1,055 | 627 | 923 | 689 | 1 | 1.2473 | 0.1517 | 0, 0, 0 | 3.1524 | 5,582 | 51,644 |
| 5 | former settings, again, just after attempt 4 | 4 to 7.5 | 1,334 | 759 | 1,200 | 990 | 2 | 1.2479 | 0.1554 | 0, 0, 0 | 3.1523 | 5,483 | 51,397 |

Load is the machine's one-minute load average while the run went on, the bench's own two threads included.
Attempts 2 and 4 did exactly the same work (the same diodes, the same violations in every routing
iteration and the same figures), and attempt 4 took 21 % more CPU time at the higher load, as did attempt
5 against attempt 0 (8 %). CPU time on this machine therefore depends on what else runs, and only runs at
like load compare. At like load the settings above take 21 % less CPU time than the former ones (1,055
against 1,334 CPU-s, attempts 4 and 5) and 17 % less wall time (627 against 759 s).

Attempt 1 synthesised 4,881 cells (44,498 µm²) against 5,204 (47,153 µm²) with `-noabc`, and its first
detailed routing took as long as attempt 0's. Its diodes with a 30 % margin still left 2 nets for the
repair after detailed routing, and the flow's repair without a margin needed a second pass for one of them.
In attempt 2 the margin of 50 % put 103 diodes in after global routing and none was needed afterwards. At
45 % utilisation (attempt 3) every routing iteration took longer and one net still needed a repair, so the
core stays at 40 %. The power changes with the die by less than 2 %.

The flow's stages other than routing (synthesis to the clock tree, filling and the final report) take
about 90 CPU-s, and the checks after the flow about 120 to 130, so the aim of about 12 CPU-minutes leaves
about 500 CPU-s for global and detailed routing, against 650 in attempt 2 and 800 in attempt 4.

## Failures and fixes

Routing congestion on met1. With the stock layer adjustment of 0.2 on every layer and no cell padding, the
first pass of the detailed router left 3,426 violations, most of them met1 shorts, and the whole flow took
27.7 CPU-minutes (18.3 minutes of wall time with two threads). Fix: met1 is kept for pin access in global
routing, and one free site is left on each side of every cell. The first pass then left about 1,500.

Pin access. The router's pin access took 175 s of CPU time on one thread for 221 distinct cell placements,
and the flow runs it three times (global routing, detailed routing, and detailed routing again after the
antenna repair). With one free site on each side of every cell it took 56 s.

Reuse of access points. Detailed routing with `-no_pin_access`, on the access points that global routing
had found, routed cleanly once, but the flow's second detailed routing after the antenna repair then
crashed (signal 6), because the inserted diodes had no access points. Skipping that repair instead, with a
ratio margin of 30 in an extra repair after global routing, left 3 nets with antenna violations after
detailed routing. Both were dropped. The repair after detailed routing stays, with its second pin
access.

Antennas after detailed routing. The flow's repair after global routing used jumpers and judged nets by
the global route, and its repair after detailed routing had no margin, so nets that had passed once
violated after detailed routing, and each repair cost another routing pass (about 465 CPU-s in attempt 0,
above). A margin of 30 % with diodes alone still left 2 nets. Fix: diodes alone with a margin of 50 %
after global routing and after detailed routing, which needed no further pass in attempts 2 and 4 and one
in attempt 3.

Ripple carry from the generic ABC pass. With `-noabc` removed, the ring16 counters' carry became chains of
half adders and the setup slack fell to 0.34 ns. Fix: `-noabc` kept (see Floorplan).

Earlier CPU time. A layer adjustment of 0.99 on met1, 35 % utilisation and the extra antenna repair after global
routing left about as many violations after the first routing pass (1,379 against 1,527), and the last
pass over the whole block then took 3.0 to 3.8 CPU-minutes, so the flow alone took 13.8 CPU-minutes without and 19.8 with the second
detailed routing. The setting above took 16.0. Moving the lowest signal layer to met2 left 2,265 violations
in the first pass and was stopped.

Slack in seconds. `sta::worst_slack_cmd` returns seconds, so the first version printed 0.0000 for both
slacks. The bench scales it to nanoseconds and prints `report_worst_slack` beside it.

Magic's extraction. With parasitic extraction on, Magic wrote a 66 MB `.ext` and had not finished after
10 minutes. Devices alone (`extract no all`) take about 35 s.

Activity on a flat netlist. OpenSTA's `read_vcd` matches pins by their full name, so an RTL dump of the
hierarchy annotated only the 108 port pins of the flat netlist. The dump is now mapped onto the flip-flop
outputs by register name before it is read.
