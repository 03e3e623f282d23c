lt_ring at its top, band 0 with vctrl on the vhi tap of its own lt_bias, loaded by the three dividers
.include $ROOT/analog/lt_bias.sp
.include $ROOT/analog/lt_mmd.sp
.include $ROOT/analog/lt_div23.sp
.include $ROOT/analog/lt_presc16.sp
.include $ROOT/analog/lt_postdiv.sp
.options method=trap

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
rvc vhi vctrl 1k

* band 0, en high through the operating point, as in the core
.subckt drive out level=0
vbit bit 0 {level*vdd}
rbit bit out 1k
.ends drive
xb3 band3 drive level=0
xb2 band2 drive level=0
xb1 band1 drive level=0
xb0 band0 drive level=0
xen en drive level=1

* the dividers at N = 24 and P = 1, as the core loads the ring, with the route between them
xp3 p3 drive level=1
xp2 p2 drive level=0
xp1 p1 drive level=0
xp0 p0 drive level=0
xext ext drive level=1
xsel1 sel1 drive level=0
xsel0 sel0 drive level=0
xclr clr drive level=0
xmmd ring p3 p2 p1 p0 ext fb sup 0 lt_mmd
xpresc ring ring16 sup 0 lt_presc16
xpostdiv ring sel1 sel0 clr pdiv sup 0 lt_postdiv
cw_ring ring 0 12f
cw_fb fb 0 8f
cw_ring16 ring16 0 4f
cw_pdiv pdiv 0 6f

* a 2 fC kick on one ring node, so that the start from the balanced operating point does not wait
ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
xring vctrl ibias band3 band2 band1 band0 en ring sup 0 lt_ring

.tran 8p 45n 0 8p
.control
run
meas tran t1 when v(ring)=0.9 rise=10 > /dev/null
meas tran t2 when v(ring)=0.9 rise=40 > /dev/null
if t2 > t1
  let fmax = 30 / (t2 - t1) / 1e6
  echo "fmax_mhz = $&fmax"
end
.endc
.end
