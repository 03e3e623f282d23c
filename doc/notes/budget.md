# Loop and noise budget

The loop and noise budget is computed in Python from the block tables (`doc/tables.md`). `budget/loop.py`
gives the bandwidth and phase margin of every entry of the calibration sweep, and `budget/jitter.py` gives the
jitter at 1.2 GHz at one corner. The jitter is an estimate from simulated sensitivities and device noise.
ngspice has no periodic noise analysis and its devices are silent in transient, so no figure below is the
jitter of a transient run.

## Loop

For every calibration entry the open loop is

    G(s) = Icp / 2π · Z(s) · 2π K / (s N) · exp(−s T/2),    T = 20 ns

with K the local slope dF/dV of the entry's band at its lock voltage (derivative of the shape-preserving cubic
through the `ring.txt` points) and Icp the mean of the up and down currents of the entry's code at the lock
voltage (linear in `pump.txt`). Z is the filter from the pump node to `vctrl`: C1 at the pump node, R2 in
series with C2, and R3 into C3, all from `scalars.txt`. The bandwidth is the unity-gain frequency, which must
be the only crossing between 1 kHz and 1 GHz. The phase is unwrapped along the filter's response, so the
margin is never read across the −180° wrap.

The script fails, naming the file and line, on a missing, short or garbled table, a band with fewer than five
points, a missing scalar, a repeated entry, an entry with `locked` = 0, and a missing entry. An entry is
required for every N from 12 to 24 in every band whose curve holds N × 50 MHz between vlo and vhi, at the
three count phases. The window taps may lie up to 10 mV outside a band's measured points, and the curve is
then extended along its end segment. An entry that the band table does not require is evaluated and listed
as a comment.

The binding figures (`bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`) are taken over the entries whose lock voltage
lies inside [v1, v2], the window that the in-band rule admits. An entry that locks between vlo and v1 or
between v2 and vhi is reached only through the band override or by drift after calibration, and is reported
beside them as `bw_min_outside_mhz`, `bw_max_outside_mhz` and `pm_min_outside_deg`. The sweep must still hold
every entry, inside the window or not. In the blocks bench run by hand at tt, the admitted entries gave
1.29 to 2.03 MHz and 54.1°, and the rest 0.90 to 1.37 MHz and 53.0°: near vlo the control device is weak, the
logic's lower chord overstates the slope there, and the code comes out too small.

| command | output |
|---|---|
| `python3 budget/loop.py TABLES_DIR [--enforce]` | `entries`, `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, each followed by a comment naming the entry that sets it, and `loop_limits_met` |

The exit status is non-zero on any input fault. A figure that misses the specification's limits (1 to
4 MHz, at least 50°) sets `loop_limits_met` to 0 and is named on stderr, so that signoff still receives the
figures, and fails the run only with `--enforce`. The loop's design target (1.2 to 2.7 MHz, at least 55°)
is not checked by the script.

## Jitter estimate

### Method

The lock point is the corner's N = 24 entry whose lock voltage lies nearest vmid (or `--band`, `--vctrl`
and `--code`). The script runs five decks against the header and netlist it is given, one simulation at a
time.

| deck | circuit | analysis | gives |
|---|---|---|---|
| `benches/isf_ring.sp` | two rings at the lock point, each fed by its own `lt_bias`, 30 fF on `out` | one transient, trap, period / 200 maximum step, 20 kicks of 0.5 fC on n1 of one ring, the first at 4 ns, spaced 2 + 1/20 periods | impulse sensitivity of n1 (rad/C), the cycle's node voltages |
| `benches/noise_ring.sp` | ring and `lt_bias`, n1, n2, n3 held at one of 12 points of the cycle, `pbias`, `nbias`, `ibias` held at their cycle means | `.noise` 1 kHz to 1 GHz at each of the 12 points, in one run | short-circuit noise current into n1, which only the first stage's devices reach |
| `benches/isf_bias.sp` | ring and `lt_bias` | seven transients, 50 steps a period, ±1 µA into `ibias`, ±2 µA into `pbias` and `nbias` | dF/dI and the mean moves of `pbias` and `nbias` |
| `benches/noise_ring_bias.sp` | ring and `lt_bias`, n1, n2, n3 held, bias nodes free, a noiseless controlled source giving a · v(pbias) + b · v(nbias) | `.noise`, then `.ac` from a current into `ibias` | frequency noise of the whole bias network, and its path from the `ibias` node |
| `benches/noise_bias.sp` | `lt_bias` alone, `ibias` held at the ring's diode voltage | `.noise` | noise current of `lt_bias`'s ibias output |
| `benches/noise_cp.sp` | `lt_cp` with `iref` from `lt_bias`, up and dn both on, code of the lock entry, `out` held at the lock voltage | `.noise` | pump noise current while both sides conduct |

Each kick's phase shift is read from the edges of n1 (both directions) against the unkicked ring, averaged
from one period after the kick to the start of the next kick's pulse, less the shift before it. The window
holds two or three edges, a period of both directions. If the kicks leave a gap of more
than 0.1 of a cycle (the table's period was off), the run is repeated once with the measured period, and the
estimate fails if the gap stays. The bound was 0.2 before: on tables 29 % off the ring's period (ss tables
with the tt header, a check outside CI) the kicks fell in four groups with gaps of 0.197, missed the
sensitivity's peak and trough, and gave an rms about 13 % low. At ss the gap is 0.056.

In `noise_ring.sp` each white level A(φ) and flicker coefficient B(φ) is fitted as S(f) = A + B/f from 1 kHz
to 100 MHz. With h(φ) the measured sensitivity, the free-running phase noise (single-sided, rad²/Hz) of the
three stages is

    S_stages(f) = 3 · [ mean(h² A) + mean(h √B)² / f ] / (2π f)²

so white noise enters through the ISF's rms and flicker through its mean, weighted by the noise over the
cycle (Hajimiri and Lee). The bias network modulates every stage together, so it is taken as frequency noise.
The frequency is treated as a function of `pbias` and `nbias`: b = dF/dV(nbias) follows from the nbias
injection, which leaves pbias alone, and a = dF/dV(pbias) from the pbias injection. The ibias injection must
then agree with a and b within 10 % (it did within 0.5 %). `noise_ring_bias.sp` reads a · v(pbias) +
b · v(nbias) as its output, so every bias device, `lt_bias` included, enters with its correlation and its
path to the starver gates, and S_φ = S_f / f². The `lt_bias` share is its own noise current times the
path's \|T\|², and the ring's bias leg is the remainder.

Each source is then shaped by the closed loop of the lock entry, H = G / (1 + G):

| source | at the output |
|---|---|
| ring stages, ring bias leg, `lt_bias` ibias | free-running S_φ · \|1 / (1 + G)\|² |
| pump | S_I · d · (2π / Icp)² · N² \|H\|², with d = `pfd_reset` · 50 MHz |
| filter resistors | 4kT (R2 \|T2\|² + R3 \|T3\|²) · K² / f² · \|1 / (1 + G)\|², T2 and T3 from each resistor's series noise to `vctrl`, T from the header's `.temp` |
| reference | N² \|H\|² · the stated crystal: −130 dBc/Hz at 1 kHz, −150 at 10 kHz, −160 floor |
| dividers and detector | N² \|H\|² · −150 dBc/Hz referred to the detector input |
| output buffer | −150 dBc/Hz at the output, not shaped |

The dividers, detector and buffer are not simulated. Their floor is a stated assumption: −150 dBc/Hz at the
50 MHz detector input equals 0.71 ps rms on every reference edge, several times the thermal jitter of a chain
of a few tens of static gates, so it is taken as a bound. The jitter is the phase noise integrated from
10 kHz to 25 MHz, over 2π · 1.2 GHz.

| command | output |
|---|---|
| `python3 budget/jitter.py TABLES_DIR --header HEADER --netlist NETLIST --workdir DIR [--plot PNG] [--limit-ps X]` | lock point and loop, ISF (`isf_rms_rad_per_fc`, `isf_dc_rad_per_fc`, `isf_dc_over_rms`), free-running phase noise at 100 kHz and 1 MHz, `jitter_ps`, `jitter_SOURCE_ps` and `share_SOURCE_pct` for each source, `jitter_group_GROUP_ps` for the budget's lines |

It fails on any input fault, a failed simulation, kicks that do not cover the cycle, and, with `--limit-ps`,
an estimate above the limit. At ss the simulations took 63 to 68 s of CPU on one thread, with other runs
on the machine, of which the kicked transient took 30 s and `isf_bias.sp` 13 to 14 s.

### Results

On the drawn ring (extracted, with the starvers at about three times their diodes' current) the estimate is 3.66 ps
at tt, 3.80 ps at ss and 4.26 ps at ff, from the blocks bench of the clean-clone CI run of commit 8f876f0. CI now
runs it at ss alone, where the row binds. The tables below are the schematic of the first cut and keep its breakdown.

Made by `budget/jitter.py` at tt, ss and ff on tables from the first cut's `lt_ring` (fixed part filtered and degenerated,
control part degenerated and folded, bias leg at three times the previous current) and the unchanged `lt_bias`,
schematic. The ring tables come from `ring_band.sp` on the same cells, the calibration by the logic's rule (see the
loop results below), run folders `build/run/ring2-jit/ring2-band-c/CORNER`. Every figure is an estimate.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| lock point (band, vctrl, code) | 2, 0.854 V, 6 | 1, 0.961 V, 8 | 5, 0.934 V, 6 | |
| loop bandwidth, phase margin | 1.67 MHz, 55.8° | 1.67 MHz, 55.2° | 1.97 MHz, 54.2° | |
| ISF rms, mean (rad/fC) | 0.0143, −0.0023 | 0.0183, −0.0019 | 0.0110, −0.0019 | |
| free-running, stages only, 1 MHz | −95.5 dBc/Hz | −93.7 dBc/Hz | −97.3 dBc/Hz | |
| free-running, with bias, 1 MHz | −89.6 dBc/Hz | −89.3 dBc/Hz | −90.5 dBc/Hz | |
| ring stages, white | 3.15 ps | 4.17 ps | 2.24 ps | |
| ring stages, flicker | 1.65 ps | 1.77 ps | 1.27 ps | |
| ring bias leg | 5.76 ps | 5.83 ps | 4.67 ps | |
| ring, in all | 6.77 ps | 7.38 ps | 5.34 ps | ≤ 6 |
| `lt_bias` ibias | 0.56 ps | 0.44 ps | 0.49 ps | |
| pump | 1.10 ps | 1.19 ps | 0.95 ps | |
| pump and bias | 1.23 ps | 1.27 ps | 1.07 ps | ≤ 3 |
| filter resistors | 1.53 ps | 1.54 ps | 1.29 ps | ≤ 2 |
| reference | 0.09 ps | 0.09 ps | 0.10 ps | ≤ 2 |
| dividers, PFD, buffer (floor) | 0.29 ps | 0.29 ps | 0.32 ps | ≤ 2 |
| **jitter, 10 kHz to 25 MHz** | **7.05 ps** | **7.66 ps** | **5.60 ps** | ≤ 8 (row ≤ 12) |
| simulation time, one thread, shared machine | 78 s | 66 s | 85 s | |

The estimate meets the specification's 12 ps and the stretch of 10 ps at every corner, and the budget's 8 ps as well.
The ring line is still above its 6 ps share of the budget at tt and ss. The ring's own bias leg remains the largest source (58 % of
the variance at ss), followed by the stages' white noise (30 %). Within the leg, a `.noise` breakdown at the ss lock
point ranks the pbias and nbias diodes (`xmpd`, `xmnb`) first, then the pbias copy (`xmpm`) and the fold mirrors, with the
fixed part and its filter now small. `budget/jitter.py` writes the phase noise by source to `phase_noise.txt` in its
run folder, and `make datasheet` draws it from the last sign-off run as `doc/plots/phase_noise_ss.png`.

### Attempts at ss

| attempt | cells | `lt_bias` ibias | ring bias leg | jitter at ss |
|---|---|---|---|---|
| 0 | first re-centred cells: fixed part 2 × `ibias` at l = 1, control part capped by a mirror | 26.2 ps | 13.8 ps | 30.0 ps |
| trial | 0 with 500 kΩ and 4 pF on the fixed and cap mirror gates, on a copy | 1.44 ps | 11.3 ps | 12.4 ps |
| 1 | fixed part 4 × `ibias` at l = 2 behind 1 MΩ and 4 pF with a start-up bypass, control part degenerated by 3.3 kΩ and folded, leg at twice the current | 0.61 ps | 8.69 ps | 10.0 ps (tt 9.57 ps) |
| 2 | 1 with the whole leg at three times the previous current (twice in attempt 1) | 0.74 ps | 8.33 ps | 9.94 ps |
| 3 | 2 with 0.18 V of res_high_po degeneration under the `ibias` diode and the fixed-part mirror | 0.44 ps | 5.83 ps | 7.66 ps (tt 7.05, ff 5.60 ps) |

Attempts 1 and 2 locked at different points (band 1 at 0.927 V and band 0 at 0.671 V), because the calibration moved
with the tables, so their difference understates what the extra current did. The `.noise` breakdown (not kept as a deck)
showed why attempt 2 gained so little. The fixed-part mirror, whose noise power scales with its gm, ran in moderate
inversion and stayed the largest single source. Degeneration took it from the first place to a small one, and it also
cut the share of the filter resistor, which drives the same gate.

### Checks

- Kick size at tt (band 1, 0.923 V, cells of 21:53): ISF rms 0.01695, 0.01704 and 0.01732 rad/fC at 0.5, 1
  and 2 fC, mean −0.0028, −0.0032 and −0.0040 rad/fC. The mean grows with the kick, so 0.5 fC is used; its
  mean is still about 15 % high, which overstates the small flicker term.
- The bias network was first taken the other way, as the short-circuit noise currents into the held `ibias`,
  `pbias` and `nbias` nodes times the measured dF/dI of each. On an earlier version of the cells it gave 31.81 ps at ss,
  27.02 ps at tt and 23.63 ps at ff, against 31.79, 27.07 and 23.70 ps from the present form. That form
  ignores the path's frequency response, so it cannot judge a filter, and it was replaced.
- Before the first kick the two rings' edges agree within 0.001 of a period, and a kick's shift has settled
  within one period (1 fC at tt: 3.85 ps after one period, 3.852 ps after two). On the ss tables, with kicks
  4 + 1/20 periods apart, the edges one to two periods after a kick lay 0.6 fs on average from the shift
  averaged two to four periods after it, inside the 1 to 2 fs scatter of single edges. Averaging from one
  period to two instead moved the ISF rms by at most 0.01 % on the same transients.
- At ss the ring's period is within 100 ppm of its final value 3.5 ns after the start. A tail of about 90 ppm,
  the same in both rings, then fades over about 15 ns.
- The ISF mean is about 1 % of its rms and depends on where the kicks fall in the cycle, because the ISF is
  steep just after the rising edge of n1. At ss, kicks spaced 4 + 1/20 and 2 + 1/20 periods gave a mean of 7.9
  and 6.3 · 10⁻⁵ rad/fC with the rms within 0.4 %. The flicker term, which weights the ISF by the noise over
  the cycle, moved by about 1 %.
- The stages alone give −94 to −98 dBc/Hz at 1 MHz from 1.2 GHz with the ring drawing 1.1 to 1.8 mW, the
  usual level of a ring oscillator.
- The ibias injection in `isf_bias.sp` agreed with the pbias and nbias model within 0.1 to 0.8 % on every run of
  the present cells.

## Loop results

Made by `budget/loop.py` on the tables of the jitter results above, schematic. The calibration file is made by hand
by the logic's rule, not by the model: an entry for every N from 12 to 24 in every band whose curve holds N × 50 MHz
between vlo and vhi, the lock voltage solved on the band curve, and code = round(0.792 · 12 N / S), rounded half up
and clamped to 1..15. S is the local slope at the lock voltage in counts of ring / 16 over 192 reference cycles per
0.28 V, taken from the curve's derivative rather than from the logic's two chords.

| figure | tt | ss | ff |
|---|---|---|---|
| entries | 129 | 78 | 186 |
| codes used | 6 to 11 | 6 to 11 | 5 to 11 |
| bw_min_mhz | 1.64 (n 12, band 8, code 8, 0.563 V) | 1.52 (n 16, band 3, code 6, 0.637 V) | 1.68 (n 18, band 7, code 5, 0.669 V) |
| bw_max_mhz | 1.83 (n 17, band 5, code 6) | 1.69 (n 24, band 0, code 8) | 2.01 (n 16, band 11, code 6) |
| pm_min_deg | 55.3 (n 17, band 5, code 6) | 55.1 (n 24, band 0, code 8) | 54.1 (n 18, band 7, code 5) |
| loop_limits_met | 1 | 1 | 1 |

Every entry meets the specification's 1 to 4 MHz and 50°. The band curves no longer flatten, so no code reaches 15,
and the bandwidth spans only 1.52 to 2.01 MHz over all entries and corners. The rounding of the code sets most of the
spread. The lowest margin, 54.1° at ff, is just under the 55° design target.

The previous tables (the cells with the control limit) gave bw_min 0.89, 1.12 and 0.63 MHz and pm_min 52.9, 54.8
and 39.8° at tt, ss and ff, every failing entry locking on a flat band top with code 15.

## Interim inputs

The block benches do not yet write the tables folder, so the runs above used folders made by
`tests/cases/budget/make_corner_tables.py`: `ring.txt` from `benches/ring_band.sp` (its `ring_table.txt`),
`pump.txt` from `benches/cp_current.sp` (`cp_table.txt`), both run on the same netlist as the jitter decks.
The scalars are typed from the design notes (`lt_bias` taps and settling, `lt_pfd` reset width, `lt_lpf`
values scaled per corner from `lpf_ac.sp`'s zero and total capacitance). `calibration.txt` is made by hand,
not by the model, with `locked` = 1 everywhere. With `--rule logic` the code follows the logic's count rule above,
otherwise round(2π · 1.8 MHz / (5 µA · 16 kΩ · K/f · 50 MHz)), both clamped to 1..15. `pump.txt` was taken from the
earlier runs of the same cells, because `lt_bias` and `lt_cp` had not changed since. The unit tests use the synthetic set in
`tests/cases/budget/tables/`.

## Known limits

- The attempt and loop tables above come from interim tables, before the blocks bench wrote its own; the
  sign-off figures are in the next section.
- The bias nodes are held at their cycle mean in the stage decks, and the stages are frozen at one point in
  the bias network deck. The bias nodes' ripple within the cycle is left out.
- Noise on the supply and substrate is not included. The dividers, detector and buffer are a stated floor,
  not a simulation.
- The pump's noise is taken as its noise with both sides on, for the reset pulse only. Its noise while
  steering into `dump` is taken as not reaching `out`.
- The loop is linear and continuous-time with the detector's sampling as a half-period delay. Spurs and
  cycle slips are outside it.

## Sign-off results

From the clean-clone CI run's `signoff run`, bench `blocks`, on the tables that bench wrote at each corner
and the model's calibration sweep (schematic tables, model sweep; the jitter is an estimate from simulated
sensitivities and device noise). Bandwidth and phase margin are over the entries locking inside [v1, v2].

| figure | tt | ss | ff |
|---|---|---|---|
| calibration entries (inside [v1, v2]) | 129 (102) | 78 (66) | 186 (156) |
| bw_min_mhz, bw_max_mhz | 1.29, 2.03 | 1.42, 1.99 | 1.40, 2.15 |
| pm_min_deg | 54.1 | 52.4 | 53.1 |
| bw_min_outside_mhz, pm_min_outside_deg | 0.90, 53.0 | 1.05, 55.5 | 0.97, 48.7 |
| jitter_ps | 6.59 | 7.68 | 5.60 |
| ring (stages and bias leg) | 6.31 ps | 7.41 ps | 5.34 ps |
| pump and bias | 1.16 ps | 1.26 ps | 1.04 ps |
| filter resistors | 1.45 ps | 1.54 ps | 1.29 ps |
