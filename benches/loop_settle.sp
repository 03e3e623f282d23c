* lithe-tile loop settling run: transistor detector, pump, filter and bias; oscillator and divider fitted

.param tref=3n tphase=0

* oscillator and divider fitted to this corner's band table and divider delay: fv0..fv8 are the band's
* frequencies at control voltages vv0..vv8, tmmd the divider's delay
vdd vdd_pin 0 {vdd}
vmeter vdd_pin vdd 0

vref refs 0 pulse(0 {vdd} {tref} 100p 100p 9.9n 20n)
rref refs ref 200

* vco phase in cycles, started so that the first divider edge lands tphase after time zero
bvco 0 phase i=pwl(v(vctrl), vv0, fv0, vv1, fv1, vv2, fv2, vv3, fv3, vv4, fv4, vv5, fv5, vv6, fv6, vv7, fv7, vv8, fv8)
cphase phase 0 1
.ic v(phase)={-tphase*24*50e6}
bfb fbs 0 v={vdd/2*(1+tanh(40*sin(2*pi*(v(phase)/24-tmmd*50e6))))}
rfb fbs fb 200

* static control
.subckt drive out level=0
vbit bit 0 {level*vdd}
rbit bit out 1k
.ends drive
xen en drive level=1
xcpen cp_en drive level=1
xfrc frc_en drive level=0
xfs1 frc_sel1 drive level=0
xfs0 frc_sel0 drive level=0
xc3 code3 drive level={c3}
xc2 code2 drive level={c2}
xc1 code1 drive level={c1}
xc0 code0 drive level={c0}

xbias en frc_sel1 frc_sel0 ibias iref vlo vmid vhi v1 v2 frc_v vdd 0 lt_bias
xpfd ref fb up dn vdd 0 lt_pfd
xcp up dn code3 code2 code1 code0 cp_en iref cpo vdd 0 lt_cp
xlpf cpo vctrl frc_en frc_v vdd 0 lt_lpf

* the ring's bias leg and the comparators stand on these nets in the core
xringbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
cvctrl vctrl 0 20f
cw_up up 0 4f
cw_dn dn 0 4f
cw_cpo cpo 0 6f

.ic v(vctrl)={vpre} v(cpo)={vpre} v(xlpf.c2)={vpre} v(up)=0 v(dn)=0

* at ngspice's default reltol the static error moved by tens of ps with the step, at 1e-4 it holds within
* 1.3 ps from 12.5 to 100 ps
.options method=trap klu reltol=1e-4
.save v(ref) v(fb) v(vctrl) v(xlpf.c2) v(phase)
.tran 100p {tstop}
.control
run
rusage all
wrdata settle_wave.txt v(ref) v(fb) v(vctrl) v(xlpf.c2) v(phase)
.endc
.end
