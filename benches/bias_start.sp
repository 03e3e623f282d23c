lt_bias start-up from a slow supply ramp

vsup vdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1.5u 0 1.6u {vdd})
ren en_src en 1k
vs1 s1_src 0 pwl(0 0 7u 0 7.05u {vdd})
rs1 s1_src sel1 1k
rs0 vss sel0 1k
vss vss 0 0

xbias en sel1 sel0 ibias iref vlo vmid vhi v1 v2 frc_v vdd vss lt_bias

* ring and pump inputs
vib ibias ibl 0
xlb ibl ibl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vir iref irl 0
xlr irl irl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second copy on its own supply, its ibias pin held at 0.4 V and then at 1.0 V
vsup2 vdd2 0 pwl(0 0 1u {vdd})
xbias2 en sel1 sel0 ib2 ir2 lo2 mid2 hi2 v1b v2b frc2 vdd2 vss lt_bias
vpin ib2 0 pwl(0 0.4 6u 0.4 6.1u 1.0)
xlr2 ir2 ir2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator and filter loads on the taps
cvhi vhi vss 5f
cv2 v2 vss 5f
cvmid vmid vss 5f
cv1 v1 vss 5f
cvlo vlo vss 5f
cfrc frc_v vss 2p
ifrc frc_v vss pwl(0 0 6u 0 6.01u 10u)

* loop filter R2 stand-in, read with a bench source
vr2 r2a 0 0.2
xr2 r2a r2b 0 sky130_fd_pr__res_high_po w=1.41 l=68.15
vr2m r2b 0 0

.control
tran 2n 8u
let ib = i(vib)
let ir = i(vir)
let pw = -i(vsup) * v(vdd)
meas tran ibias_end avg ib from=5u to=6u
meas tran iref_end avg ir from=5u to=6u
meas tran vlo_end avg v(vlo) from=5u to=6u
meas tran vmid_end avg v(vmid) from=5u to=6u
meas tran vhi_end avg v(vhi) from=5u to=6u
meas tran v1_end avg v(v1) from=5u to=6u
meas tran v2_end avg v(v2) from=5u to=6u
meas tran pwr avg pw from=5u to=6u
meas tran ir2 avg i(vr2m) from=5u to=6u
meas tran vfinal avg v(vdd) from=5u to=6u
let half = vfinal / 2
meas tran ten when v(en)=half rise=1

* last exit from a 1 % band around each final value
let settle = 0
foreach sig ib ir v(vlo) v(vmid) v(vhi) v(v1) v(v2)
  meas tran fin avg $sig from=5u to=6u
  let off = (abs($sig / fin - 1) gt 0.01) * (time lt 6u)
  let tlast = vecmax(time * off)
  if tlast > settle
    let settle = tlast
  end
end

* frc_v source resistance from a 10 uA pull, on vmid and then on v2
meas tran vfrc_mid avg v(frc_v) from=6.8u to=7u
meas tran vfrc_v2 avg v(frc_v) from=7.8u to=8u
let rmid = (vmid_end - vfrc_mid) / 10e-6
let rv2 = (v2_end - vfrc_v2) / 10e-6
let rfrc = vecmax(rmid, rv2)

* ibias spread over its compliance range
meas tran ipin_lo avg i(vpin) from=5u to=6u
meas tran ipin_hi avg i(vpin) from=7u to=8u
let ibias_swing = 100 * abs(ipin_hi - ipin_lo) / ibias_end

let settle_us = 1e6 * (settle - ten)
let ibias_ua = 1e6 * ibias_end
let iref_ua = 1e6 * iref_end
let iref_r2 = iref_end * 0.2 / ir2
let power_mw = 1e3 * pwr
let rfrc = rfrc / 1e3
echo "bias_settle_us = $&settle_us" >> figures.txt
echo "ibias_ua = $&ibias_ua" >> figures.txt
echo "iref_ua = $&iref_ua" >> figures.txt
echo "iref_r2_v = $&iref_r2" >> figures.txt
echo "vlo_v = $&vlo_end" >> figures.txt
echo "v1_v = $&v1_end" >> figures.txt
echo "vmid_v = $&vmid_end" >> figures.txt
echo "v2_v = $&v2_end" >> figures.txt
echo "vhi_v = $&vhi_end" >> figures.txt
echo "bias_power_mw = $&power_mw" >> figures.txt
echo "frc_r_kohm = $&rfrc" >> figures.txt
echo "ibias_pin_spread_pct = $&ibias_swing" >> figures.txt
wrdata start.txt ib ir v(xbias.pg) v(xbias.x) v(vmid)
.endc
.end
