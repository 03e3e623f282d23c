lpf transimpedance from pump current to vctrl, poles and zero, force switch resistance

vsup vdd 0 {vdd}
vfrc frc_v 0 0.85
ven frc_en 0 0
iin 0 in dc 0 ac 1
ifa 0 vctrl dc 0
ifb 0 xlpf.c2 dc 0
xlpf in vctrl frc_en frc_v vdd 0 lt_lpf

* taps and ibias from the bias generator at this corner's supply
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_tap vdd 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* next stages on vctrl: the ring's control input (band 0) and lt_vwin
xring vctrl ibias 0 0 0 0 ben ring vdd 0 lt_ring
cring ring 0 30f
xwin vctrl vlo v1 v2 vhi guard_lo guard_hi edge_lo edge_hi vdd 0 lt_vwin
cgl guard_lo 0 5f
cgh guard_hi 0 5f
cel edge_lo 0 5f
ceh edge_hi 0 5f

* the filter's nodes have no dc path with the switch open, so a 1 gh feed holds them at v1 and opens
* above a few hz. v1 is where the gates on vctrl are heaviest inside [v1, v2] (about 75 to 95 ff
* against 45 ff mid-window), so the fitted c3 is the largest a lock admitted by the guard sees.
* the ring is linearised at its balanced dc point: its control input is a bias leg outside the
* oscillating stages and reads the same there (29 ff at 0.6 v, tt) as averaged while it runs.
rfeed v1 feed 1
lfeed feed vctrl 1g

.control
let vh = @vsup[dc]

* transimpedance, and the zero, third pole and total capacitance taken from node ratios, which hold
* exactly for an rc branch at any frequency
ac dec 20 1k 1g
let f = real(frequency)
let zmag = abs(v(vctrl))
wrdata lpf_z.txt zmag
let fzv = f*abs(v(xlpf.c2)/(v(in) - v(xlpf.c2)))
let fp3v = f/abs(v(in)/v(vctrl) - 1)
let ctv = 1/(2*pi*f*zmag)
let fz = -1
let fp3 = -1
let ctot = -1
let z_1mhz = -1
meas ac fz find fzv at=100e3
meas ac fp3 find fp3v at=10e6
meas ac ctot find ctv at=1e3
meas ac z_1mhz find zmag at=1e6
let zero_khz = fz/1e3
let pole3_mhz = fp3/1e6
let ctot_pf = ctot*1e12
let z_kohm = z_1mhz/1e3
let ok = fz gt 0 and fp3 gt 0 and ctot gt 0 and z_1mhz gt 0
setplot const
let ok = ac1.ok
let zero_khz = ac1.zero_khz
let pole3_mhz = ac1.pole3_mhz
let ctot_pf = ac1.ctot_pf
let z_kohm = ac1.z_kohm

* element values: r2 c2 and r3 c3 from the node ratios, then c1, 1/r2 and 1/r3 by least squares on the
* current balance at in, 1 = jw c1 v(in) + (v(in) - v(c2))/r2 + (v(in) - v(vctrl))/r3
ac dec 10 10k 100meg
let w = 2*pi*real(frequency)
let b = v(in) - v(xlpf.c2)
let c = v(in) - v(vctrl)
let tau2 = mean(real(b/(j(w)*v(xlpf.c2))))
let tau3 = mean(real(c/(j(w)*v(vctrl))))
let p = j(w)*v(in)
let m11 = mean(real(p)*real(p) + imag(p)*imag(p))
let m22 = mean(real(b)*real(b) + imag(b)*imag(b))
let m33 = mean(real(c)*real(c) + imag(c)*imag(c))
let n12 = mean(real(p)*real(b) + imag(p)*imag(b))/sqrt(m11*m22)
let n13 = mean(real(p)*real(c) + imag(p)*imag(c))/sqrt(m11*m33)
let n23 = mean(real(b)*real(c) + imag(b)*imag(c))/sqrt(m22*m33)
let s1 = mean(real(p))/sqrt(m11)
let s2 = mean(real(b))/sqrt(m22)
let s3 = mean(real(c))/sqrt(m33)

* normalised normal equations, solved by cramer's rule
let det = (1 - n23*n23) - n12*(n12 - n23*n13) + n13*(n12*n23 - n13)
let det1 = s1*(1 - n23*n23) - n12*(s2 - n23*s3) + n13*(s2*n23 - s3)
let det2 = (s2 - n23*s3) - s1*(n12 - n23*n13) + n13*(n12*s3 - s2*n13)
let det3 = (s3 - s2*n23) - n12*(n12*s3 - s2*n13) + s1*(n12*n23 - n13)
let c1fit = det1/det/sqrt(m11)
let r2fit = sqrt(m22)*det/det2
let r3fit = sqrt(m33)*det/det3
let c2fit = tau2/r2fit
let c3fit = tau3/r3fit

* fitted impedances against the simulated ones, 10 khz to 100 mhz
let zin = 1/(j(w)*c1fit + 1/(r2fit + 1/(j(w)*c2fit)) + 1/(r3fit + 1/(j(w)*c3fit)))
let zvc = zin/(1 + j(w)*r3fit*c3fit)
let errin = vecmax(abs(abs(zin)/abs(v(in)) - 1))
let errvc = vecmax(abs(abs(zvc)/abs(v(vctrl)) - 1))
let fiterr = 100*max(errin, errvc)
setplot const
let c1fit = ac2.c1fit
let r2fit = ac2.r2fit
let c2fit = ac2.c2fit
let r3fit = ac2.r3fit
let c3fit = ac2.c3fit
let fiterr = ac2.fiterr
let fitok = c1fit gt 0 and r2fit gt 0 and c2fit gt 0 and r3fit gt 0 and c3fit gt 0
destroy all

* force switch: 10 ua into vctrl and into the c2 node at once, so no current crosses r2 + r3
* the feed is opened first, or it would carry part of the current
alter rfeed = 1e18
alter ven dc = vh
alter ifa dc = 10u
alter ifb dc = 10u
let ron = 0
foreach vf 0.5 0.85 1.2
  alter vfrc dc = $vf
  op
  setplot const
  let ra = (op1.v(vctrl) - op1.v(frc_v))/10u
  let rb = (op1.v(xlpf.c2) - op1.v(frc_v))/10u
  if ra > ron
    let ron = ra
  end
  if rb > ron
    let ron = rb
  end
  destroy op1
end

if ok
  echo "lpf_zero_khz = $&zero_khz" >> figures.txt
  echo "lpf_pole3_mhz = $&pole3_mhz" >> figures.txt
  echo "lpf_ctot_pf = $&ctot_pf" >> figures.txt
  echo "lpf_z_1mhz_kohm = $&z_kohm" >> figures.txt
else
  echo "a filter measurement failed"
end
if fitok
  echo "lpf_r2_ohm = $&r2fit" >> figures.txt
  echo "lpf_c2_f = $&c2fit" >> figures.txt
  echo "lpf_c1_f = $&c1fit" >> figures.txt
  echo "lpf_r3_ohm = $&r3fit" >> figures.txt
  echo "lpf_c3_f = $&c3fit" >> figures.txt
  echo "lpf_fit_err_pct = $&fiterr" >> figures.txt
else
  echo "the element fit failed"
end
echo "lpf_frc_ohm = $&ron" >> figures.txt
.endc
.end
