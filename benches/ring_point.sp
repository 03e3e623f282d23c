lt_ring frequency at one band and control voltage, fed by lt_bias
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
.options method=trap

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vvc vcs 0 {vc}
rvc vcs vctrl 1k
vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
* en high through the operating point, as in the core
ven ens 0 {vdd}
ren ens en 1k

* a 2 fC kick on one ring node, so that the start from the balanced operating point does not wait
ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

.tran 8p 32n 0 8p
.control
run
meas tran t1 when v(out)=0.9 rise=10 > /dev/null
meas tran t2 when v(out)=0.9 rise=30 > /dev/null
if t2 > t1
  let f = 20 / (t2 - t1)
  echo "ring_freq_hz = $&f" >> figures.txt
end
.endc
.end
