# lt_ctrl: control logic

lt_ctrl runs the tile PLL from its registers. It starts the analog core, searches the band, measures the
ring's gain and sets the pump code, qualifies lock, retunes on a new target and watches the output
frequency. Everything runs on clk_ref (the 50 MHz reference) except the two ring counters, which run on
ring16 (the ring divided by 16 in lt_presc16) and cross into clk_ref by handshake. It is synthesisable
SystemVerilog in `rtl/`, one module a file.

| module | role |
|---|---|
| lt_ctrl | top: wiring, output registers |
| lt_regs | APB register block |
| lt_seq | start-up sequencer, request handling, gating |
| lt_search | binary band search, gain counts, pump code |
| lt_lock | lock qualification, loss of lock, blanking after a retune |
| lt_dvfs | in-band or cross-band decision for a new target, N and P sequencing |
| lt_mon | frequency monitor |
| lt_sync | two-flop synchroniser and the ring16 counter with its handshake |

## Ports

| port | dir | width | description |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference, the clock of every register outside the counters |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously to clk_ref |
| psel, penable, pwrite | in | 1 | APB control |
| paddr | in | 8 | APB byte address |
| pwdata | in | 32 | APB write data |
| prdata | out | 32 | APB read data |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | 1 on a refused write (see TARGET) |
| irq | out | 1 | any sticky status flag set while its enable bit in IRQ_EN is set |
| ring16 | in | 1 | ring / 16 from lt_presc16, asynchronous to clk_ref |
| guard_lo, guard_hi | in | 1 | lt_vwin: vctrl below v1, above v2 (asynchronous, synchronised inside) |
| edge_lo, edge_hi | in | 1 | lt_vwin: vctrl below vlo, above vhi (asynchronous, synchronised inside) |
| slip | in | 1 | lt_phwin: up or dn was high for more than about 1 ns in the last reference cycle |
| en | out | 1 | bias and ring enable |
| frc_en | out | 1 | force vctrl and the filter's C2 node to frc_v |
| frc_sel | out | 2 | force tap: 00 vmid, 01 v1, 10 v2, 11 vlo |
| cp_en | out | 1 | charge pump enable |
| band | out | 4 | ring band, 0 fastest |
| code | out | 4 | pump current code, Icp = code × 5 µA |
| p, ext | out | 4, 1 | divider word: N = 8 + p[2:0] with ext = 0 (N = 12..15), N = 16 + p with ext = 1 (N = 16..24) |
| sel | out | 2 | post-divider: 00 ÷1, 01 ÷2, 10 ÷4 |
| gate | out | 1 | 1 lets the clock through lt_clkbuf |
| clr | out | 1 | 1 holds lt_postdiv and lt_clkbuf low |

Every output to the analog core comes straight from a flop clocked on the rising edge of clk_ref, so p and
ext settle within 6 ns of that edge and lt_mmd's capture, half a reference period later, never sees them
move.

## Registers

APB, 32-bit, byte addresses, no wait states. Reserved bits read 0. Sticky flags are cleared by writing 1.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] enable (rising: cold start; falling: power down), [1] reband_mask, [2] mon_en |
| 0x04 | TARGET | rw | [4:0] n (12..24), [10:8] p (1, 2 or 4). One write is one request. |
| 0x08 | STATUS | ro / w1c | [0] locked, [1] busy, [8] err_range, [9] cal_fail, [10] no_band, [11] reband, [12] lock_lost, [13] mon_flag |
| 0x0C | IRQ_EN | rw | [13:8] enables of the sticky flags, same positions as STATUS |
| 0x10 | STATE | ro | [3:0] band, [7:4] code, [12:8] n in use, [18:16] p in use, [27:24] sequencer state |
| 0x14 | OVERRIDE | rw | [3:0] band, [8] override: the search is skipped and this band is used (diagnostic) |
| 0x18 | MON | ro | [15:0] last window count of ring16 over 1024 reference cycles, [31:16] output frequency as count × 16 / P |
| 0x1C | MON_CFG | rw | [7:0] flag threshold in 1/4096 of the expected count (default 20, 0.49 %) |
| 0x20 | CAL_MID | ro | [15:0] ring16 count at vmid over 128 reference cycles |
| 0x24 | CAL_GAIN | ro | [15:0] count at v1, [31:16] count at v2, each over 192 reference cycles |
| 0x28 | TRIM | rw | [11:0] gain constant A in units of 1/256 (code = round(A · T / S), see below) |

A write to TARGET with n outside 12..24 or p not 1, 2 or 4 is refused: the register keeps its value,
pslverr is 1 for that transfer, err_range is set and nothing else changes.
