lt_ring frequency drift in band 0, early against settled
.param vc=0
.options method=trap

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control from the bias instance's vmid tap unless vc is given
evc vcs 0 vol='vc > 0 ? vc : v(vmid)'
rvc vcs vctrl 1k

* every bit off, en high through the operating point as in the core
rb3 0 band3 1k
rb2 0 band2 1k
rb1 0 band1 1k
rb0 0 band0 1k
ven ens 0 {vdd}
ren ens en 1k

ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

* the print step also caps the time step, about 50 steps a period at ss
.tran 20p 2.02u
.control
run
let ta = 0
let tb = 0
let tc = 0
let td = 0
meas tran ta when v(out)=0.9 rise=1 td=10n > /dev/null
meas tran tb when v(out)=0.9 rise=25 td=10n > /dev/null
meas tran tc when v(out)=0.9 rise=1 td=1.99u > /dev/null
meas tran td when v(out)=0.9 rise=25 td=1.99u > /dev/null
if tb > ta
  if td > tc
    let fearly = 24 / (tb - ta)
    let flate = 24 / (td - tc)
    let drift = (flate / fearly - 1) * 100
    let fearly_mhz = fearly / 1e6
    let flate_mhz = flate / 1e6
    echo "ring_drift_early_mhz = $&fearly_mhz" >> figures.txt
    echo "ring_drift_late_mhz = $&flate_mhz" >> figures.txt
    echo "ring_drift_pct = $&drift" >> figures.txt
  end
end
.endc
.end
