cp up current after a step on out, replica tracking

vsup vdd 0 {vdd}

* iref from the bias generator at this corner
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias irefb vlo vmid vhi v1 v2 frc_v vdd 0 lt_bias
viref irefb iref 0
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up held on, out stepped by 0.64 v at 500 ns
.param code=8 vstart=0.5 vstop=1.14
vout out 0 pwl(0 {vstart} 500n {vstart} 501n {vstop})
vup up 0 {vdd}
vdn dn 0 0
ven en 0 {vdd}
vc3 c3 0 {vdd*floor(code/8)}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
xcp up dn c3 c2 c1 c0 en iref out vdd 0 lt_cp

* gear, because trap alternates point to point by about 1% in the current through vout
.options method=gear
.tran 1n 5u 0 2n
.control
run
let iup = abs(i(vout))
meas tran ifinal find iup at=4.99u
meas tran i160 find iup at=661n
meas tran i1000 find iup at=1.5u
let deviation = abs(iup/ifinal - 1)
meas tran tlast when deviation=0.01 fall=last
let err160 = 100*(i160/ifinal - 1)
let err1000 = 100*(i1000/ifinal - 1)
let settle_ns = 1e9*(tlast - 500n)
let final_ua = 1e6*ifinal
echo "cp_step_err160_pct = $&err160" >> figures.txt
echo "cp_step_err1us_pct = $&err1000" >> figures.txt
echo "cp_step_settle_ns = $&settle_ns" >> figures.txt
echo "cp_step_final_ua = $&final_ua" >> figures.txt
.endc
.end
