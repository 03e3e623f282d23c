pfd reset pulse and gain at alignment, +-50 ps and +-1 ns

.param tstop=120n
vsup vdd 0 {vdd}

* a run that stops before 100 ns measures only the reset pulse of the aligned cycle
vstop stopn 0 {tstop}
rstop stopn 0 1meg

* fb - ref offset per 20 ns cycle: 0 (settling), 0, +50p, -50p, +1n, -1n
* a positive offset means ref leads, so up is the longer pulse
vref refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb fbs 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45.05n 0 45.15n {vdd} 55.05n {vdd} 55.15n 0
+ 64.95n 0 65.05n {vdd} 74.95n {vdd} 75.05n 0
+ 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0
+ 104n 0 104.1n {vdd} 114n {vdd} 114.1n 0)
rref refs ref 200
rfb fbs fb 200

xpfd ref fb up dn vdd 0 lt_pfd

* iref from the bias generator at this corner
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v vdd 0 lt_bias
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the pump as load, out at the vmid tap's share of the supply
vout out 0 {0.4725*vdd}
rc3 vdd code3 1k
rc2 0 code2 1k
rc1 0 code1 1k
rc0 0 code0 1k
ren vdd en 1k
xcp up dn code3 code2 code1 code0 en iref out vdd 0 lt_cp

.control
set wr_singlescale
let stop = @vstop[dc]
tran 10p $&stop 0 10p
let vh = @vsup[dc]/2

if stop < 100n
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=$&vh rise=1 td=24n targ v(up) val=$&vh fall=1 td=24n
  meas tran wdn trig v(dn) val=$&vh rise=1 td=24n targ v(dn) val=$&vh fall=1 td=24n
  if wup > 0 and wdn > 0
    let min_pulse = 1e12*min(wup, wdn)
    echo "pfd_min_pulse_ps = $&min_pulse" >> figures.txt
  else
    echo "a pulse measurement failed"
  end
  quit
end

* cycle starts: 25, 45, 65, 85, 105 ns
let wu = vector(5)
let wd = vector(5)
let bad = 0
let k = 0
foreach start 24n 44n 64n 84n 103n
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=$&vh rise=1 td=$start targ v(up) val=$&vh fall=1 td=$start
  meas tran wdn trig v(dn) val=$&vh rise=1 td=$start targ v(dn) val=$&vh fall=1 td=$start
  if wup < 0 or wdn < 0
    let bad = 1
  end
  let wu[k] = wup
  let wd[k] = wdn
  let k = k + 1
end

let offset = vector(5)
let offset[0] = 0
let offset[1] = 50e-12
let offset[2] = -50e-12
let offset[3] = 1e-9
let offset[4] = -1e-9
let diff = wu - wd
let gain_ok = 1
let j = 1
while j < 5
  if diff[j]*offset[j] le 0
    let gain_ok = 0
  end
  if abs(diff[j] - offset[j]) gt 0.3*abs(offset[j])
    let gain_ok = 0
  end
  let j = j + 1
end

let min_pulse = 1e12*min(wu[0], wd[0])
echo "up widths (s): $&wu"
echo "dn widths (s): $&wd"
if bad = 0
  echo "pfd_min_pulse_ps = $&min_pulse" >> figures.txt
  echo "pfd_gain_ok = $&gain_ok" >> figures.txt
else
  echo "a pulse measurement failed"
end
wrdata pfd_wave.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
