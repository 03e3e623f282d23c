lt_cp output noise with up and dn both on, as during the detector's reset pulse in lock
.param c3=1 c2=0 c1=0 c0=0 vc=0.85

vsup vdd 0 {vdd}

* iref from the bias generator at this corner, its ibias output loaded by a diode
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v vdd 0 lt_bias
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

vup ups 0 {vdd}
vdn dns 0 {vdd}
ven ens 0 dc {vdd} ac 1
vc3 c3s 0 {c3*vdd}
vc2 c2s 0 {c2*vdd}
vc1 c1s 0 {c1*vdd}
vc0 c0s 0 {c0*vdd}
rup ups up 1k
rdn dns dn 1k
ren ens en 1k
rc3 c3s cb3 1k
rc2 c2s cb2 1k
rc1 c1s cb1 1k
rc0 c0s cb0 1k
xcp up dn cb3 cb2 cb1 cb0 en iref out vdd 0 lt_cp

* out held at the lock voltage; the sense reads its short-circuit noise current
vout out 0 {vc}
hsout sout 0 vout 1

.control
set wr_singlescale
option numdgt=7
op
let inet = i(vout)
echo "noise_cp_inet_a = $&inet" >> figures.txt
noise v(sout) ven dec 4 1k 1g
setplot previous
wrdata noise_cp.txt onoise_spectrum
.endc
.end
