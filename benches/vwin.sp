lt_vwin thresholds, delay and power on the taps of lt_bias
.options method=trap klu

vsup sup 0 {vdd}
vcell cvdd 0 {vdd}

* taps from the bias generator at this corner's supply
ven ens 0 {vdd}
ren ens en 1k
xbias en 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step levels from the ladder's fractions of the supply, within 5 mV of the taps at every corner
.param tlo={0.2778*vdd} t1={0.3168*vdd} t2={0.6283*vdd} thi={0.6670*vdd}

* ramp over the whole window, up and down, at 4 mV/us within 25 mV of each tap and fast between
* the taps, then 50 mV overdrive steps at each tap
vc vcs 0 pwl(0 0.40 2u 0.40
+ 4u {tlo-0.025} 16.5u {tlo+0.025} 18.5u {t1-0.025} 31u {t1+0.025}
+ 33u {t2-0.025} 45.5u {t2+0.025} 47.5u {thi-0.025} 60u {thi+0.025} 62u 1.35
+ 64u {thi+0.025} 76.5u {thi-0.025} 78.5u {t2+0.025} 91u {t2-0.025}
+ 93u {t1+0.025} 105.5u {t1-0.025} 107.5u {tlo+0.025} 120u {tlo-0.025} 122u 0.40
+ 123u {tlo-0.05} 126u {tlo-0.05} 126.001u {tlo+0.05} 129u {tlo+0.05} 129.001u {tlo-0.05}
+ 132u {tlo-0.05} 132.001u {t1-0.05} 135u {t1-0.05} 135.001u {t1+0.05} 138u {t1+0.05} 138.001u {t1-0.05}
+ 141u {t1-0.05} 141.001u {t2-0.05} 144u {t2-0.05} 144.001u {t2+0.05} 147u {t2+0.05} 147.001u {t2-0.05}
+ 150u {t2-0.05} 150.001u {thi-0.05} 153u {thi-0.05} 153.001u {thi+0.05} 156u {thi+0.05} 156.001u {thi-0.05}
+ 159u {thi-0.05})
rc vcs vctrl 1k

xwin vctrl vlo v1 v2 vhi guard_lo guard_hi edge_lo edge_hi cvdd 0 lt_vwin
c1 guard_lo 0 5f
c2 guard_hi 0 5f
c3 edge_lo 0 5f
c4 edge_hi 0 5f

.control
tran 5n 159u
let half = @vcell[dc] / 2

* trip points on the ramp; the lo side outputs fall as vctrl rises
meas tran t_el_up when v(edge_lo)=half fall=1 from=2u to=62u
meas tran t_gl_up when v(guard_lo)=half fall=1 from=2u to=62u
meas tran t_gh_up when v(guard_hi)=half rise=1 from=2u to=62u
meas tran t_eh_up when v(edge_hi)=half rise=1 from=2u to=62u
meas tran t_el_dn when v(edge_lo)=half rise=1 from=62u to=122u
meas tran t_gl_dn when v(guard_lo)=half rise=1 from=62u to=122u
meas tran t_gh_dn when v(guard_hi)=half fall=1 from=62u to=122u
meas tran t_eh_dn when v(edge_hi)=half fall=1 from=62u to=122u
meas tran thr_lo_up find v(vctrl) at=t_el_up
meas tran thr_1_up find v(vctrl) at=t_gl_up
meas tran thr_2_up find v(vctrl) at=t_gh_up
meas tran thr_hi_up find v(vctrl) at=t_eh_up
meas tran thr_lo_dn find v(vctrl) at=t_el_dn
meas tran thr_1_dn find v(vctrl) at=t_gl_dn
meas tran thr_2_dn find v(vctrl) at=t_gh_dn
meas tran thr_hi_dn find v(vctrl) at=t_eh_dn
meas tran tap_lo avg v(vlo) from=2u to=122u
meas tran tap_1 avg v(v1) from=2u to=122u
meas tran tap_2 avg v(v2) from=2u to=122u
meas tran tap_hi avg v(vhi) from=2u to=122u
let errs = vector(8)
let errs[0] = abs(thr_lo_up - tap_lo)
let errs[1] = abs(thr_lo_dn - tap_lo)
let errs[2] = abs(thr_1_up - tap_1)
let errs[3] = abs(thr_1_dn - tap_1)
let errs[4] = abs(thr_2_up - tap_2)
let errs[5] = abs(thr_2_dn - tap_2)
let errs[6] = abs(thr_hi_up - tap_hi)
let errs[7] = abs(thr_hi_dn - tap_hi)
let err_mv = 1e3 * vecmax(errs)

* delay after a 50 mV overdrive step, both ways at each tap
meas tran s_el_r when v(edge_lo)=half fall=1 from=126u to=129u
meas tran s_el_f when v(edge_lo)=half rise=1 from=129u to=132u
meas tran s_gl_r when v(guard_lo)=half fall=1 from=135u to=138u
meas tran s_gl_f when v(guard_lo)=half rise=1 from=138u to=141u
meas tran s_gh_r when v(guard_hi)=half rise=1 from=144u to=147u
meas tran s_gh_f when v(guard_hi)=half fall=1 from=147u to=150u
meas tran s_eh_r when v(edge_hi)=half rise=1 from=153u to=156u
meas tran s_eh_f when v(edge_hi)=half fall=1 from=156u to=159u
let delays = vector(8)
let delays[0] = s_el_r - 126u
let delays[1] = s_el_f - 129u
let delays[2] = s_gl_r - 135u
let delays[3] = s_gl_f - 138u
let delays[4] = s_gh_r - 144u
let delays[5] = s_gh_f - 147u
let delays[6] = s_eh_r - 153u
let delays[7] = s_eh_f - 156u
let delay_ns = 1e9 * vecmax(delays)

meas tran icell avg i(vcell) from=2u to=122u
let power_uw = -1e6 * icell * @vcell[dc]
let hyst = vector(4)
let hyst[0] = thr_lo_up - thr_lo_dn
let hyst[1] = thr_1_up - thr_1_dn
let hyst[2] = thr_2_up - thr_2_dn
let hyst[3] = thr_hi_up - thr_hi_dn
let hyst_mv = 1e3 * vecmax(abs(hyst))

echo "vwin_err_mv = $&err_mv" >> figures.txt
echo "vwin_delay_ns = $&delay_ns" >> figures.txt
echo "vwin_power_uw = $&power_uw" >> figures.txt
echo "vwin_hyst_mv = $&hyst_mv" >> figures.txt
echo "vwin_thr_vlo_v = $&thr_lo_up" >> figures.txt
echo "vwin_thr_v1_v = $&thr_1_up" >> figures.txt
echo "vwin_thr_v2_v = $&thr_2_up" >> figures.txt
echo "vwin_thr_vhi_v = $&thr_hi_up" >> figures.txt
echo "vwin_tap_vlo_v = $&tap_lo" >> figures.txt
echo "vwin_tap_v1_v = $&tap_1" >> figures.txt
echo "vwin_tap_v2_v = $&tap_2" >> figures.txt
echo "vwin_tap_vhi_v = $&tap_hi" >> figures.txt
.endc
.end
