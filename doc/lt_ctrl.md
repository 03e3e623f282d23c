# lt_ctrl: control logic

lt_ctrl runs the tile PLL from its registers. It starts the analog core, searches the band, measures the
ring's gain and sets the pump code, qualifies lock, retunes on a new target and watches the output
frequency. Everything runs on clk_ref (the 50 MHz reference) except the two ring counters, which run on
ring16 (the ring divided by 16 in lt_presc16) and cross into clk_ref by handshake. It is synthesisable
SystemVerilog in `rtl/`, one module a file.

| module | role |
|---|---|
| lt_ctrl | top: wiring, counter and arithmetic sharing, output registers |
| lt_regs | APB register block |
| lt_seq | start-up sequencer, request handling, gating, re-band |
| lt_search | binary band search, gain counts, calibration checks |
| lt_trim | predicted lock point, local slope and pump code (sequential arithmetic) |
| lt_lock | lock qualification, loss of lock, blanking after a retune |
| lt_dvfs | pending request, in-band or cross-band decision, N and P sequencing |
| lt_mon | frequency monitor, with its own ring16 counter |
| lt_count | ring16 counter with its count window and handshake |
| lt_sync | two-flop synchroniser |

The arithmetic was split out of lt_search into lt_trim because the in-band retune needs the same code
computation, and the ring16 counter was split out of lt_sync into lt_count because lt_ctrl and lt_mon
each hold one.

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
| pslverr | out | 1 | 1 on a refused write to TARGET or TRIM (see Registers) |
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
| sel | out | 2 | post-divider: 00 ÷1, 01 ÷2, 11 ÷4 |
| gate | out | 1 | 1 lets the clock through lt_clkbuf |
| clr | out | 1 | 1 holds lt_postdiv and lt_clkbuf low |

Every output to the analog core comes straight from a flop clocked on the rising edge of clk_ref, so p and
ext settle within 6 ns of that edge and lt_mmd's capture, half a reference period later, never sees them
move (R1). No output port was added. The tap vlo (frc_sel = 11) is never selected by the logic.

sel is a thermometer code because lt_postdiv retimes its two pins into the ring domain one latch each. A step
between ÷1 and ÷2 or between ÷2 and ÷4 moves one pin, and a step between ÷1 and ÷4 that the latches take
apart gives 01 or 10 for one ÷4 period, which divide by 2 and 4. The new ratio reaches the output 2 to 6
ring periods after the pins move.

## Registers

APB, 32-bit, byte addresses, no wait states. Reserved bits read 0. Sticky flags are cleared by writing 1.
All eight address bits are decoded, so an address that is not in the table below (0x2C and up, or one that
is not a multiple of 4) reads 0, and a write to it changes nothing, completes with pslverr low and sets no
flag. A write to a read-only register is ignored in the same way.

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
| 0x28 | TRIM | rw | [11:0] gain constant A in units of 1/256 (code = round(A · T / S), see below), 17 to 277 |

A write to TARGET with n outside 12..24 or p not 1, 2 or 4 is refused: the register keeps its value,
pslverr is 1 for that transfer, err_range is set and nothing else changes. A write to TRIM outside 17..277 is
refused in the same way. Over the ring's relative gain of 0.25 to 0.45 /V and the step h = 0.28 V between the
gain points, those bounds are the widest that keep round(A / ((K/f) h)) inside 1 to 15, so a trim that would
put the code outside 1 to 15 anywhere in that gain range is refused.

After reset CTRL, IRQ_EN and OVERRIDE read 0, TARGET reads n = 12 and p = 1, MON_CFG reads 20 and TRIM
reads 203. A flag raised in the same cycle as the write that clears it stays set. STATUS.busy is 1 while a
request is pending or being decided and while the sequencer is in any state other than off, locked or
halted. CAL_MID and CAL_GAIN hold the counts of the calibration in use, so a calibration that fails leaves
the last good counts in place. irq is registered, one cycle after the flag.

## Sequencer

lt_seq holds the state shown in STATE[27:24]. The calibration state is split by lt_search's phase.

| code | state | en | frc_en | cp_en | output |
|---|---|---|---|---|---|
| 0 | off | 0 | 0 | 0 | gated, clr = 1 |
| 1 | bias: wait for lt_bias | 1 | 0 | 0 | gated |
| 2 | force vmid and settle | 1 | 1 | 0 | gated |
| 3 | band search at vmid | 1 | 1 | 0 | gated |
| 4 | gain counts at v1 and v2, pump code | 1 | 1 | 0 | gated |
| 5 | released, acquiring lock | 1 | 0 | 1 | gated |
| 6 | locked | 1 | 0 | 1 | on |
| 7 | in-band retune, lock blanked | 1 | 0 | 1 | on, or held gated (see below) |
| 8 | halted after a failure | 1 | 0 | 0 | gated |
| 9 | closing the gate before a search or a halt | 1 | 0 | 1 | closing |
| 10 | powering down | 1 | 0 | 0 | closing |

A cold start begins when CTRL.enable is 1 in state 0. The target is taken from TARGET at that moment, and
again as the bias wait ends. The bias wait is 50 cycles. The search and the gain counts follow, the force is
then released and the pump enabled from v2, where the last gain count left vctrl. When lock qualifies, the
smaller P of the request is applied and the output is ungated.

The output is never gated and cleared in one step. On ungating clr falls first and gate rises 4 cycles
later, and on gating gate falls first and clr rises 4 cycles later, so that lt_clkbuf's retimed gate
always acts on a running post-divider. The output opens only in the locked state with no request pending
or being decided, and once open it stays open through an in-band retune.

Everything that moves the ring off the tile's target closes the gate first: a cross-band decision, a
re-band, a loss of lock in state 6 or 7, and a halt under the band override (D18). The sequencer then waits
in state 9 with the pump still on, and leaves it once gate has been low for a whole cycle. The cycles are
counted from the clk_ref edge on which lt_seq takes the decision, at the ports of lt_ctrl:

| event | cycle |
|---|---|
| gate falls | 2 |
| frc_en rises, with frc_sel at vmid | 4 |
| p and ext of a cross-band target change | 5 |
| band leaves the band in use (first trial band) | 5 + FORCE_CYCLES |

lt_search holds frc_sel at vmid while it is idle and on every start, so every search begins with the force
at vmid, never at the tap of the last gain count.

Clearing CTRL.enable powers the core down in order (D20): the calibration in progress is abandoned and the
pump and force are switched off, gate falls first, clr rises 4 cycles after gate, and en falls one cycle after
clr (state 10, then 0). A state that already has the output closed reaches state 0 in two cycles.

Cold-start phases, in reference cycles from the edge that writes CTRL.enable, as measured on the stimulus
bench (`rtl/tb/tb_ctrl.sv`) at N = 24 with FORCE_CYCLES = 50:

| phase | state | cycles | µs |
|---|---|---|---|
| bias | 1 | 50 | 1.00 |
| force vmid and settle | 2 | 50 | 1.00 |
| band search, 4 counts | 3 | 562 | 11.24 |
| v1 and v2 counts with their settling, pump code | 4 | 546 | 10.92 |
| release to lock qualified | 5 | 70 | 1.40 |
| total | | 1278 | 25.56 |

A search count takes about 140 cycles (4 cycles of band settling, the 128-cycle window and the handshake),
a gain count about 250 (the force settling, the 192-cycle window and the handshake), and lt_trim 41. The
release-to-lock figure comes from a stimulus that locks 40 cycles after release, so the real figure is the
loop's lock time plus one clean 16-cycle window and its handshake (about 22 cycles). When the search ends
on band 0 it takes a fifth count, and with a loop that locks and qualifies in 2 µs the cold start is then
about 1449 cycles (29.0 µs), close to the specification's 30 µs. FORCE_CYCLES is the main knob: each cycle
less saves three. A neighbour-band trial (see below) adds about 740 cycles (14.8 µs) and only happens when
the chosen band misses [v1, v2].

## Band search

Each search count is taken over 128 reference cycles at vmid, with the target T128 = 8 N. Band 0 is the
fastest, so a larger band code counts lower. The search is a successive approximation over the four band
bits, starting at band 8: a trial band whose count is at or above T128 keeps its bit. Every band is
settled for 4 cycles before its count. The last band that kept its bit (b) and the last band that lost it
(always b + 1) are both measured by then. b + 1 is chosen where 3 times its count's distance from T128 is
less than 2 times b's, that is where T128 lies within 0.4 of the step between the two counts from b + 1's;
otherwise b. A band's curve is flatter above vmid than below, so b reaches further down to T128 than b + 1
reaches up: in the blocks bench's tables at ss and ss_rc_low, the stretch of targets that both bands hold
inside [v1, v2] is centred at 0.27 to 0.39 of the step. The narrowest, bands 1 and 2 at ss_rc_low around
1.2 GHz, runs from 0.35 to 0.43 of it, so a choice of the nearer count (0.5) kept band 2, whose lock then lay
above v2, wherever the ring ran a little faster than its table. When no bit is kept, band 0 is counted as a fifth count. The chosen band's vmid count is the one from the
search and becomes CAL_MID.

With OVERRIDE.override set the search is skipped. The band in OVERRIDE.band is counted once at vmid and
calibrated as usual. An override calibration also accepts a target outside [v1, v2] (the slope is then
the nearer chord's), so that every band that holds N can be trimmed (F11).

## Gain and pump code

The force moves to v1, settles for FORCE_CYCLES and counts 192 cycles, then does the same at v2. The
three points are put on one scale of half counts over 192 cycles: P1 = 2 c1, Pm = 3 cmid, P2 = 2 c2, and
the target T = 24 N. The chords are Slo = Pm − P1 and Shi = P2 − Pm, each per step h (v1, vmid and v2 are
equally spaced).

The predicted lock point x (in units of h from vmid) is found by linear interpolation on the chord that
holds T. Each chord slope is taken to hold at its own centre (x = −1/2 and +1/2), and the local slope is
interpolated linearly between them: S = Slo + (Shi − Slo) · w with w = x + 1/2 clamped to 0..1. The
position is computed as an 8-bit fraction of the chord. The code is

code = round(A · T / S), A = TRIM / 256,

rounded half up, clamped to 1..15. The default TRIM of 203 gives fc = 1.8 MHz for h = 0.28 V,
Icp = 5 µA per code, R2 = 16 kΩ and fref = 50 MHz (A = 2π fc h / (5 µA · R2 · fref) = 0.79). The code does
not depend on N. With the same relative gain in every band the stimulus bench gives code 8 at N = 24 in
band 2 and at N = 12 in band 12.

lt_trim computes this with one adder and one subtractor over about 41 cycles: a 9-bit division for the
position, a shift-and-add multiplication for S and for A · T, and a 6-bit division for the code, where any
quotient of 16 or more reads 15. The divisions only start when both chords are at least 1, so no division
by zero can occur (F2, F9, F11). A retune decision whose target is scaled for drift (see "Target
requests") runs the same multiplication and division loops once more first, for 25 cycles.

## Calibration checks

Every count is checked before it is used (F9).

| check | result |
|---|---|
| a count handshake does not complete (dead ring, ring stopped) | cal_fail |
| chosen band's vmid count outside T128 ± 25 % (6 N to 10 N) | cal_fail |
| c2 − c1 below 4 (force stuck, flat or falling gain) | cal_fail |
| a chord of zero or below | cal_fail |
| T below P1 or above P2 in the chosen band | one trial of the neighbour band, slower if below, faster if above |
| T outside [P1, P2] in the neighbour too, neighbour out of range, or no neighbour | no_band |
| no lock within 500 cycles (10 µs) of release | cal_fail |

A cal_fail leaves the sequencer halted (state 8) with the core biased, the force released, the pump off and
the output gated. A no_band at cold start does the same. A no_band on a later request restores the last
good N, P, band, code and calibration counts, releases, relocks and ungates (the request is dropped). In
the halted state, a new TARGET write starts a new calibration without the bias wait. Nothing waits without
a bound, so the logic never hangs.

## Lock detection

lt_lock runs back-to-back count windows of 16 reference cycles on the shared counter whenever the pump is
enabled (states 5, 6 and 7). Each window takes 16 cycles plus its handshake, about 21 cycles in all. A
window is in frequency when its count is N ± 1. Lock qualifies on the first window that is in frequency
and during which slip (synchronised) was low in every cycle (R4). A window that was in flight when N
changed is dropped.

| state of lt_lock | loss when | other exit |
|---|---|---|
| acquiring after release | never | 500 cycles (10 µs) without lock: cal_fail |
| locked | slip high for 4 consecutive cycles, or a window out of frequency | |
| blanked after an N load | never | 200 cycles (4 µs): loss if the last window was out of frequency, else acquiring |
| acquiring after the blanking | a window out of frequency, or 500 cycles from the N load | |

A loss sets lock_lost (sticky) and starts a gated re-search at the present N (F1, D12). Outside a retune a
jump in frequency drives slip within a few cycles, so loss is declared within about 8 cycles of slip, and
a pure frequency error within two windows (about 42 cycles, 0.84 µs).

## Target requests

A TARGET write is held as one pending request, and a later write replaces it. It is taken only in the
locked state with lock reading locked, so a request during relock waits (D10). A request made in the
off state is only stored, and the next cold start uses TARGET.

A request that finds the output closed keeps it closed until it is served (D19). During a search, a request
for another N restarts the search at once, from vmid, at the new N, unless the band is already chosen (the
gain counts, state 4) and the new target 8 N lies within 1/16 of that band's vmid count. In that case the
calibration finishes, the loop locks at the calibrated N with the output closed, and the request is then
decided as below from the fresh calibration counts, so that a step the window holds is served in band. A
request during state 5 is served the same way once lock qualifies. Measured in the model cases
request_search and request_gain (`doc/notes/model.md`), a cold start to N = 16 with N = 24 requested in the
band search, and a cold start to N = 23 with N = 24 requested in the gain counts, open the output at
1.2 GHz within the cold-start limit of the request, and sel never changes while the output is open.

| request | action |
|---|---|
| same N, new P | sel changes at once, and N, band and code are untouched |
| new N, admitted in band | p and ext load at once, the code is recomputed for the new lock point, lt_lock is blanked (state 7), the output stays on |
| new N, not admitted | gate closed first (state 9), then N and P loaded, search, gain, release, lock and ungate |

A request is decided within about 45 cycles of the write (one lt_trim run), or about 70 when its target is
scaled for drift. In band, p, ext, code and sel then change on the same clock edge. Across bands, N, P and
sel are loaded only after the gate has closed, as in the table of the sequencer.

A new N is admitted in band when its predicted lock voltage lies inside [v1, v2], that is, when lt_trim,
run on the calibration counts of the band in use, places its target inside [P1, P2]. The prediction starts
from where lock sits now. The guard is sampled once as the decision starts and compared with the place
that the calibration gives the present target T0 (24 times the N in use): above P2 for guard_hi, below P1
for guard_lo, inside [P1, P2] with both low. When the two agree, the new target T is used as it is. When
they disagree, the ring has drifted since calibration, and T is scaled as if the present lock sat at the
trip point nearest its calibrated place:

T' = round(T · Pt / T0), where Pt is that trip's point (P1 or P2).

A ring that drifts by a common factor keeps its relative gain at each voltage, so the code is computed from
T' on the same calibration counts. T' saturates at 16383.

| guard_lo | guard_hi | present lock | admitted |
|---|---|---|---|
| 0 | 0 | inside [v1, v2] | any N whose target is inside [P1, P2], scaled from the nearer trip when T0 is outside |
| 0 | 1 | above v2 | a lower N only, scaled from v2 unless T0 is at or above P2 |
| 1 | 0 | below v1 | a higher N only, scaled from v1 unless T0 is at or below P1 |
| 1 | 1 | none | nothing |

With guard_hi high the present lock lies at or above v2, so for a ring slowed by a common factor the new
lock lies at or above the scaled prediction, and an admitted step never lands below v1. A lower N also
locks below the present lock, so it stays below vhi. The same holds the other way for guard_lo. With both
guards low and T0 outside [P1, P2] (after an override calibration beyond v1 or v2, or after a retune that
was itself scaled), the scaled prediction is the nearest one that fits the guard, not a bound (F7, D9).

While N changes the post-divider uses the larger of the old and new P, and at a new P of 1 with N rising it
uses ÷2. The requested P is applied when lock qualifies again (R3). In a cross-band retune the output is
gated until then, so the requested P is in place before ungating.

lt_seq raises relocked and the locked state together, so a request that is pending when lock qualifies
(written during a cold start, a cross-band search or an in-band retune) is taken by lt_dvfs in the same
cycle as the relock. The relock narrows the post-divider to the P in use first, and the request is served
after it. A request for the same N at a new P therefore sets the P in use (STATE and the monitor), the
post-divider's P and the last good P together, and the output opens, or stays open, at the new P (D25).

## Re-band

While locked, edge_lo or edge_hi (synchronised) asserted for 64 consecutive cycles is a trip. A trip sets
reband (sticky) and, unless CTRL.reband_mask is set, closes the gate and starts a re-search at the present N.
guard_lo and guard_hi alone never start a search, so a band locked between v2 and vhi stays in use (R2, D1).

A decision of lt_dvfs takes priority over a trip (D17). A trip that comes while a request is being decided,
or in the cycle that lt_seq takes the decision, is not acted on; the decision moves the sequencer to state 7
or 9, and a trip that persists comes again 64 cycles after the next lock.

Re-band is bounded (D21). With OVERRIDE set, a trip sets no_band, closes the gate and halts (state 8), because
a search would use the same band again. Otherwise a trip within 1024 cycles (one monitor window) of the lock
that ended a re-band search sets no_band and starts no search: the loop stays locked with the output open,
and trips are not acted on again until the next request, loss of lock or power-down. With CTRL.reband_mask
set, a trip only sets reband.

## Frequency monitor

With CTRL.mon_en set, lt_mon counts ring16 over windows of 1024 reference cycles on its own counter (about
1031 cycles a window with the handshake). The expected count is 64 N. MON holds the count and the output
frequency as count × 16 / P. A window is flagged (mon_flag, sticky) when |count − 64 N| · 64 exceeds
MON_CFG · N, that is, when it is off by more than MON_CFG / 4096 of the expected count. Windows only run in
the locked state with no request pending. A window is dropped, neither shown nor flagged, when a request,
search, retune or gate begins before it ends, and the next window starts when lock qualifies again (F1, D11).

## Clock crossing

guard_lo, guard_hi, edge_lo, edge_hi and slip each pass through a two-flop synchroniser on clk_ref, so the
logic acts on them 2 to 3 cycles after they change. slip is read every cycle, as a level that lt_phwin
holds for one reference cycle.

lt_count runs its counter on ring16. The count window is a level from a clk_ref flop, synchronised into
ring16 by two flops. The counter clears and counts from the first ring16 edge that sees the window high,
saturates at 4095, and copies the count into a hold register on the edge that sees it low. The delayed
window level is the acknowledge, which returns through two clk_ref flops. The clk_ref side takes the held
count once it has seen the acknowledge rise and fall, which is at least one cycle after the hold register
last changed. Both ends of the window pass through the same synchroniser, so the count is that of exactly
the window length (± 1 for metastability). If the acknowledge does not rise and fall within 64 cycles of
the window's end, or a stale acknowledge does not fall within 64 cycles of a start, the count is reported
dead. The ring16 flops are reset asynchronously by rst_n and released by two ring16 edges.

For timing analysis the window and acknowledge synchronisers are ordinary clock crossings, and the path
from the hold register to the clk_ref count register is quasi-static (it is read only after the
acknowledge has returned), so it can be cut as a false path between clk_ref and ring16.

Counts are 12 bits. The fastest band at the fast corner (about 2.4 GHz, ring16 150 MHz) counts 3072 over
1024 cycles, and a faster ring saturates at 4095 (F8).

## Parameters

| parameter | module | default | meaning |
|---|---|---|---|
| BIAS_CYCLES | lt_ctrl, lt_seq | 50 | bias wait after en |
| FORCE_CYCLES | lt_ctrl, lt_search | 50 | settling after each force step (vmid, v1, v2), at most 255 |
| BAND_CYCLES | lt_search | 4 | settling after a band change |
| GATE_CYCLES | lt_seq | 4 | spacing of gate and clr |
| REBAND_CYCLES | lt_seq | 64 | edge assertion before re-band |
| RECENT_CYCLES | lt_seq | 1024 | window after a re-band's lock in which a second trip sets no_band |
| WINDOW_CYCLES | lt_lock | 16 | lock count window |
| BLANK_CYCLES | lt_lock | 200 | blanking after an N load (4 µs) |
| TIMEOUT_CYCLES | lt_lock | 500 | lock timeout (10 µs) |
| SLIP_CYCLES | lt_lock | 4 | consecutive slips for loss in lock |
| TIMEOUT | lt_count | 64 | handshake timeout |

## Verification

`rtl/run_tests.py` lints the logic, synthesises it in Yosys and runs each unit testbench in Icarus
(`-g2012`) and Verilator (`--binary --timing`) into `build/rtl/`. A testbench passes when it reports no
failed check in both simulators and both print the same figures.

| testbench | what it checks |
|---|---|
| lint | `verilator --lint-only -Wall`, no warning |
| synth | `read_slang` and `synth -top lt_ctrl` in Yosys, no latch |
| tb_regs | reset values, reserved bits, every refused n and p (pslverr, err_range, no request), TRIM of 0, 1, 16, 278 and 4095 refused and 17, 277 and 203 taken, write 1 to clear, set over clear, irq |
| tb_count | 200 windows of 16 to 1024 cycles at random ring16 periods (3 to 60 ns) and phases from a fixed seed, each within 1 count, saturation at 4095, a dead ring, and a ring stopping inside a window and starting again |
| tb_trim | round-half cases where truncation gives one less, interpolated slope, both clamps, target outside the gain points, flat and falling gain, 393 random calibrations against the real-number slope, targets scaled from v2 and from v1 after drift and left as they are when the guard agrees, a saturated scaled target, 300 random drifted decisions against real numbers |
| tb_search | band and code at every N on a table ring, stuck force, dead ring, vmid out of range, neighbour trial, cut table (no_band), override |
| tb_reset | Icarus reset test on lt_ctrl, prints `reset_unknown_outputs` |
| tb_ctrl | lt_ctrl around a table ring and an ideal lock: cold start, P change, in-band steps down and up with P held, refused targets, monitor, cross-band step, loss of lock, re-band, a retune that never relocks, drift above v2 (24 to 23, 24 to 20 where the calibration alone places 20 below v1, and back) and below v1, no band on a cut table with restore, no band at cold start, restart from halt, dead ring, no lock, masked re-band trips against in-band decisions with the request swept over 17 offsets so that a trip meets a decision in the same cycle (D17), a second trip after a re-band (D21), power down in lock in the order gate, clr, en (D20), P alone written during the relock of an in-band step and during a cold start's band search, each served in the relock cycle with sel, the post-divider's P and the last good P at the new P (D25) |

The stimulus of tb_search and tb_ctrl is a table of ring frequencies (band b at control voltage v runs at
1300 MHz · (1 − 0.045 b) · (1 + 0.35 (v − 0.85))) and, in tb_ctrl, a lock that is ideal 40 cycles after
release or after an N change. The real-number models of the analog blocks close the loop in the logic's
own bench, which is not part of `rtl/`.
