lt_ring impulse sensitivity: charge kicks on one ring node against an unkicked copy
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
* a kick's shift settles within one period, and the ring's period within 3.5 ns of the start
.param tper=833p nkick=20 mkick=2 qkick=0.5f tsettle=4n
.param tspace={(mkick + 1/nkick)*tper}
.param tstop={tsettle + nkick*tspace}
.param tmax={tper/200}
.options method=trap klu

vsup sup 0 {vdd}
vben bens 0 {vdd}
vvc vcs 0 {vc}
vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}

* kicked ring, fed by its own lt_bias with iref loaded as in the core
rena bens ena 1k
xbiasa ena 0 0 iba irefa vloa vmida vhia v1a v2a frca sup 0 lt_bias
xirefa irefa irefa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
rvca vcs vca 1k
rb3a b3s b3a 1k
rb2a b2s b2a 1k
rb1a b1s b1a 1k
rb0a b0s b0a 1k
xa vca iba b3a b2a b1a b0a ena outa sup 0 lt_ring
cloada outa 0 30f

* reference ring, the same without the kicks
renb bens enb 1k
xbiasb enb 0 0 ibb irefb vlob vmidb vhib v1b v2b frcb sup 0 lt_bias
xirefb irefb irefb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
rvcb vcs vcb 1k
rb3b b3s b3b 1k
rb2b b2s b2b 1k
rb1b b1s b1b 1k
rb0b b0s b0b 1k
xb vcb ibb b3b b2b b1b b0b enb outb sup 0 lt_ring
cloadb outb 0 30f

* both start from the operating point with the same 2 fC kick; ring a then takes one kick every
* mkick + 1/nkick periods, so the kicks walk through the cycle
istarta 0 xa.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
istartb 0 xb.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
ikick 0 xa.n1 pulse(0 {qkick/10p} {tsettle} 2p 2p 8p {tspace})

.save v(xa.n1) v(xb.n1) v(xb.n2) v(xb.n3) v(xb.pbias) v(xb.nbias) v(ibb)
.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
option numdgt=9
run
wrdata isf_wave.txt v(xa.n1) v(xb.n1) v(xb.n2) v(xb.n3) v(xb.pbias) v(xb.nbias) v(ibb)
let points = length(time)
echo "isf_points = $&points" >> figures.txt
.endc
.end
