# Detector, charge pump and loop filter

The phase path is a static tri-state PFD (`lt_pfd`), a current-steering charge pump with a 4-bit code
(`lt_cp`) and a third-order passive filter with a force switch (`lt_lpf`). All figures below are schematic
simulations with junction areas and estimated wire loads, made with the decks named in each table.

## Ports

| cell | ports (in order) |
|---|---|
| `lt_pfd` | `ref fb up dn vdd vss` |
| `lt_cp` | `up dn code3 code2 code1 code0 en iref out vdd vss` |
| `lt_lpf` | `in vctrl frc_en frc_v vdd vss` |

| pin | load or drive |
|---|---|
| `lt_pfd` ref, fb | about 4 fF each (two gates), driven in the benches through 200 Ω with 100 ps edges |
| `lt_cp` up, dn | 4.5 fF each (one NAND input, 2 µm + 2 µm) |
| `lt_cp` iref | sinks 10 µA from `lt_bias`; the pin sits at 0.92 V (tt), so the source needs that compliance |
| `lt_cp` code, en | static, one inverter or NAND input each |
| `lt_lpf` frc_en | 17 fF |
| `lt_lpf` frc_v | must settle the filter (23 pF) through at most 5 kΩ plus the switch |
| `lt_lpf` vctrl | drives the ring gates and the `lt_vwin` comparators only (30 fF assumed in the benches) |

## lt_pfd

Each input clocks its own static D = 1 flip-flop built from NAND and NOR gates. The master is a NAND pair
(`x = nand(clk, mb)`, `mb = nand(clrb, x)`) and the slave a NOR pair (`y = nor(clk, q)`, `q = nor(mb, y)`).
The clear is the NAND of `up` and `dn`, delayed by one starved inverter and one plain inverter, and acts
on `mb` of both masters, so a clear reaches the outputs through two gates. A clear released while the
clock is high leaves `q` low until the next rising edge.

The minimum pulse must stay within 150 to 300 ps at every corner, while a gate chain alone spreads by
1.7 to 2 between ff (-40 °C, 1.89 V) and ss (125 °C, 1.71 V). The starved inverter takes its current from a
pfet diode, an nfet diode and a 10 kΩ `res_high_po` in series, so the current is
(vdd - Vsg - Vgs)/R. The thresholds are highest at the cold fast corner, so this stage is slower at ff
than at ss and flattens the spread. A 0.5 µm always-on pfet in parallel with the starving device keeps
the clear alive if the bias collapses (ss at -40 °C). The bias branch draws about 5 µA.

| device | size (µm) | reason |
|---|---|---|
| starving pfet | 24 / 0.3 | sets the clear delay, about 20 ps of the pulse at ff |
| bias diodes (pfet, nfet) | 2 / 0.3 each | low current density, so their drop stays near threshold |
| bias resistor | 10 kΩ, w = 0.35 | about 5 µA at tt |
| floor pfet | 0.5 / 0.3 | bounds the clear delay if the bias current stops |
| clear-path gates (`mb` NAND, `q` NOR) | nfet 2, pfet 3 to 4 | the two gates every clear passes |

| figure (`pfd_reset.sp`) | tt | ss | ff |
|---|---|---|---|
| `pfd_min_pulse_ps` | 215 | 273 | 170 |
| `pfd_gain_ok` | 1 | 1 | 1 |

`pfd_gain_ok` checks that up − dn width follows offsets of ±50 ps and ±1 ns with the right sign and within
30%. The PFD draws 18 µA average at 50 MHz (tt, aligned inputs), including the 5 µA bias.

## lt_cp

The pump is built from 5 µA units: 15 nfet sources (4/1 µm) and 15 pfet sources (8/1 µm) in binary
groups, each group selected by gating its mirror gates to the bias line or to the rail. Each unit is a
separate instance with the same geometry as the reference devices, because the PDK's threshold shift
depends on the total device width and `mult` on a PDK device does not scale its current.

Steering is done by the cascodes. Each bit has two cascodes on each side, one to `out` and one to `dump`,
and the steering logic switches their gates between the cascode bias and the off rail. No switch sits in
the headroom, so at ss, 1.71 V and 1.2 V the pfet source and cascode share the full 0.51 V. Each bit has
its own cascodes at the reference's current density, so every source sits at the reference's drain
voltage for every code. An earlier version with one shared cascode pair moved the source drain by about
0.1 V between codes 1 and 15 and gave 3 to 4% of code-dependent mismatch.

The references are wide-swing cascode mirrors. `iref` enters the cascode gate node, and a 23 kΩ
`res_high_po` drops it to the mirror gate, so the mirror and output sources sit at about 0.15 V of
drain-source voltage. Replicas of both references generate the cascode gate levels `vcn` and `vcp`
for the steering drivers (two replicas on `vcp`), because the drivers take a few µA of gate charge that
would move every mirror if drawn from `iref`. The first version biased the cascode gates from a diode
branch fed by the pfet mirror, which also fed the nfet reference; the DC solution with all currents at zero
was stable and the pump delivered nothing. The resistor-biased reference has no such state.

| device | size (µm) | reason |
|---|---|---|
| nfet source unit | 4 / 1 | 5 µA at about 0.15 V of drain voltage, near weak inversion for headroom |
| pfet source unit | 8 / 1 | the same for the up side, 0.51 V of headroom at ss and 1.2 V |
| nfet cascode, per unit | 0.75 / 0.3 | current density of the reference cascode (1.5 / 0.3 at 10 µA) |
| pfet cascode, per unit | 1.5 / 0.15 | short, so the steering drivers switch a quarter of the gate charge of l = 0.3 |
| reference resistors | 23 kΩ, w = 0.35 | i·r of about 0.23 V between cascode and mirror gates |
| pfet cascode gate driver | nfet 8, pfet 8 | the gate reaches `vcp` within the minimum pulse (checked at tt) |

`dump` is held at `out` by an nmos-input and a pmos-input five-transistor OTA in parallel (20 µA tail
each), so one of them covers each end of the 0.5 to 1.2 V window at every corner. `dump` carries only
0.25 pF, so that it recovers within a few ns after a long one-sided pulse. The pfet cascode gates swing
from vdd to `vcp`, pulled down by an nfet because `vcp` is only 0.45 to 0.6 V. The nfet cascode gates
swing from 0 to `vcn` through an lvt nfet pass with a pfet beside it. The pfet barely turns on from `vcn`,
but at ss it finishes the rise where the nfet runs out of gate drive. The `up` and `dn`
paths each have a NAND with `en`, three inverters for the true phase and two inverters plus an open
transmission gate for the complement, so both phases arrive together and the drivers settle within the
minimum pulse.

| figure (`cp_current.sp`) | tt | ss | ff |
|---|---|---|---|
| `cp_mismatch_max_pct` (codes 1 to 15, 0.5 to 1.2 V) | 1.57 | 1.95 | 1.41 |
| `cp_leak_na` (idle, and `en` = 0) | 0.003 | 0.07 | 0.004 |
| `cp_i_code8_ua` (mean at 0.85 V) | 40.06 | 40.08 | 40.00 |

`cp_table.txt` in the run folder lists every code and window point. At tt the pump draws 118 µA from vdd
at code 8 (40 µA of pump current, 40 µA in the references and replicas, 40 µA in the dump follower), plus
the 10 µA of `iref`, and 153 µA at code 15. The sources keep running into `dump` when `en` = 0, so the
current does not fall with `en`.

## lt_lpf

| element | value | device |
|---|---|---|
| C1 | 0.73 pF | one 19.1 × 19.1 µm MIM |
| R2 | 16 kΩ | `res_high_po` w = 1.41, l = 68.2 µm |
| C2 | 21.9 pF | eight 37 × 37 µm MIM |
| R3 | 8.6 kΩ | `res_high_po` w = 1.41, l = 36.3 µm |
| C3 | 0.4 pF | one 14.1 × 14.1 µm MIM |

`cap_mim_m3_1` is 2.0 fF/µm² in the model (area term only, ±11.5% at the high and low corners). The filter
uses 11 500 µm² of MIM, `lt_cp` another 2 560 µm² of decoupling and source caps, and `lt_pfd` none.

The force switch is two transmission gates (lvt nfet 10/0.15 µm, pfet 20/0.15 µm) from `frc_v` to `vctrl`
and to the C2 node, so release leaves no charge between C2 and the rest of the filter. A standard nfet
barely conducts at mid-window at ss, hence the lvt devices.

| figure (`lpf_ac.sp`) | tt | ss | ff |
|---|---|---|---|
| `lpf_zero_khz` | 450 | 335 | 609 |
| `lpf_pole3_mhz` (30 fF on vctrl) | 39.8 | 29.7 | 53.6 |
| `lpf_ctot_pf` | 23.3 | 26.2 | 20.7 |
| `lpf_z_1mhz_kohm` | 16.5 | 18.9 | 14.7 |
| `lpf_frc_ohm` (worst of 0.5, 0.85, 1.2 V) | 431 | 484 | 408 |

The zero moves by about ±30% over the corners because R and C both follow the corner. The loop gain
depends on Icp·R2, and Icp follows 1/R through `iref`, so the calibrated loop sees the zero move but not
the gain.

## Static phase error

`pfdcp.sp` drives the PFD and pump (code 8) through the real edges, loads the pump with `lt_lpf` forced to
each window point through 5 kΩ, and integrates the pump output current over a reference cycle with `fb`
100 ps early and 100 ps late. The zero-charge offset is interpolated between the two. Two details of the
deck matter. It needs `.options trtol=1`, because with the default the integrated charge of the near-equal
up and dn pulses moves the result by up to 40 ps (checked against a run at a 5 ps maximum step). It also
starts the detector idle with `.ic v(up)=0 v(dn)=0`, because the DC solution can hold one PFD output high,
which drags `dump` to a rail for the first cycles. Without it, mismatch samples read up to 534 ps. The deck
runs in 24 to 27 s at one thread.

| figure (`pfdcp.sp`) | tt | ss | ff |
|---|---|---|---|
| `spe_ps`, nominal | 23 | 39 | 26 |
| `spe_ps`, mismatch samples (4 at tt and ff, 6 at ss) | 8 to 43 | 29 to 43 | 17 to 64 |

The mismatch samples were run outside signoff with copies of the PDK header that set `MC_MM_SWITCH=1` and
seeds 21 to 26 (ss), 31 to 34 (tt) and 41 to 44 (ff). The 30-sample runs that signoff makes have not been
run here.

## Crossings

Every bench was run once with the final cells at ss and -40 °C, and at ff with 125 °C and 1.71 V
(`.temp` and `-p vdd=1.71` on copies of the decks).

| figure | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|
| `pfd_min_pulse_ps` | 327 | 206 |
| `cp_mismatch_max_pct` | 2.16 | 3.87 |
| `cp_leak_na` | 0.003 | 0.074 |
| `spe_ps` | 117 | 26 |
| `lpf_zero_khz` | 366 | 558 |
| `lpf_frc_ohm` | 804 | 280 |

The PFD minimum pulse misses its 300 ps budget at ss and -40 °C (327 ps). A longer pulse costs a little
of the pump's linear range and no function, so it is listed below rather than mended.

## Design failures

| failure | cause | fix |
|---|---|---|
| pump delivered no current | cascode bias generated in a loop through both mirrors, whose zero-current state was stable | resistor-biased wide-swing references, replicas for the driver levels |
| `vcn` shorted to ground | a net named `gnd`, which ngspice treats as node 0 | cascode gate nets renamed `gnout`, `gndump`, `gpout`, `gpdump` |
| code currents off by 2 | `mult` on the PDK devices changes only their mismatch, not their current | repeated instances of one unit |
| BSIM parameter errors (negative mobility) | `nf` with 0.75 to 1.5 µm fingers at l = 0.15 picks a bin meant for another width | no `nf` on the cascodes |
| 3 to 5% code-dependent mismatch | one shared cascode pair per side, so the source drain moved with the code | own cascodes per bit |
| PFD minimum pulse 420 ps (ff) to 800 ps (ss) | a poly RC delay in the clear path, spreading with the corner like the gates | shorter clear path and the starved stage above |
| 235 ps static phase error at tt | pfet cascode gates (250 fF) driven by 2 µm devices never settled within the pulse, and their charge lifted `vcp` | short pfet cascodes, larger drivers, three-inverter chains, second `vcp` replica |
| static phase error changed with time step | default `trtol` | `.options trtol=1` in `pfdcp.sp` |
| mismatch samples up to 534 ps | DC solution with one PFD output high, then a slow 1 pF `dump` recovery | `.ic` on `up` and `dn`, 0.25 pF and 20 µA follower tails |

## Known problems

- The PFD minimum pulse misses its 300 ps budget at ss and -40 °C (327 ps), a crossing outside the signoff
  corners.
- At ss and -40 °C the nominal static phase error is 117 ps, within the 300 ps limit but above the 100 ps
  design target.
- A long one-sided pulse in acquisition pulls `dump` towards a rail. It recovers within a few ns and
  affects only the cycles right after a large phase step.
- `lt_phwin` has not been designed.
