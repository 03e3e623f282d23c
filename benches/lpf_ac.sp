lpf transimpedance from pump current to vctrl, poles and zero, force switch resistance

vsup vdd 0 {vdd}
vfrc frc_v 0 0.85
ven frc_en 0 0
iin 0 in dc 0 ac 1
ifa 0 vctrl dc 0
ifb 0 xlpf.c2 dc 0
xlpf in vctrl frc_en frc_v vdd 0 lt_lpf
* ring gates and window comparators on vctrl
cload vctrl 0 30f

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

* force switch: 10 ua into vctrl and into the c2 node at once, so no current crosses r2 + r3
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
  echo "lpf_zero_khz = $&zero_khz"
  echo "lpf_pole3_mhz = $&pole3_mhz"
  echo "lpf_ctot_pf = $&ctot_pf"
  echo "lpf_z_1mhz_kohm = $&z_kohm"
else
  echo "a filter measurement failed"
end
echo "lpf_frc_ohm = $&ron"
.endc
.end
