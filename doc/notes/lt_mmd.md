# Dividers: lt_div23, lt_mmd, lt_presc16, lt_postdiv

The feedback divider is a chain of TSPC 2/3 cells whose output is retimed by the ring clock, so its
delay does not depend on the modulus. It follows "1.2 mW 2.4 GHz PLL for ZigBee and BLE standard in
Single-Well 0.18 um CMOS with efficient divider architecture", Section III.B: TSPC 2/3 cells with the
logic folded into the flops, and the prescaler output sampled so that the delay is the same for every
modulus. The prescaler and the post-divider use the same TSPC flops. Every figure below is from a
schematic simulation (kit devices, junction areas, estimated wire loads).

## Ports

| cell | ports | notes |
|---|---|---|
| lt_div23 | ck modin p out modout vdd vss | 2/3 cell |
| lt_mmd | ck p3 p2 p1 p0 ext out vdd vss | N = 8 + p[2:0] with ext = 0, N = 16 + p[3:0] with ext = 1 |
| lt_presc16 | ck out vdd vss | ck/16, 50 % duty |
| lt_postdiv | ck sel1 sel0 clr out vdd vss | sel 00 /1, 01 /2, 1x /4; clr = 1 holds out low |
| lt_tspcff | ck d q vdd vss | helper: positive-edge TSPC flop with a buffered output |

## lt_div23

Three positive-edge TSPC flops, each with its next-state gate folded into the first (clocked) stage,
so every flop stores the complement of a NAND of its inputs:

- xb' = nand(xb, yb): the output toggles, and stays low one extra period while y is set;
- yb' = nand(x, modin, p): the swallow state;
- mb' = nand(x, modin): modout, high for exactly one input period per output cycle while modin is high.

With modin held high the cell divides by 2 + p. Along the chain each cell makes its end-of-cycle
decision (reads its p) on the input edge that ends its x high phase while modin is high. With
ck at the input of cell 1, the reads fall in the last 7 input periods of a division cycle (cell 4 at
N − 7, cell 3 at N − 3, cell 2 at N − 1 or N − 2, cell 1 on the boundary) and set the length of the
next cycle.

out (x) is buffered by an inverter (0.84/1.68 um), which drives the next cell's clock. The stage-2
and stage-3 nMOS pairs are 0.84 um. The pull-up of the x flop is 1.26 um because it is a stack of
the clock device and a two-input NAND.

## lt_mmd

### Chain and range extension

Cells 1 to 3 are always in the chain. Cell 4 is clocked from cell 3 and its modin is tied high. With
ext = 0 cell 3's modin is forced high (three cells, N = 8 + p[2:0], p3 ignored). With ext = 1 it
takes cell 4's modout (four cells, N = 16 + p[3:0]).

A plain OR at cell 3's modin is not enough. With three cells, cell 4 divides cell 3's output by two
and its phase at the switch to four cells is random, so half of the 15 → 16 steps give one cycle of
23. While ext = 0, cell 4 therefore gets a second clock edge per cycle (m2 rising, one input period
before the boundary) and reads p = m3 (p3e mux). That sequence brings cell 4 to the same state every
cycle within two cycles of any start, and the state is the one that a four-cell cycle expects at the
switch. A cycle-level model of the chain (every pair of N in 12..24, every change time, every start
state of cell 4) gave no wrong cycle.

### Retiming

Cell 1's modout (one ck period wide) is sampled by a TSPC flop on ck. out rises one clock-to-output
delay after the ring edge that ends the division cycle, whatever N is, and stays high one ck period.

### Capture of p and ext

The p and ext pins are sampled on `cap`, which rises

- on x3 rising with three cells (input period N − 7 of the cycle, 0.42 to 0.53 of it), and
- on x3 falling while x4 is high with four cells (period N − 11, 0.31 to 0.54 of the cycle).

Both lie between the boundary and the first read (N − 7), at least 5 input periods after the
boundary, so a word launched on the reference rising edge (the boundary in lock) is taken in the
same cycle and the next cycle has the new N. A change after the capture point waits one more cycle.

The pins are sampled into five flops on `cap`. About 0.8 ns later (`capd`, 0.58 ns at ff, 1.03 ns at ss) the five
samples are compared with the pins again, and the register that the cells read is loaded only when
all five agree, otherwise it keeps the old word. A word caught while its bits are still skewing is
thus dropped and taken one cycle later, never used. The capture mux select is the register's own
ext through two inverters (l = 0.3 um), so that the `cap` pulse that changes the mode stays wider
than the register's clock-to-output time.

Cell 4 reads its p on x3db, x3 delayed by nine inverters (eight at l = 0.5 um), so that at the
switch from three to four cells it reads the new p3 from the register and not the old mux value.
The delay must stay below 4 input periods minus a clock-to-output time, because cell 3 reads m4
four periods after cell 4 is clocked. This sets the MMD's upper frequency at ss (about 1.9 GHz).

| from x3 rising, N = 12 (q3/q4 checks) | ss | ff |
|---|---|---|
| cap | 0.23 ns | 0.16 ns |
| register output (cap + load) | 1.42 ns | 0.82 ns |
| cell 4 clock (x3db) | 1.89 ns | 1.03 ns |
| compare settled before capd | 427 ps | 228 ps (tt 322 ps) |

### Timing seen by the logic

| item | value |
|---|---|
| capture point after the boundary | N = 12: 5 ck, N = 16: 5 ck, N = 24: 13 ck (8.3, 6.3, 10.8 ns in lock) |
| earliest end-of-cycle read | N − 7 ck before the next boundary |
| pins must be stable | from capture to capture + 0.8 ns (1.03 ns ss) |
| launch | on the reference rising edge; the capture is far from it at every N |

## lt_presc16

Four TSPC toggle flops. Each stage clocks the next through an inverter, which isolates the dynamic
output node and keeps the short dip at the start of its evaluation off the next clock. The first
stage is 1.0/0.84 um (p/n); the last two are scaled to 0.6. The output inverter (0.84/1.68 um)
drives the 10 fF counter input.

## lt_postdiv

A /2 toggle on ck and a /4 toggle on d2; d2 and d4 rise together on every fourth ring edge. sel1,
sel0 and not(clr) are sampled on d4, then loaded on `win` = nor(ck, d2, d4), which rises on the ck
falling edge just before that common rising edge. At that instant ck, d2 and d4 are all low, so a
new selection takes effect with the output low and starts with a whole high phase. Decoded enables
gate ck, d2 and d4 into a NAND-NAND mux. clr also forces the output low at once through the last
NAND, without a ring clock; its release is synchronized like a select change. The toggles keep
running while clr is high: their phase has no meaning once the output is gated.

`win` is made as nor(ck, busy) with busy = d2 or d4 precomputed, followed by two inverters, so
that the pulse (half a ck period) reaches the three window flops at full swing.

## Results

All figures are schematic, from the decks named, ck from a pulse source through 100 ohm with 60 ps
edges, controls through 1 kohm, outputs loaded with 10 fF (MMD, prescaler) or 15 fF (post-divider).

| figure | tt | ss | ff | deck |
|---|---|---|---|---|
| MMD delay, ring edge to out, N = 12..24 | 97.4 ps | 123.4 ps | FF_DELAY | benches/mmd_delay.sp |
| delay spread over N | 0.02 ps | 0.03 ps | FF_SPREAD | benches/mmd_delay.sp |
| ratio errors (13 N) | 0 | 0 | FF_ERR | benches/mmd_delay.sp |
| MMD power at 1.2 GHz, N = 24 | 349 uW | 336 uW | FF_PW | benches/mmd_delay.sp |
| ck input capacitance of lt_mmd | 16.0 fF | 15.9 fF | | benches/mmd_delay.sp |
| MMD fmax, N = 12, 16, 24 | 2.0 GHz | 1.56 GHz | not run | benches/div_speed.sp |
| post-divider fmax, /2 and /4 | see below | see below | not run | benches/div_speed.sp |
| prescaler fmax | >= 4.0 GHz | 2.8 GHz | not run | benches/div_speed.sp |
| reload: wrong cycles / steps | 0 of 36 (and 3 family set-up steps) | not run | not run | reduced copy of benches/mmd_reload.sp |

The frequency sweep steps 1.56, 2.0, 2.4, 2.8, 3.2, 3.6, 4.0 GHz, so a figure is the last step
that divided correctly. The ss sweep stopped at 2.8 GHz.

The MMD rows of the tt and ss delay runs and the speed runs were made before the last change to the
capture delays (capd and x3db lengthened, see below). That change does not touch the chain or the
retime flop, so the delay and spread stand; the MMD fmax at ss is now bounded at about 1.9 GHz by
the x3db delay. The post-divider speed rows are from the first window clock (below): /2 failed at
2.0 GHz at tt and at 1.56 GHz at ss, /4 reached 2.0 GHz at both. With the present window clock, /2
and /4 divide correctly at 1.56 GHz at ss (quick check, not div_speed.sp). A select and clear step
run at 1.2 GHz tt (sel changed six times and clr once, at unrelated instants) gave no pulse shorter
than 389 ps, which is the ordinary high time at /1 (duty 47 %).

## Design failures met

| failure | cause | fix |
|---|---|---|
| one cycle of 23 on half the 15 → 16 steps (cycle model) | cell 4 free-running at ck/2N with three cells, random phase at the switch | second clock edge on m2 and p = m3 for cell 4 while ext = 0, which holds it in step |
| a capture on x3 rising raced cell 4's own read at the switch to four cells | the same edge clocks the capture and cell 4 | cell 4 clocked by x3 delayed |
| loading p at the boundary gave two cycles of latency | the end-of-cycle reads of cycle k set the length of cycle k + 1 | capture between the boundary and the first read |
| a word captured while its bits skew would be used | a single capture flop at a fixed instant | second look at the pins before loading (compare and hold) |
| every step took one extra cycle, and the register bits raced the compare (margin −7 ps at tt) | capd only 0.44 ns after cap, less than flop delay plus compare | capd lengthened to about twice the compare time, x3db lengthened to match |
| post-divider /2 stuck at /4 at 1.56 GHz ss | nor3 window clock with three pMOS in series too slow to load the window flops in half a period | nor2 of ck with a precomputed busy, then two inverters |
| bench: every meas failure ends the run | the runner treats ngspice "Error:" lines as failures | edges counted from the waveform before any meas |
| bench: compose of negative offsets gave three values for four | ngspice reads "-200p -50p" as a subtraction | compose start/stop/step |

## Not done

- mmd_reload.sp was run at tt only, on a reduced copy (offsets −200, 0, 200 ps and three across the
  period, 39 steps), because the full deck (147 steps, 13 fine offsets) takes about an hour at one
  thread on this machine. ss and ff are not run.
- div_speed.sp was not run at ff, and at tt and ss it was run before the last MMD and post-divider
  changes.
- mmd_delay.sp at ff is the only MMD run on the final capture delays.
- No crossing-corner run.
