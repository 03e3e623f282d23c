pfd and pump static phase error, pump loaded by the filter, code 8

vsup vdd 0 {vdd}

* iref and the window taps from the bias generator at this corner
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v vdd 0 lt_bias
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cycle 0 aligned to settle the flip-flops, cycle 1 with fb 100 ps early, cycle 2 with fb 100 ps late
vref refs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfb fbs 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ 21.9n 0 22n {vdd} 31.9n {vdd} 32n 0
+ 42.1n 0 42.2n {vdd} 52.1n {vdd} 52.2n 0)
rref refs ref 200
rfb fbs fb 200

vcode3 c3 0 {vdd}
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
ren vdd en 1k

xpfd ref fb up dn vdd 0 lt_pfd
xcp up dn code3 code2 code1 code0 en iref out vdd 0 lt_cp
vsense out in 0

* filter forced to the window point through 5 kohm, about the force tap's resistance
rfrc vdd frc_en 1k
xlpf in vctrl frc_en frc_v_lpf vdd 0 lt_lpf
vwin tap 0 0.85
rtap tap frc_v_lpf 5k
cload vctrl 0 30f

* start idle, because the dc solution can hold one detector output high, which pulls dump to a rail for
* the first cycles and spoils the measurement
.ic v(up)=0 v(dn)=0

* the charge is a difference of two near-equal pulses, and at the default tolerances the result moves by a
* few ps with the time step. at these it holds within 0.3 ps for any maximum step from 10 ps to 1 ns
.options trtol=1 reltol=1e-4 klu

.control
let offset = 100e-12
let spe = 0
let bad = 0

* window points from the taps
op
setplot const
let points = vector(5)
let points[0] = op1.v(vlo)
let points[1] = op1.v(v1)
let points[2] = op1.v(vmid)
let points[3] = op1.v(v2)
let points[4] = op1.v(vhi)
destroy all

* net charge in cycles 1 and 2, interpolated to the offset of zero charge
let k = 0
while k < 5
  let vw = points[k]
  alter vwin dc = vw
  tran 10p 60n 0 1n

  * trapezoid rule on the simulated points, because meas integ takes simpson's rule wherever steps are
  * equal and so weights the ringing that the trapezoidal method leaves in the pump current
  let q = integ(i(vsense))
  let q0 = 0
  let q1 = 0
  let q2 = 0
  meas tran q0 find q at=19n
  meas tran q1 find q at=39n
  meas tran q2 find q at=59n
  let qe = q1 - q0
  let ql = q2 - q1
  print qe ql
  setplot const
  let qe = tran1.qe
  let ql = tran1.ql
  if ql le qe
    let bad = 1
  else
    let zero = -offset + 2*offset*(-qe)/(ql - qe)
    echo "window $&vw V: charge $&qe C at -100 ps, $&ql C at +100 ps, zero-charge offset $&zero s"
    if abs(zero) gt spe
      let spe = abs(zero)
    end
  end
  destroy tran1
  let k = k + 1
end
let spe_ps = 1e12*spe
if bad = 0
  echo "spe_ps = $&spe_ps"
else
  echo "net charge did not grow with the offset"
end
.endc
.end
