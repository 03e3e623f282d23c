# The logic's flow

`flow/run.py` takes `lt_ctrl` (every `rtl/lt_*.sv`, read by Yosys's built-in slang frontend) through the
stock OpenROAD-flow-scripts on sky130hd, from `$FLOW_HOME`, with `flow/config.mk` and the constraints in
`flow/lt_ctrl.sdc`. Antennas are repaired with diodes and a ratio margin of 50 % after global routing
(`flow/grt_antennas.tcl`) and, where a net still violates, after detailed routing (`flow/drt_antennas.tcl`).
It then times the routed design at the slow and fast libraries, checks the final GDS
with the kit's KLayout deck, compares Magic's extraction with the flow's netlist in Netgen, counts antenna
violations and reports the power at the 1.2 GHz operating point. `make flow` runs it outside signoff with
its work under `build/flow/`, and `signoff sim signoff/lithe-tile.toml flow` runs it as the bench `flow`,
which has no corners.

| figure | row | read from |
|---|---|---|
| `setup_slack_ns` | flow_setup | OpenSTA in openroad on `6_final.odb` with the flow's `6_final.spef`, worst of the two libraries |
| `hold_slack_ns` | flow_hold | the same run |
| `drc_errors` | flow_drc | KLayout with `sky130A_mr.drc` (front end, back end and grid) on the final GDS |
| `lvs_errors` | flow_lvs | Netgen with the kit's setup, Magic's extraction of the final GDS against the flow's netlist |
| `antenna_violations` | flow_antenna | `check_antennas` on `6_final.odb` (violating nets) |
| `power_mw` | logic_power | `report_power` at typical with the activity of the workload below |
| `area_um2` | none | cell area of `6_final.odb` without fill and tap cells |

The power workload is the model's case `monitor` (`model/tb_cases.sv` on `tests/cases/tables_tt`, run in
Icarus): a cold start with the monitor on to lock at N = 24 and P = 1, so the ring runs at 1.2 GHz and
ring16 at 75 MHz. lt_ctrl is dumped from 2 µs after its first lock for two monitor windows (40.96 µs),
while the monitor counts and the lock detector holds lock. The dump is taken on the RTL and mapped onto the
flip-flop outputs and ports of the routed netlist (`flow/vcd_pins.py`). OpenSTA propagates the activity
through the gates between them.

Any tool that fails, a missing file or a report that cannot be read ends the bench with a message and a
non-zero exit.

## Cost

`/usr/bin/time -v signoff sim signoff/lithe-tile.toml flow` was run twice with these settings on this
8-core machine beside other work. The same work took 869 CPU-s and 514 s of wall time at a one-minute load
of 2 to 6, and 1,055 CPU-s and 627 s at a load of 5 to 6.5. The former settings took 1,232 CPU-s and
697 s at a load of 2 to 3.5, and 1,334 CPU-s and 759 s at a load of 4 to 7.5. Detailed routing takes most of the time (560 to 690 CPU-s in
one pass), global routing about 100 CPU-s (two thirds of it pin access), the other steps of the stock flow
about 90, and the timing, DRC, LVS, antenna and power checks after it with the activity run about 120.
This is over the aim of a tenth of the reference CI's CPU time (about 12 CPU-minutes), and is listed as
`flow-budget` in `signoff/pending`. The attempts are in the flow's design note, section CPU time.
