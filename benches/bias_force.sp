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

* the loop filter, forced from 2 us on; its pump side idles at the node
vfe fe_src 0 pwl(0 0 2u 0 2.02u {vdd})
rfe fe_src frc_en 1k
xlpf in vctrl frc_en frc_v vdd vss lt_lpf
.ic v(in)=0 v(vctrl)=0 v(xlpf.c2)=0

.control
tran 2n 8u
let worst = 0
let t0 = 2.01e-6
foreach tend 4e-6 6e-6 8e-6
  let tf = $tend - 0.2e-6
  let te = $tend
  meas tran tap avg v(frc_v) from=$&tf to=$&te
  let inside = (time gt t0) * (time lt te)
  let off = (abs(v(vctrl) - tap) gt 5e-3) + (abs(v(xlpf.c2) - tap) gt 5e-3) + (abs(v(in) - tap) gt 5e-3)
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
echo "force_settle_us = $&worst_us" >> figures.txt
wrdata force.txt v(frc_v) v(vctrl) v(xlpf.c2)
.endc
.end
