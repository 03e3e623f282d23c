lt_vwin thresholds and delay

vsup vdd 0 {vdd}
vss vss 0 0

* taps scale with the supply as the ladder does
.param v1n={0.57 * vdd / 1.8}
.param v2n={1.13 * vdd / 1.8}
vv1 v1s 0 {v1n}
rv1 v1s v1 1k
vv2 v2s 0 {v2n}
rv2 v2s v2 1k

* slow triangle over the whole window, then steps of 50 mV overdrive
vc vcs 0 pwl(0 0.45 50u 1.25 100u 0.45 101u {v1n - 0.05} 103u {v1n - 0.05} 103.001u {v1n + 0.05}
+ 106u {v1n + 0.05} 106.001u {v1n - 0.05} 109u {v2n - 0.05} 111u {v2n - 0.05} 111.001u {v2n + 0.05}
+ 114u {v2n + 0.05} 114.001u {v2n - 0.05} 117u {v2n - 0.05})
rc vcs vctrl 1k

xwin vctrl v1 v2 lo hi vdd vss lt_vwin
clo lo vss 5f
chi hi vss 5f

.control
tran 5n 117u
meas tran vsupply avg v(vdd) from=0 to=1u
let half = vsupply / 2
meas tran hi_up when v(hi)=half rise=1 from=0 to=50u
meas tran hi_dn when v(hi)=half fall=1 from=50u to=100u
meas tran lo_up when v(lo)=half fall=1 from=0 to=50u
meas tran lo_dn when v(lo)=half rise=1 from=50u to=100u
meas tran th_hi_up find v(vctrl) at=hi_up
meas tran th_hi_dn find v(vctrl) at=hi_dn
meas tran th_lo_up find v(vctrl) at=lo_up
meas tran th_lo_dn find v(vctrl) at=lo_dn
meas tran ref1 avg v(v1) from=1u to=99u
meas tran ref2 avg v(v2) from=1u to=99u
let e1 = abs(th_hi_up - ref2)
let e2 = abs(th_hi_dn - ref2)
let e3 = abs(th_lo_up - ref1)
let e4 = abs(th_lo_dn - ref1)
let err = vecmax(vecmax(e1, e2), vecmax(e3, e4))

* delay from a 50 mV overdrive step
meas tran dlo_r when v(lo)=half fall=1 from=103u to=106u
meas tran dlo_f when v(lo)=half rise=1 from=106u to=109u
meas tran dhi_r when v(hi)=half rise=1 from=111u to=114u
meas tran dhi_f when v(hi)=half fall=1 from=114u to=117u
let d1 = dlo_r - 103u
let d2 = dlo_f - 106u
let d3 = dhi_r - 111u
let d4 = dhi_f - 114u
let dmax = vecmax(vecmax(d1, d2), vecmax(d3, d4))

meas tran isup avg i(vsup) from=1u to=99u
let err_mv = 1e3 * err
let delay_ns = 1e9 * dmax
let power_uw = -1e6 * isup * vsupply
let hys_hi = 1e3 * (th_hi_up - th_hi_dn)
let hys_lo = 1e3 * (th_lo_up - th_lo_dn)
echo "vwin_err_mv = $&err_mv"
echo "vwin_delay_ns = $&delay_ns"
echo "vwin_power_uw = $&power_uw"
echo "vwin_hyst_hi_mv = $&hys_hi"
echo "vwin_hyst_lo_mv = $&hys_lo"
.endc
.end
