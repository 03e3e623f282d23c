lt_bias force path into the loop filter

vsup vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 0.1u 0 0.2u {vdd})
ren en_src en 1k
vs1 s1_src 0 pwl(0 0 6u 0 6.05u {vdd})
rs1 s1_src sel1 1k
vs0 s0_src 0 pwl(0 0 4u 0 4.05u {vdd} 6u {vdd} 6.05u 0)
rs0 s0_src sel0 1k

xbias en sel1 sel0 ibias iref vlo vmid vhi v1 v2 frc_v vdd vss lt_bias
xlb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvhi vhi vss 5f
cv2 v2 vss 5f
cvmid vmid vss 5f
cv1 v1 vss 5f
cvlo vlo vss 5f

* filter stand-in until lt_lpf lands, of kit devices so that it follows the R and C corners:
* C1 0.73 pF at in, R2 16 kohm to C2 22 pF, R3 2.65 kohm to vctrl with C3 1.5 pF,
* force switches of 1 kohm on the C2 node and on vctrl
vfe fe 0 pwl(0 0 2u 0 2.02u 1)
sfc2 frc_v c2n fe 0 swf
sfvc frc_v vctrl fe 0 swf
.model swf sw vt=0.5 vh=0 ron=1k roff=1e12
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1
xr2 in c2n vss sky130_fd_pr__res_high_po w=1.41 l=68.15
xc2 c2n vss sky130_fd_pr__cap_mim_m3_1 w=104.7 l=104.7
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=10.28
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
rl1 in vss 1g
rl2 c2n vss 1g
rl3 vctrl vss 1g

.control
tran 2n 8u
let worst = 0
let t0 = 2.01e-6
foreach tend 4e-6 6e-6 8e-6
  let tf = $tend - 0.2e-6
  let te = $tend
  meas tran tap avg v(frc_v) from=$&tf to=$&te
  let inside = (time gt t0) * (time lt te)
  let off = (abs(v(vctrl) - tap) gt 5e-3) + (abs(v(c2n) - tap) gt 5e-3) + (abs(v(in) - tap) gt 5e-3)
  let tlast = vecmax(time * inside * (off gt 0))
  let step = tlast - t0
  if step < 0
    let step = 0
  end
  echo "step from $&t0 to $&tap V settles in $&step s"
  if step > worst
    let worst = step
  end
  let t0 = $tend
end
let worst_us = 1e6 * worst
echo "force_settle_us = $&worst_us"
wrdata force.txt v(frc_v) v(vctrl) v(c2n)
.endc
.end
