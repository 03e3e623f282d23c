* lithe-tile closed loop on transistors, N = 24, P = 1

.param dstep=200p nstep=10 tarm=14n dpre=0 free=1
.include $ROOT/analog/lt_core.sp

* supply, measured through a 0 V source
vdd vdd_pin 0 {vdd}
vmeter vdd_pin vdd 0

* the reference copies the divider's output until the arm, so that the detector and lt_phwin hold no pulse
* latched while it was off. the copy ramps while the divider's edge goes from 0.6 to 0.8 vdd, so it is a few
* ps late and exactly flat between edges: a copy with a tail that never settled stopped the run at reltol
* 1e-4 at ss and ff (time step too small). the arm is the divider's first rising edge after tarm, its third edge
* (16 to 19 ns), which starts its regular cycles: the two before it come 4 and 8 ring periods apart while its
* ratios power up. the copy ends once the divider is low again past half a cycle. the reference's own phase (in
* cycles) runs from 0 at the arm, so its first rising edge comes one cycle plus dpre after the arming edge
* (dpre is the settling run's static phase error, of either sign) and the run begins in lock. from cycle
* nstep on its phase lags by dstep, moved at a quarter cycle where the waveform is flat. the arm switches
* within a picosecond, because its delay adds to the starting phase error
blow 0 low i=(time > tarm && v(xcore.fb) < vdd/4 && v(low) < 1) ? 1e10 : 0
clow low 0 1
barm 0 arm i=(v(low) > 0.5 && v(xcore.fb) > vdd/2 && v(arm) < 1) ? 1e12 : 0
carm arm 0 1
brph 0 rphase i=v(arm) > 0.5 ? 50e6 : 0
crph rphase 0 1
* the copy hands over to the reference's own waveform over 100 ps, where both are flat at zero. switched within
* a picosecond it stopped the run at ss at 29.48 ns (time step too small at bref), while the reference node rang
* by 2.4 uV from step to step under the trapezoidal rule
bown 0 own i=(v(rphase) > 0.55 && v(xcore.fb) < vdd/20 && v(own) < 1) ? 1e10 : 0
cown own 0 1
.ic v(low)=0 v(arm)=0 v(rphase)=0 v(own)=0
bref refs 0 v=v(own) > 0.5 ? vdd/2*(1+tanh(60*sin(2*pi*(v(rphase) - dpre*50e6 - (v(rphase) > nstep+0.75 ? dstep*50e6 : 0))))) : vdd*min(1, max(0, (v(xcore.fb)/vdd - 0.6)*5))

* the holds below let go half a cycle after the arm, when the copy's last pulses are over. they fade out
* over 200 ps: let go within a picosecond, with the arm at the divider's third edge, they stopped the run at
* tt (time step too small at bref, 27.2 ns)
blive 0 live i=(v(rphase) > 0.5 && v(live) < 1) ? 5e9 : 0
clive live 0 1
.ic v(live)=0
rref refs ref 200

* lt_ctrl sees the reference from the end of the copy on
bseen ref_seen 0 v=v(own) > 0.5 ? v(ref) : 0

* the logic: lt_ctrl through d_cosim (benches/loop_logic.sv, built into the run folder by the bench),
* started in the state where the pump is about to be released. its inputs come through bridges at half
* the supply, its outputs through a bridge into a kit inverter, supplied apart from the core so that the
* core's power leaves them out
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=400p
.model flag_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
vlogic vdd_logic 0 {vdd}
ain [ref_seen ring16 guard_lo guard_hi edge_lo edge_hi slip]
+ [d_ref d_ring16 d_guard_lo d_guard_hi d_edge_lo d_edge_hi d_slip] logic_adc
actrl [d_ref d_ring16 d_guard_lo d_guard_hi d_edge_lo d_edge_hi d_slip]
+ [d_en d_frc_en d_frc_sel1 d_frc_sel0 d_cp_en d_band3 d_band2 d_band1 d_band0 d_code3 d_code2 d_code1
+ d_code0 d_p3 d_p2 d_p1 d_p0 d_ext d_locked d_irq] logic_ctrl
aflag [d_locked d_irq] [logic_locked logic_irq] flag_dac

* d_cosim holds its outputs at 0 until its first step, so a control bit arrives as its difference from the
* preset k, and its bridge swaps its levels where k is 1: the operating point then sees the presets. the
* bridge gives the bit inverted, and the kit inverter (sky130_fd_sc_hd__inv_1's devices) turns it back
.subckt logic_pin bit out vdd_logic k=0
abit [bit] [in] pin_dac
.model pin_dac dac_bridge(out_low={vdd*(1-k)} out_high={vdd*k} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp out in vdd_logic vdd_logic sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends logic_pin
xlen d_en en vdd_logic logic_pin k=1
xlfrc d_frc_en frc_en vdd_logic logic_pin k=0
xlfs1 d_frc_sel1 frc_sel1 vdd_logic logic_pin k=0
xlfs0 d_frc_sel0 frc_sel0 vdd_logic logic_pin k=0
xlcp d_cp_en cp_en vdd_logic logic_pin k=0
xlb3 d_band3 band3 vdd_logic logic_pin k={b3}
xlb2 d_band2 band2 vdd_logic logic_pin k={b2}
xlb1 d_band1 band1 vdd_logic logic_pin k={b1}
xlb0 d_band0 band0 vdd_logic logic_pin k={b0}
xlc3 d_code3 code3 vdd_logic logic_pin k={c3}
xlc2 d_code2 code2 vdd_logic logic_pin k={c2}
xlc1 d_code1 code1 vdd_logic logic_pin k={c1}
xlc0 d_code0 code0 vdd_logic logic_pin k={c0}
xlp3 d_p3 p3 vdd_logic logic_pin k=1
xlp2 d_p2 p2 vdd_logic logic_pin k=0
xlp1 d_p1 p1 vdd_logic logic_pin k=0
xlp0 d_p0 p0 vdd_logic logic_pin k=0
xlext d_ext ext vdd_logic logic_pin k=1

* the output path stays at its presets: the logic opens it only some cycles after lock qualifies, later
* than the cycles over which the output is measured
.subckt drive out level=0
vbit bit 0 {level*vdd}
rbit bit out 1k
.ends drive
xsel1 sel1 drive level=0
xsel0 sel0 drive level=0
xgate gate drive level=1
xclr clr drive level=0

xcore ref p3 p2 p1 p0 ext band3 band2 band1 band0 code3 code2 code1 code0 en cp_en frc_en
+ frc_sel1 frc_sel0 sel1 sel0 gate clr out ring16 guard_lo guard_hi edge_lo edge_hi slip vdd 0 lt_core

* loads: the tile's clock tree, the counters' first flop, the logic's inputs
ctree out 0 200f
cring16 ring16 0 10f
cglo guard_lo 0 5f
cghi guard_hi 0 5f
celo edge_lo 0 5f
cehi edge_hi 0 5f
cslip slip 0 5f

* preset control voltage and filter state. the operating point does not always converge (at ff it falls
* back to a transient op, which drops .ic and leaves slow nodes away from their steady state), so until the
* run starts the filter nodes are held at the preset, and the ring's bias filter and bypass timer at their
* dc values, through 100 ohm. every hold is exactly zero once it has faded out
* the operating point starts from the core point's own, which the bench reads from that run's log and writes
* to loop_nodeset.sp (empty in the core point). from a cold guess, gmin and source stepping failed at ff at one
* preset and ngspice's transient op then ran for minutes without a time step
.include loop_nodeset.sp
.ic v(xcore.vctrl)={vpre} v(xcore.cpo)={vpre} v(xcore.xlpf.c2)={vc2} v(xcore.up)=0 v(xcore.dn)=0
* free=0 keeps the filter held for the bench's core point, which runs the rest of the start as this run does
bholdv 0 xcore.vctrl i=(1 - free*min(1, v(live)))*(vpre - v(xcore.vctrl))/100
bholdp 0 xcore.cpo i=(1 - free*min(1, v(live)))*(vpre - v(xcore.cpo))/100
bholdc 0 xcore.xlpf.c2 i=(1 - free*min(1, v(live)))*(vc2 - v(xcore.xlpf.c2))/100
bholdf 0 xcore.xring.ibf i=(1 - min(1, v(live)))*(v(xcore.ibias) - v(xcore.xring.ibf))/100
bholdt 0 xcore.xring.ted i=(1 - min(1, v(live)))*(v(en) - v(xcore.xring.ted))/100

.options method=trap klu reltol=1e-4
.save v(ref_seen) v(xcore.fb) v(out) v(xcore.vctrl) i(vmeter) v(logic_locked) v(logic_irq)
.tran 16p {tstop}
.control
* ngspice cuts trtol from 7 to 1 for any deck with an XSPICE device, which alone took about 15 % more time
* points over the ring's edges; the bridges and d_cosim carry no analog state of their own, so the deck
* keeps the default of every other deck here
set xtrtol=7
run
rusage all
let isupply = i(vmeter)
wrdata loop_wave.txt v(ref_seen) v(xcore.fb) v(out) v(xcore.vctrl) isupply v(logic_locked) v(logic_irq)
.endc
.end
