# Dividers: lt_div23, lt_mmd, lt_presc16, lt_postdiv

The feedback divider is a Vaucher chain of TSPC 2/3 cells whose output is retimed by the ring
clock, so its delay does not depend on the modulus. It follows "1.2 mW 2.4 GHz PLL for ZigBee and
BLE standard in Single-Well 0.18 um CMOS with efficient divider architecture", Section III.B: TSPC
2/3 cells with the logic folded into the flops, and the prescaler output sampled so that the delay
is the same for every modulus. Every flop is written out inside its cell, so the dividers need no
helper subcircuit (the former `lt_tspcff` flop cell was removed). Every figure below is from a schematic
simulation (kit devices, junction areas, estimated wire loads).

The cells were rebuilt to make the closed loop faster to simulate. On transistors the loop spent
about 36 ms a time point, mostly in the matrix load, which grows with the MOSFET count, and the
dividers held most of the devices.

| cell | MOSFETs before | MOSFETs now |
|---|---|---|
| lt_div23 | 39 | 28 |
| lt_mmd, expanded | 481 | 180 |
| lt_postdiv, expanded | 154 | 60 (102 since the retime of its select, below) |
| lt_presc16 | 44 | 44 (unchanged) |

## Ports

| cell | ports | notes |
|---|---|---|
| lt_div23 | ck modin pb out modout vdd vss | 2/3 cell; pb is the complement of the swallow bit |
| lt_mmd | ck p3 p2 p1 p0 ext out vdd vss | N = 8 + p[2:0] with ext = 0, N = 16 + p[3:0] with ext = 1 |
| lt_presc16 | ck out vdd vss | ck/16, 50 % duty |
| lt_postdiv | ck sel1 sel0 clr out vdd vss | sel 00 /1, 01 /2, 1x /4 (the logic sends 11); clr = 1 holds out low |

The swallow input of lt_div23 changed from p to its complement pb, because the capture flops in
lt_mmd store the complement. The architecture table still lists p.

## lt_div23

Two positive-edge TSPC flops with the next-state logic folded into the first stage:

| flop | stored next state | role |
|---|---|---|
| x | xb' = not(xb and (mb or pb)) | toggles, and stays low one extra period when m and p are both set |
| m | mb' = nand(x, modin) | modout, high for one input period per output cycle while modin is high |

With modin held high the cell divides by 2 + p. The cell reads p on the input edge that ends its m
pulse. Along the chain the m pulses of all cells end on the ring edge on which the retime flop
raises out (the division boundary), so every cell reads its p in the ripple of that one edge
(cell 1 on the edge, cells 2 to 4 as x1, x2 and x3 rise). p may change anywhere else in the cycle.

In every flop of the dividers the clock device of the first stage sits next to the stage output,
below the logic network. With the clock device at the supply, the charge stored in the logic stack
reached the output node when xb fell during the high clock phase (see the failures below).

The x flop has 1.26 um pull-ups, because the swallow path is a stack of three (mb, pb and the
clock). The m flop also has 1.26 um pull-ups and a 0.84/1.26 um modout inverter: modout of a cell
must fall within one input period of the previous cell (x1 clock-to-output, then cell 2's m
clock-to-output, then cell 1's m set-up), and this loop sets the speed of the chain. out (x) is
buffered by a 0.84/1.68 um inverter, which clocks the next cell.

## lt_mmd

### Chain and range extension

Cells 1 to 3 are instances of lt_div23. Cell 4 is written out in lt_mmd with modin high and an
enable e (the captured ext):

- x4' = e and not x4 and (not m4 or not p3),
- m4' = x4 or not e.

With ext = 0 cell 4 is held at x4 = 0, m4 = 1. m4 drives cell 3's modin directly, so cell 3's modin
is high and the chain has three cells (N = 8 + p[2:0], p3 ignored). With ext = 1 the chain has four
cells (N = 16 + p[3:0]).

The held state is the state that a four-cell cycle has just after the capture edge (x4 falling,
m4 rising), and the capture edge is the same ring edge in both modes. The mode therefore changes
between two cycles with cell 4 already in step, and the cycle after the change has exactly the new
N. A cycle-level model of the chain (every pair of N in 12..24, the change in each ring period of
the cycle, every start state of the cells and of e) gave no wrong cycle.

### Capture of p and ext

p3..p0 and ext are sampled by five minimum-size TSPC flops on

    cap = not x4 and (x3 or e),

which rises with x3 in three-cell mode and with the fall of x4 in four-cell mode. Both come from
the same ring edge, N − 8 ring periods after the boundary and 8 before the next one. The cells read the stored
complements (pb0..pb3, and eb for cell 4) directly from the dynamic node of the flop. cap does not
glitch when e changes, because x4 stays low through the change and x3 is high when x4 falls.

The cells read p only in the ripple of the boundary edge, so one register is enough. A word launched in a cycle
before that cycle's capture edge sets the length of the next cycle. A word launched after the
capture edge waits one more cycle.

| cap, after the rising edge of out | tt | ss | ff |
|---|---|---|---|
| N = 12 | 3.84 ns | 4.00 ns | 3.74 ns |
| N = 16 | 7.26 ns | 7.44 ns | 7.14 ns |
| N = 24 | 13.93 ns | 14.10 ns | 13.81 ns |
| that is (N − 8) ring periods plus | 0.51 to 0.59 ns | 0.67 to 0.77 ns | 0.40 to 0.48 ns |

These are from a 1.2 GHz ring (benches as in the results below, a separate run of three MMDs at
fixed N).

### Safe launch times

In lock the ring runs at N × 50 MHz, so cap rises (N − 8)/N × 20 ns + 0.4 to 0.8 ns after the
reference rising edge: 7.1 to 7.5 ns at N = 12, 10.4 to 10.8 ns at N = 16, 13.7 to 14.1 ns at
N = 24, and at least 5.8 ns before the next boundary.

| when the bits change (cap k is the capture edge of cycle k) | cycle k | cycle k + 1 | later |
|---|---|---|---|
| every bit between cap k − 1 + 0.2 ns and cap k − 0.3 ns | old N | new N | new N |
| some bits within cap k − 0.3 ns to cap k + 0.2 ns | old N | old, new or a mixed word | new N |

A word launched on the reference rising edge, or up to 6 ns after it, is in the first row at every
N, with any skew that keeps its last bit in that window. The control logic must keep a word from
straddling the capture edge.

The capture aperture was measured at ss with nine MMDs at N = 16 whose p0 stepped at 50 ps
intervals around cap (a scratch deck, not in benches/). A step up to 0 ps after cap crossed half
supply was taken in that cycle, and one 50 ps or more after it was not. The window of −0.3 to
+0.2 ns leaves more than 0.15 ns on each side of that aperture for ff and for slower pin edges.

### Retiming

Cell 1's modout (one ck period wide) is sampled by a TSPC flop on ck. out rises one clock-to-output
delay after the ring edge that ends the division cycle, whatever N is, and stays high one ck period.

## lt_presc16

Four TSPC toggle flops. Each stage clocks the next through an inverter, which isolates the dynamic
output node and keeps the short dip at the start of its evaluation off the next clock. The first
stage is 1.0/0.84 um (p/n); the last two are scaled to 0.6. The output inverter (0.84/1.68 um)
drives the 10 fF counter input. The cell is unchanged.

## lt_postdiv

A /2 toggle on ck and a /4 toggle on d2, both at the /2 size, so d2 and d4 rise together on every
fourth ring edge (the common rising edge). A pass-gate mux picks ck (s0 = 0) or d2 (s0 = 1), then d4
over both (s1 = 1). A two-input NAND of the mux output and run, followed by the output inverter
(1.26/2.52 um, 15 fF), gives out.

sel1, sel0 and clr come from the reference-clock logic and reach the mux through two static latches
each (design review D5):

| latch | stored nodes | open while | closes at | sizes |
|---|---|---|---|---|
| first | first1, first0, firstc | d4 is high (sample) | the d4 falling edge, two ring periods after the common rising edge | minimum, select outputs 0.84/1.68 um |
| window | s1b, s0b, keepc | win is high | the common rising edge | 0.84 um select tgates, minimum feedback |

win = nor(ck, busy), with busy = d2 or d4 formed from the toggles' complement nodes, so it is high
from the ck falling edge before the common rising edge until that edge. In that interval ck, d2 and
d4 are all low, so a new selection changes the mux while the output is low, and the output starts
again with a whole high phase of the new ratio. The first latch closes 1.5 ring periods before the
window opens (1.25 ns at 1.2 GHz, less the delays of the clock buffers), so a pin edge in its aperture
has that long to resolve, and the window latch passes a settled level. Over the sweeps of
`postdiv_select.sp` the first latch settled at most 117 ps after its closing edge. The two latches form
a master-slave flop on d4 whose slave opens late. Every stored node is held through a clocked feedback
gate while its latch is closed, so no node of the select path floats. The mux takes s1b and s0b from
the window latch's stored nodes and s1 and s0 from the inverters behind them.

clr clears firstcb and run at once through two NOR gates, so the output falls without a ring clock,
and both latches keep the cleared state through their feedback after clr falls. The release waits for
a closing edge of the first latch and then the window, like a select change. As before, a clear cuts
the high phase in progress (to 104 ps at /4 in one run below), which the logic does only with the
gate closed. In scratch runs at tt and ss (schematic, 1.2 GHz, /1 and /4, clr through 1 kohm with
100 ps edges, pulses of 5 ns, 300 ps and 150 ps at unrelated phases) every clear was released at a
common rising edge with a whole high phase, 2.6 to 3.4 ns after clr fell for the short pulses, and a
150 ps pulse at ss was too short to clear and left the output running unchanged.

A new word reaches the output 2 to 6 ring periods after the pins move: it is taken at the next
closing edge of the first latch, and the output changes at the common rising edge two ring periods
later. The logic changes sel on the reference clock, sends it as a thermometer code (00 /1, 01 /2,
11 /4, `doc/lt_ctrl.md`), and keeps clr and gate 4 reference cycles apart, so the retime leaves the
gate sequence as it was: clr's release reaches the post-divider at least 70 ns before gate rises at
the lowest ring frequency, and clr's rise still takes the output low at once. With the former code
10 for /4, a step between /2 and /4 whose two pins the first latches took at different edges would
give 00 for one /4 period, four ring periods at /1. With the thermometer code a step between /1 and
/2 or between /2 and /4 moves one pin, and a step between /1 and /4 taken apart gives /2 or /4 for
one /4 period.

lt_postdiv_m is unchanged. It applies sel and clr at the reference clock's falling edge, 10 ns after
the logic's edge, and the circuit applies them 1.7 to 5 ns after the pins move at 1.2 GHz and 3.3 to
10 ns at 600 MHz, so both divide each reference cycle by the setting that the logic held through it,
to within about one ring period at the lowest ring frequency.

The cell has 102 MOSFETs (60 before the retime).

## Testbenches

Every deck drives ck through 100 ohm and the controls through 1 kohm, and loads each divider with
its next stage and route as in lt_core: the MMD with lt_pfd (ref held low) and 8 fF (in `mmd_reload.sp`
with a plain 10 fF for the detector's input instead), the
post-divider with lt_clkbuf (enabled, 200 fF on its output) and 6 fF, the prescaler with 14 fF for
the counter clock pins and 20 um of route. The MMD decks put lt_pfd on its own supply, so that the
MMD power is the divider's alone. The transients of `mmd_delay.sp` and `div_speed.sp` start with `uic`, because the
operating point of the dynamic flops does not converge at every corner (see the failures below).
`mmd_reload.sp` solves its operating point, which needs gmin stepping at ff.

### benches/mmd_delay.sp

One transient at 1.2 GHz (pulse source, 60 ps edges). The ratio is stepped 12, 13, ..., 24, and
each ratio gets a reload cycle and a steady cycle. The next word is applied 1.3 ring periods into
the steady cycle, before its capture edge, so it sets the cycle after. Both cycles of every ratio
are checked against N, and the delay (ring edge to the out crossing at half supply) is read at the
end of the steady cycle. The power at N = 24 is the average supply current over its steady cycle,
and the ck input capacitance is the charge into the ck pin over the half period that holds a rising
edge.

The parameter `only` (default 0) runs one ratio alone: two start-up cycles, then one steady cycle.
The loop bench uses `only=24`.

### benches/div_speed.sp

The clock is a phase integrator with a tanh-shaped source, so its frequency can rise smoothly
during the run. The frequency follows fstart·exp(rate·(phase − phstart)), and the control block
sets the three values at each stop. The edges are about 60 ps (10 to 90 %) up to 4.2 GHz and a
full-swing sine above. A rising clock edge falls on every whole value of the phase, so the period
of an output is read directly in ring cycles, as the phase difference of two output rising edges.

For each divider the clock sweeps up twice:

1. coarse, from 1.56 GHz (or, for the post-divider and prescaler, from the highest frequency at
   which they were seen right while riding earlier sweeps), rising 6 % per output period, until
   the first wrong period;
2. fine, after two periods at 1.56 GHz, from 2 % below the start of the last right coarse period,
   rising 2 % per output period, until the first wrong period. The last right coarse period can
   start at the limit itself, because the critical events of a period come early in it. The fine step
   was 0.7 % until the benches were cut for CI's time: 2 % still places every divider about 20 % clear of
   the 1.56 GHz row, and the sweep costs about half the CPU time (240 s of one core at ss).

A period counts once the output has shown one right period in that sweep, so the change of ratio or
select at the start of a sweep is not counted. A sweep whose divider shows no right period in its
first four periods (and 24 ring cycles) is run again lower: a coarse sweep that started from a
ridden frequency runs again from 1.56 GHz, and a fine sweep runs again one coarse step (6 %) lower,
twice at most. fmax is 0 only when the divider shows no right period from the lowest start. An
output that shows no edge for one period plus one ring cycle has a wrong period too. fmax is the
frequency at the start of the last right period of the fine sweep, which is at most one fine step
below the failure.

The coarse sweep of every MMD ratio after N = 12 changes to the fine rate 3 % below the lowest MMD
fmax found so far. When the last right period of that sweep lies wholly at the fine rate, the sweep
places fmax to 2 % and the ratio has no fine sweep, nor its two periods at 1.56 GHz. The
post-divider and prescaler have the coarse sweep only, so their figures are good to 6 %, while
their rows ask for less than half of them. The prescaler is swept before the /4 with the /4 selected,
and when the /4 goes wrong in that sweep (1.5 % a /4 period) its figure is taken from there and its
own sweep is left out. These changes cut the deck's time points by 32, 40 and 26 % at tt, ss and ff
(CPU 141, 111 and 219 s before, 97, 68 and 155 s after, run side by side in pairs on a loaded
machine). The MMD figures moved by less than one fine step, and the post-divider and prescaler
figures by up to 6.5 %.

The prescaler that rides along in the post-divider sweeps is never armed there. The chirp stretches
its measured period by its output delay times the rise in frequency over the period (15.6, 16.4 and
16.5 ring cycles at ss in the /4 sweep), outside the ±0.3 cycle that counts as a right period, so
the prescaler is judged by its own sweep alone. An armed ride-along could record a false wrong
period, which would fail the bench rather than pass it.

The MMD sweeps run at N = 12, 13, 15, 16, 23 and 24, which swallow in cell 1 (13, 15, 23),
cell 2 (15, 23), cell 3 (12 to 15, 23) and cell 4 (24), with the post-divider alternating /2 and /4
and the prescaler riding along. The post-divider and prescaler sweeps follow in the same
transient. Every wrong period of any divider, in any sweep, is kept, and
`div_ratio_errors_below_fmax` counts those whose frequency is more than 2 % below that divider's
fmax (the frequency at the end of the wrong period is used, so the coarse failure of the swept divider
itself never counts). A wrong period within 2 % of fmax lies inside the sweep's resolution; it is
printed as a comment line in the deck's log and not counted.

The deck uses 25 ps steps. An MMD chirp at N = 12 (tt, one MMD, 1.2 % per period) failed at the
same frequency to 0.1 % with 25 ps and 5 ps steps. For the post-divider and prescaler, which fail
between 3.3 and 7.2 GHz, 25 ps is 6 to 12 steps a cycle: a chirp of both at tt gave the same
prescaler limit with 25 ps and 8 ps steps in one run (5.88 GHz) but 3 % lower with 25 ps in
another (5.70 GHz), and the post-divider /4 limit 2.4 % lower (5.41 against 5.55 GHz). Their
figures are therefore good to about 3 %, on the low side, which is far from their limits.

### benches/postdiv_select.sp

lt_postdiv at 1.2 GHz (pulse source through 100 ohm, 60 ps edges) drives lt_clkbuf with its gate open
and 200 fF on its output, through the 6 fF route of lt_core. Each select pin is driven through 1 kohm
from a linear ramp of 120 ps (about 100 ps from 10 to 90 %), which the control block places by
setting dc sources a /4 period ahead of each step. The run settles for 12 ns at /1, reads a falling
edge of `sample` at half supply (the closing edge of the first latches) and places every step from
it. A step comes on every other closing edge, 8 ring periods after the last, so its new ratio holds
for a whole /4 period before the next step can act. The offset is the time from the closing edge to
the centre of the ramp.

The words are the logic's (00, 01, 11). The sweep steps /1 to /4 (both pins rising) and back:

1. eight probes in each direction halve a bracket from −320 to +32 ps, each read from first1b one
   ring period after its closing edge;
2. seven steps in each direction, 2 ps apart, over 12 ps around the offset at which the capture
   moves to the next closing edge;
3. eight single-pin steps, /1 to /2, /2 to /4 and back, at 2 ps before and after that offset.

`postdiv_check.py` then reads the output and the first latches:

| figure | meaning |
|---|---|
| select_min_pulse_pct | narrowest pulse between half-supply crossings of the output from 5 ns on, as a share of the period at the smaller ratio of its step; it enters out_min_pulse_pct (row gate_glitch) with the figure of `clkbuf_gate.sp` |
| select_wrong_steps | steps whose /4 period after the latest change does not show the new ratio's edges |
| select_runts | output half periods that reach neither 90 % nor 10 % of supply |
| select_uncovered | directions of steps 1 and 2 whose earliest offset is not taken at its closing edge or whose latest is not taken at the next |
| select_first_settle_ps | latest half-supply crossing of first1b or first0b after the closing edge |

blocks.py fails the bench when select_wrong_steps, select_runts or select_uncovered is not 0. The
deck solves its operating point without KLU: with `.options klu`, gmin and source stepping failed and
the transient operating point ran for 10 minutes. The capture edge of every step in directions 1
and 2 is printed in the deck's log.

### Failure of the MMD above fmax

Above fmax the MMD does not stop, it divides wrongly: at N = 12 the output periods alternate
2 and 10 ring cycles, the double m1 pulse of cell 1. The failure is not monotonic in frequency. At
tt and N = 12 (one MMD with 10 fF, clock stepped from 1.56 GHz after two right periods) the MMD was
right at 2.4 GHz, wrong at 2.5, 2.6, 2.7, 3.0 and 3.5 GHz, and right again at 3.8 and 4.2 GHz. The
cycle in which the frequency steps is always right, and the next one is wrong. A bisection on
single cycles after a frequency step, which the first version of the deck used, therefore reported
4.2 GHz at tt. The sweep from 1.56 GHz reports the lower edge of the first failure band, and every
period is a whole period at the swept frequency.

## Results

All figures are schematic (kit devices, junction areas, estimated wire loads), from the decks
named, at tt (27 C, 1.8 V), ss (125 C, 1.71 V, R and C high) and ff (−40 C, 1.89 V, R and C low).

| figure | tt | ss | ff | deck |
|---|---|---|---|---|
| MMD delay, ring edge to out, N = 12..24 | 103.0 ps | 129.4 ps | 85.5 ps | benches/mmd_delay.sp |
| delay spread over N | 0.12 ps | 0.10 ps | 0.05 ps | benches/mmd_delay.sp |
| ratio errors (13 N, two cycles each) | 0 | 0 | 0 | benches/mmd_delay.sp |
| MMD power at 1.2 GHz, N = 24 | 234 uW | 222 uW | 251 uW | benches/mmd_delay.sp |
| ck input capacitance of lt_mmd | 11.6 fF | 11.5 fF | 11.8 fF | benches/mmd_delay.sp |
| reload: wrong cycles of 36 steps | 0 | 0 | 0 | benches/mmd_reload.sp |
| MMD fmax, N = 12 | 2435 MHz | 1929 MHz | 2981 MHz | benches/div_speed.sp |
| MMD fmax, N = 13 | 2416 MHz | 1914 MHz | 2974 MHz | benches/div_speed.sp |
| MMD fmax, N = 15 | 2401 MHz | 1902 MHz | 2926 MHz | benches/div_speed.sp |
| MMD fmax, N = 16 | 2427 MHz | 1923 MHz | 2976 MHz | benches/div_speed.sp |
| MMD fmax, N = 23 | 2386 MHz | 1903 MHz | 2901 MHz | benches/div_speed.sp |
| MMD fmax, N = 24 | 2423 MHz | 1935 MHz | 2979 MHz | benches/div_speed.sp |
| post-divider fmax, /2 | 4497 MHz | 3428 MHz | 5201 MHz | benches/div_speed.sp |
| post-divider fmax, /4 | 5469 MHz | 4355 MHz | 6047 MHz | benches/div_speed.sp |
| prescaler fmax | 6155 MHz | 4672 MHz | 7050 MHz | benches/div_speed.sp |
| div_fmax_mhz (lowest MMD or post-divider) | 2386 MHz | 1902 MHz | 2901 MHz | benches/div_speed.sp |
| div_ratio_errors_below_fmax | 0 | 0 | 0 | benches/div_speed.sp |

At ss the post-divider's /4 output, riding along in the prescaler's sweep, gave one wrong period at
4346 MHz, 0.2 % below the 4355 MHz that its own fine sweep reached. It lies inside the sweep's
resolution (then 1 %) and is not counted. With the 2 % fine step, div_speed.sp at ss gave div_fmax_mhz
1877.8 MHz (N = 23), 1.3 % under the 0.7 % sweep's 1901.9 MHz, with no wrong period counted.

In the clean-clone CI run of fe43665, with the MMD ratios to 2 % and the post-divider and prescaler to 6 %,
div_fmax_mhz was 2357, 1870 and 2886 MHz (tt, ss, ff), the prescaler 5694, 4249 and 6740 MHz (margins 3.06, 3.00
and 2.69 over the fastest band), the reload deck counted 0 bad cycles of 36 at every corner, and no wrong period
was counted below any fmax.

The delay is 5.6 ps (tt) longer than the 97.4 ps of the former deck, which loaded out with 10 fF
instead of lt_pfd and its route. `mmd_delay.sp` with `only=24` at tt gave 103.0 ps, 234 uW and
11.6 fF in 8.5 s.

Every divider is above the architecture's speed rows at the three corners: the lowest MMD or
post-divider fmax is 1902 MHz at ss (N = 15) against 1.56 GHz, and the prescaler reaches 4672 MHz
at ss against about 2.5 GHz (1.2 times the ring's fastest band). The MMD limit hardly depends on
N (2 % across the six ratios at every corner), since cell 1's modulus loop sets it whether or not
a cell swallows. No cell was changed.

### Post-divider select

The retimed cell's figures are from `signoff sim signoff/lithe-tile.toml blocks` at ss and ff and from
`make blocks CORNER=tt`, all on the cell schematics with the drawn ring, run one corner at a time. The
former cell's are from a scratch copy of `postdiv_select.sp` that instantiates it and places the
sweep on the falling edge of its win, run alone at ss and ff.

| figure | tt | ss | ff |
|---|---|---|---|
| narrowest output pulse at a select step, former cell | not run | 22.9 % | 14.1 % |
| narrowest output pulse at a select step (select_min_pulse_pct) | 49.39 % | 47.32 % | 47.84 % |
| narrowest pulse of `clkbuf_gate.sp` (gate_min_pulse_pct) | 49.79 % | 48.15 % | not kept |
| out_min_pulse_pct, row gate_glitch | 49.39 % | 47.32 % | 47.84 % |
| offset at which /1 to /4 moves to the next closing edge (pins rising) | −130 ps | −188 ps | −92 ps |
| the same, /4 to /1 (pins falling) | −27 ps | −31 ps | −4 ps |
| latest settling of a first latch after its closing edge (select_first_settle_ps) | 117 ps | 72 ps | 64 ps |
| latest crossing of the former cell's s1b or s0b after its window closed | not run | 449 ps | 464 ps |
| wrong steps, runts, uncovered directions | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU time of `postdiv_select.sp` | 29.2 s | 27.4 s | 35.5 s |

The former cell took both ratios in turn over a range of offsets (ss, /4 to /1: −100 to −79 ps; ff:
−56 to −44 ps), where the window latch closed on a pin between levels. On the retimed cell every step
of the sweep gave the old or the new ratio. At tt and ss the narrowest pulse is the first /1 high
after a /4 period, against steady /1 highs of 50.2 and 48.8 % (ff was not examined).

The same runs gave div_fmax_mhz 2356.5, 1869.7 and 2885.9 MHz (tt, ss, ff) with no wrong period below
fmax, the post-divider /2 and /4 at 4137 and 5452, 3244 and 4322, and 4987 and 6233 MHz, and the
prescaler at 5524, 4217 and 6411 MHz. The blocks bench took 262, 239 and 346 s of wall time and 545,
535 and 682 s of CPU. The drawn ring's bench (`signoff sim signoff/lithe-tile-ring.toml ring --corner tt`,
lt_postdiv among its loads) gave 1862.4 MHz, as before, in 40 s.

The retimed cell takes a new select more slowly in its window, because each window latch is written
through its feedback from the first latch's output. With a held clock (a scratch deck, schematic,
pins moved from 10 to 01 once) it went from /4 to /2 at 2.0 GHz at ss and at 3.2 GHz at ff, and stayed
at /4 at 2.4 GHz at ss, where the former cell still changed. In `div_speed.sp` the /2 sweep starts with
that change at the highest frequency seen while riding (2640, 2077 and 3159 MHz at tt, ss and ff),
shows no right period there, and runs again from 1.56 GHz, which gives the figure. A select changes
only while the loop is locked (at most 1.2 GHz) or with the output gated, and a window latch that
has not taken a new word takes it in a later window, so the ring's top band at ff (2.5 GHz) is still
inside the limit.

Scratch runs of the former and the retimed cell side by side at /2 (ring through 100 ohm, 60 ps edges,
each with lt_clkbuf and 200 fF, 200 ns, the post-divider on a supply of its own):

| figure | former, tt | retimed, tt | former, ff | retimed, ff |
|---|---|---|---|---|
| post-divider power at 1.2 GHz | 162 uW | 179 uW | 173 uW | 192 uW |
| the same at 1.56 GHz | 210 uW | 231 uW | 225 uW | 249 uW |
| range of the stored node that holds 1 (former s0, retimed s1b) | 1.78 to 2.22 V | 1.69 to 1.91 V | 1.87 to 2.35 V | 1.75 to 2.01 V |
| range of the stored node that holds 0 (former s1, retimed s0b) | −0.06 to 0.30 V | −0.07 to 0.05 V | −0.07 to 0.31 V | −0.07 to 0.04 V |

The former nodes were pumped above the supply and up from ground by the mux gates and stayed there,
as seen in `div_speed.sp` at ff. The retimed nodes move by up to about 0.12 V at a ring edge and are
brought back by their feedback. The 17 to 19 uW more of the post-divider is about 0.25 % of the
loop's power at 1.2 GHz. The loop bench at tt (`signoff sim signoff/lithe-tile.toml loop --corner tt`,
715 s wall, 746 s CPU) gave power_mw 7.076 against 7.06 mW in the last CI run, locked = 1 and
model_error_pct 3.9 %. It was not run at ss or ff.

### Crossings

div_speed.sp and mmd_reload.sp were run once at each crossing (`python3 benches/ltsim.py DECK
--corner CROSSING`, schematic, run folders `build/run/crossings/CROSSING/DECK`). In this run the
fine sweep of div_speed.sp rises 2 % a period and the deck counts wrong periods more than 2 % below
fmax, so each fmax is good to 2 % on the low side. The figures in brackets are from the earlier
crossing run, with a fine sweep of 0.7 %. mmd_delay.sp was not run again, and its rows are from the
earlier run.

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | deck |
|---|---|---|---|---|---|
| MMD fmax, lowest over N = 12, 13, 15, 16, 23, 24 (MHz) | 1780, N = 15 (1805) | 2545, N = 15 (2585) | 1878, N = 23 (1902) | 2874, N = 15 (2922) | benches/div_speed.sp |
| MMD fmax, highest over the same N (MHz) | 1840, N = 16 | 2633, N = 24 | 1931, N = 12 | 2974, N = 16 | benches/div_speed.sp |
| post-divider fmax /2, /4 (MHz) | 3434, 3717 (3407, 3779) | 4663, 5975 (4568, 6019) | 3386, 4248 (3428, 4355) | 5141, 6167 (5286, 6152) | benches/div_speed.sp |
| prescaler fmax (MHz) | 4293 (4338) | 6273 (6485) | 4542 (4673) | 7194 (7108) | benches/div_speed.sp |
| 1.2 × the drawn ring's band 0 at vhi (MHz) | 1605 | 2417 | 1772 | 2797 | benches/ring_band.sp, extracted |
| div_ratio_errors_below_fmax | 0 (0) | 0 (0) | 0 (0) | 0 (0) | benches/div_speed.sp |
| reload: wrong cycles of 36 steps | 0 (0) | 0 (0) | 0 (0) | 0 (0) | benches/mmd_reload.sp |
| mmd_delay_spread_ps, earlier run | 0.15 | 0.10 | 0.10 | 0.05 | benches/mmd_delay.sp |
| mmd_ratio_errors, earlier run | 0 | 0 | 0 | 0 | benches/mmd_delay.sp |
| wall time, div_speed.sp / mmd_reload.sp | 269 / 164 s | 304 / 177 s | 257 / 158 s | 402 / 153 s | |

The MMDs, the post-divider and the prescaler clear their limits at every crossing, and no reload
step gave a wrong cycle. The lowest MMD fmax is 1780 MHz at ss_cold, 14 % above 1.56 GHz, and the
prescaler runs at more than three times the drawn ring's fastest band at the same crossing. Every
MMD figure is 1.3 to 1.6 % below the earlier run, inside the 2 % step of the present fine sweep. The
post-divider and prescaler figures moved by up to 3.3 % either way, about the 3 % to which the
deck's 25 ps steps give them. At ss_cold and ff_rc_high the first fine sweep of the /2 showed no
right period, and the sweep one coarse step lower gave the figure, as described below for the first
run at ff_rc_high.

### Post-divider /2 at ff_rc_high

The first run of div_speed.sp at ff_rc_high read 0 for the /2. Its coarse sweep's last right period
started at 5214 MHz, so the fine sweep started at 5112 MHz, and from there the output gave no rising
edge in 24 ring cycles. The cause lies in the bench, not in the cell. lt_postdiv and lt_clkbuf
contain no kit resistor or capacitor, and a /2 run of the two with the deck's clock, loads and 25 ps
steps (a scratch deck, not in benches/) gave the same waveform file at ff and at ff_rc_high. Two
effects of the bench met at the fine start:

- After the step from 1.56 GHz, in one of the two states of the /2 toggle, the output's first
  low stops near or above half supply (0.94 to 1.86 V from 5.1 to 5.4 GHz), at 5 ps steps as at
  25 ps.
- Near the limit, 25 ps steps (seven or eight a ring cycle) scatter the output's low from one
  period to the next by up to 1.5 V. At 5 ps it repeats every four ring cycles.

The fine sweep rose past the /2's limit at 25 ps steps before the output had shown one right
period. With the rerun, the second fine sweep started at 4822 MHz and gave 5286 MHz, 1.6 % above
the 5201 MHz of ff, where the cell is the same. The /4 and prescaler sweeps share the transient and
moved too, from 6361 to 6152 MHz and from 7051 to 7108 MHz, which is about the 3 % to which these
figures are good. At tt, ss and ff every sweep found a right period at its first start, and the
rerun deck gave every figure of the results table unchanged.

A rerun cannot hide a ratio error, because a sweep that starts at 1.56 GHz is not run again. With
the /2 select wired to d4 in a scratch copy of the cells (div_speed.sp, tt, schematic), the /2
showed no right period from 1.56 GHz, and the deck read 0 for the /2 and for div_fmax_mhz.

The scratch deck held the clock at one frequency after the step (ff, schematic). Every row was run
with the toggle in either state at the step, and the edge columns give both. The lowest level of
out is taken over every output period from the fourth on, and the rising edges are counted in the
last 40 ring cycles, where 20 is right. Half supply is 0.945 V.

| ring clock | lowest out per period, 5 ps | edges, 5 ps | lowest out per period, 25 ps | edges, 25 ps |
|---|---|---|---|---|
| 5.0 GHz | | | −0.02 to 0.25 V | 20, 20 |
| 5.1 GHz | 0.01 to 0.02 V | 20, 20 | −0.01 to 0.90 V | 20, 20 |
| 5.15 GHz | | | 0.01 to 1.26 V | 19, 15 |
| 5.2 GHz | 0.05 to 0.18 V | 20, 20 | 0.12 to 1.33 V | 10, 9 |
| 5.3 GHz | 0.37 to 0.67 V | 20, 20 | 0.33 to 1.81 V | 8, 10 |
| 5.4 GHz | 0.89 to 1.20 V | 10, 10 | | |

The /2 limit at ff is therefore between 5.3 and 5.4 GHz at 5 ps steps. Above it every other low
stays above half supply and the output reads /4. At the deck's 25 ps a held clock is right up to 5.1
GHz and a sweep can pass a few more periods up to about 5.3 GHz, so the deck's /2 figure is good to
about 3 %, on the low side, as stated for the testbench. The limit is set by the output path, not by
the toggle. From 5.1 to 5.4 GHz (5 ps) the low of d2 rises from 0.09 to 0.19 V and that of the mux
output y from 0.12 to 0.24 V, and the NAND output's high falls from 1.47 to 1.14 V.

### Wall time

Single-threaded, on a machine shared with seven other simulations (load average about 7).

| deck | tt | ss | ff | before |
|---|---|---|---|---|
| mmd_delay.sp | 57 s | 48 s | 59 s | 184, 191, 175 s |
| mmd_reload.sp | 159 s | 142 s | 156 s | 238, 163, 227 s |
| div_speed.sp | 232 s | 216 s | 298 s | 197, 184, 223 s |

mmd_reload.sp steps 23 ↔ 24, 15 ↔ 16 and 12 ↔ 24 (both directions) at −200, 0 and +200 ps from
the boundary and at 0.25, 0.8 and 0.95 of the old period, with 0 or 100 ps of skew between
ext, p3 and p2..p0, 36 steps in all. The offsets across the period avoid the capture edge. The times
in the table above are from the deck's former form.

The deck was later shortened without changing its steps or its check. Each step is placed from the
out edges already simulated and is launched right after the second boundary that follows the
previous launch, or one cycle sooner when the previous launch came more than 8 ring periods before
the end of its cycle (ahead of the capture edge), because the next cycle then already has the new
ratio. Steps at −200 and 0 ps go one boundary later, so the cycle that ends at their boundary
always has the new ratio. Every cycle from the fourth on is still checked, 64 in place of 108, and
the transient is 1.06 µs long in place of 1.77 µs at the same time step. CPU time fell from
90.5, 85.7 and 112.6 s to 55.0, 51.9 and 68.7 s (tt, ss, ff). With p0 of one word flipped in a
scratch copy the deck counted 2 bad cycles, and with p0 pulsed for 4 ns around one capture edge
it counted 1.

mmd_reload_full.sp (147 steps: 13 offsets from −300 to +300 ps and 11 across the period, skews
of 0, 50 and 100 ps) was started at tt and stopped unfinished after about 27 minutes, so it has no
result yet. Some of its offsets across the period fall inside the capture window, so a step with
skew there can give one mixed cycle.

A select and clear run of the former lt_postdiv at 1.56 GHz ss (sel stepped /1, /2, /4, /1, /4, /2, clr set
and released, at unrelated instants; a scratch deck, not in benches/) gave no pulse shorter than
the ordinary phases at /1 at any corner: 297 ps high at ss (duty 47 %), 308 ps at tt (48 %),
319 ps at ff (50 %). The duty was 51 % at /2 and 52 % at /4 at every corner.

## Design failures met

| failure | cause | fix |
|---|---|---|
| one cycle of 23 on half the 15 → 16 steps (cycle model, first version) | cell 4 free-running at ck/2N with three cells, random phase at the switch | cell 4 held in a fixed state while ext = 0 |
| one cycle of 28 on every 12 → 16 step (cycle model) | cell 4 held at x4 = 0, m4 = 0, one x3 period short of the four-cell state | held at x4 = 0, m4 = 1, which also forces cell 3's modin high |
| wrong ratios (11 of 13 N, N = 12 divided by 11), a runt on x1 after each boundary | clock device at the supply: when xb fell during ck high, the charge of the precharged pull-up stack lifted the stage-1 node to 1.0 V and discharged the second stage | clock device moved next to the stage-1 output in every flop of the dividers |
| MMD failed at 1.8 GHz ss, m1 pulsed twice a cycle | m2 fell 140 ps before the next ring edge, too late for cell 1's m stage | m pull-ups 0.84 → 1.26 um, modout inverter 0.42/0.84 → 0.84/1.26 um (fails at 2.1 GHz ss now) |
| post-divider /4 duty 54 % at ss | /4 toggle at 0.6 size, unequal rise and fall of d4 | /4 toggle at the /2 size, d4 inverter 0.84/1.26 um |
| post-divider /2 stuck at /4 at 1.56 GHz ss (previous version) | nor3 window clock with three pMOS in series too slow | nor2 of ck with a precomputed busy |
| post-divider: output pulses of 22.9 % (ss) and 14.1 % (ff) of the /1 period when sel moved at the window's closing edge (design review D5; postdiv_select.sp on the former cell) | dynamic select latches closing at the common rising edge, their nodes left between levels for a /4 period with both mux paths half on; with the pins from the reference-clock logic the phase repeats at every P change in lock | sel and clr retimed through static first latches on d4 and static window latches |
| post-divider: a step between /2 and /4 could divide one /4 period by 1 (found by reading the retime) | the logic's code 10 for /4 moves both pins, and the two first latches can take them at different closing edges, giving 00 | thermometer code in lt_dvfs (11 for /4), so that such a step moves one pin |
| post-divider: first /1 pulse after /4 of 44.2 % at ss (postdiv_select.sp), steady pulses 47.7 % | the window latch wrote its node through a minimum inverter and tgate against its own feedback, and the mux took s1b from a second inverter; s1b settled only at the ck rising edge and held the first edge back 30 ps | the mux takes s1b and s0b from the stored nodes, the first latches' select outputs 0.84/1.68 um and the window's select tgates 0.84 um: 47.3 % |
| bench: postdiv_select.sp's operating point failed (gmin and source stepping) and its transient operating point ran for 10 minutes | `.options klu` with the static latches | the deck runs without KLU |
| bench: every step of postdiv_select.sp read as a wrong ratio | the /4 output rises 235 ps (tt) after the /1 edge that the check expected, more than its quarter-period tolerance | the first edge of a /4 period may come up to 0.6 of a ring period after the common edge, and the spacing of the edges is checked |
| bench: mmd_reload.sp took 278 s at tt | two cycles of the new ratio observed before the next step | next step two boundaries later at the earliest, which every check still covers |
| bench: div_speed.sp took 400 s at ss and 383 s at tt | six or seven steps of 80 ring periods | four steps from 1.56 GHz, 66 periods, 52 once the MMDs have failed (since replaced by the sweep) |
| bench: every meas failure ends the run | the runner treats ngspice "Error:" lines as failures | edges counted from the waveform before any meas |
| bench: compose of negative offsets gave three values for four | ngspice reads "-200p -50p" as a subtraction | compose start/stop/step |
| bench: MMD fmax of 4.2 GHz at tt from a bisection | the MMD is wrong from 2.5 to 3.5 GHz and right again at 3.8 GHz, and the first cycle after a frequency step is always right | sweep up from 1.56 GHz, count a period only after one right period in the sweep |
| bench: operating point of div_speed.sp did not converge, transient op did not finish | clock source at half supply at phase 0 | clock starts a quarter cycle early, low |
| bench: operating point of mmd_delay.sp did not converge at ff (gmin and source stepping failed) with lt_pfd as load, nor without it | dynamic flop nodes with no DC path, convergence left to chance | `uic` in mmd_delay.sp and div_speed.sp |
| bench: mmd_delay.sp took 184 s at tt | 13 runs of 4N + 2 periods, each with an operating point | one run, the ratio stepped in the steady cycle, 2N periods a ratio |
| bench: post-divider and prescaler limits moved by up to 3 % between 25 ps and 8 ps steps | 6 to 12 steps a cycle at 3.3 to 7.2 GHz | a second transient at 10 ps was tried and dropped (next row); the figures are stated to about 3 % |
| bench: the 10 ps second transient stopped with "timestep too small" at ss and gave a prescaler fmax of 0 | a chunk stop was not honoured and the clock frequency, exponential in its own phase, diverged | one transient at 25 ps, and the clock frequency clamped at 12 GHz |
| bench: post-divider /2 fmax of 0 at tt, prescaler at ss, MMD N = 23 at ss | the fine sweep started at the start of the last right coarse period, which can be at the limit, and a divider that had just gone wrong could stay wrong there | two periods at 1.56 GHz before every fine sweep, which starts 2 % lower |
| bench: post-divider /2 fmax of 0 at ff_rc_high | the fine sweep started at 5112 MHz, 2 % under a coarse result above the /2's limit at 25 ps steps, and the output lost the period after the step from 1.56 GHz and then scattered above half supply while the clock rose | a sweep with no right period is run again lower, the coarse one from 1.56 GHz and the fine one a coarse step lower, twice at most |
| bench: one wrong period below fmax at ss | the /4 post-divider, watched in the prescaler's sweep, failed once at 4346 MHz, 0.2 % under its own sweep's 4355 MHz | wrong periods within the sweep's 1 % resolution are reported, not counted |

## Not done

- mmd_reload_full.sp has no finished run at any corner.
- The capture aperture was measured at ss only, in 50 ps steps. The reload decks place their
  coarse offsets away from the capture edge.
- postdiv_select.sp runs at 1.2 GHz only, and sweeps sel, not clr, whose release comes with the
  output gated. Its 2 ps steps do not reach the metastable point of a first latch, so the
  latches' resolution time constant was not measured.
- The loop bench was run at tt only after the retime.
- div_speed.sp sweeps six of the thirteen ratios. The other seven are checked at 1.2 GHz only
  (mmd_delay.sp).
- No division check at the ring's lowest frequency (600 MHz), where the dynamic nodes of the
  flops hold longest, and no mismatch samples.
