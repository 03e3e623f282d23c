lt_ring noise current into a ring node, frozen at one point of its cycle
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
.param vn1=0.9 vn2=0.9 vn3=0.9 vpb=0.44 vnb=0.87 vib=0.69

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the noise input source only names the analysis; the output is a short-circuit current
vvc vcs 0 dc {vc} ac 1
rvc vcs vctrl 1k
vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
ven ens 0 {vdd}
ren ens en 1k
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

* ring nodes held at the frozen point and bias nodes at their mean over the cycle, so that the sense sees
* the first stage alone; the bias network's noise is taken by noise_ring_bias.sp
vh1 xring.n1 0 {vn1}
vh2 xring.n2 0 {vn2}
vh3 xring.n3 0 {vn3}
vhib ibias 0 {vib}
vhpb xring.pbias 0 {vpb}
vhnb xring.nbias 0 {vnb}
hs1 sn1 0 vh1 1

.control
set wr_singlescale
option numdgt=7
op
let in1 = i(vh1)
echo "noise_ring_in1_a = $&in1" >> figures.txt
noise v(sn1) vvc dec 4 1k 1g
setplot previous
wrdata noise_n1.txt onoise_spectrum
.endc
.end
