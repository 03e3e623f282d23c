lt_ring frequency noise from its bias network, ring nodes frozen at one point of the cycle
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
.param vn1=0.9 vn2=0.9 vn3=0.9 apb=-1 anb=1

vsup sup 0 {vdd}
vben bens 0 dc {vdd} ac 1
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
ven ens 0 {vdd}
ren ens en 1k
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

vh1 xring.n1 0 {vn1}
vh2 xring.n2 0 {vn2}
vh3 xring.n3 0 {vn3}

* fm = apb v(pbias) + anb v(nbias), the ring's frequency deviation in MHz; iib reads the path from
* the ibias node to it
efp fp 0 xring.pbias 0 {apb}
efm fm fp xring.nbias 0 {anb}
iib 0 ibias dc 0 ac 1

.control
set wr_singlescale
option numdgt=7
op
noise v(fm) vben dec 4 1k 1g
setplot previous
wrdata noise_fm.txt onoise_spectrum
alter vben acmag = 0
ac dec 4 1k 1g
let path = mag(v(fm))
wrdata fm_from_ibias.txt path
.endc
.end
