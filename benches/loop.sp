* lithe-tile closed loop on transistors, N = 24, P = 1

.param dstep=200p nstep=10 tarm=30n dpre=0
.include $ROOT/analog/lt_core.sp

* supply, measured through a 0 V source
vdd vdd_pin 0 {vdd}
vmeter vdd_pin vdd 0

* reference started by a divider edge after tarm, when the divider's power-up ratios are over: its phase
* (in cycles) runs from 0 once armed, so its first rising edge comes dpre after that divider edge (the
* settling run's static phase error) and the run begins in lock. from cycle nstep on the reference's phase
* lags by dstep, moved at a quarter cycle where the waveform is flat. the arm switches within a
* picosecond, because its delay adds to the starting phase error
blow 0 low i=(time > tarm && v(xcore.fb) < vdd/4 && v(low) < 1) ? 1e10 : 0
clow low 0 1
barm 0 arm i=(v(low) > 0.5 && v(xcore.fb) > vdd/2 && v(arm) < 1) ? 1e12 : 0
carm arm 0 1
brph 0 rphase i=v(arm) > 0.5 ? 50e6 : 0
crph rphase 0 1
.ic v(low)=0 v(arm)=0 v(rphase)=0
bref refs 0 v=v(arm) > 0.5 ? vdd/2*(1+tanh(60*sin(2*pi*(v(rphase) - dpre*50e6 - (v(rphase) > nstep-0.25 ? dstep*50e6 : 0))))) : 0

* the pump is enabled and the holds below let go half a cycle after the arm, when the detector's first
* pulses are over: a dn latched by the divider's edges before the arm would otherwise reach the pump as
* one long pulse
blive 0 live i=(v(rphase) > 0.5 && v(live) < 1) ? 1e12 : 0
clive live 0 1
.ic v(live)=0
bcpen cpens 0 v=v(live) > 0.5 ? vdd : 0
rcpen cpens cp_en 1k
rref refs ref 200

* static control from the logic, through its drive impedance
.subckt drive out level=0
vbit bit 0 {level*vdd}
rbit bit out 1k
.ends drive
xp3 p3 drive level=1
xp2 p2 drive level=0
xp1 p1 drive level=0
xp0 p0 drive level=0
xext ext drive level=1
xb3 band3 drive level={b3}
xb2 band2 drive level={b2}
xb1 band1 drive level={b1}
xb0 band0 drive level={b0}
xc3 code3 drive level={c3}
xc2 code2 drive level={c2}
xc1 code1 drive level={c1}
xc0 code0 drive level={c0}
xen en drive level=1
xfrc frc_en drive level=0
xfs1 frc_sel1 drive level=0
xfs0 frc_sel0 drive level=0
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
* dc values, through 100 ohm. every hold is exactly zero from then on
.ic v(xcore.vctrl)={vpre} v(xcore.cpo)={vpre} v(xcore.xlpf.c2)={vc2} v(xcore.up)=0 v(xcore.dn)=0
bholdv 0 xcore.vctrl i=v(live) < 0.5 ? (vpre - v(xcore.vctrl))/100 : 0
bholdp 0 xcore.cpo i=v(live) < 0.5 ? (vpre - v(xcore.cpo))/100 : 0
bholdc 0 xcore.xlpf.c2 i=v(live) < 0.5 ? (vc2 - v(xcore.xlpf.c2))/100 : 0
bholdf 0 xcore.xring.ibf i=v(live) < 0.5 ? (v(xcore.ibias) - v(xcore.xring.ibf))/100 : 0
bholdt 0 xcore.xring.ted i=v(live) < 0.5 ? (v(en) - v(xcore.xring.ted))/100 : 0

.options method=trap klu
.save v(ref) v(xcore.fb) v(out) v(xcore.vctrl) i(vmeter)
.tran 16p {tstop}
.control
run
rusage all
let isupply = i(vmeter)
wrdata loop_wave.txt v(ref) v(xcore.fb) v(out) v(xcore.vctrl) isupply
.endc
.end
