lt_ring start-up from forced node states
.param s1=0 s2=0 s3=0 bit3=1 bit2=0 bit1=0 bit0=0 vfilt=0 vib=0
.options method=trap

vsup sup 0 {vdd}
vcell cvdd 0 {vdd}
ib sup ibias 50u
vvc vcs 0 0.85
rvc vcs vctrl 1k
ven ens 0 {vdd}
ren ens en 1k

vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k

xring vctrl ibias band3 band2 band1 band0 en out cvdd 0 lt_ring
cload out 0 30f

* every other node, bias included, starts at 0 V under uic, except the fixed part's 4 pF gate filter and ibias,
* which start at their operating point, because the bench's 50 uA would take about 100 ns to charge the filter
.ic v(xring.n1)={s1} v(xring.n2)={s2} v(xring.n3)={s3} v(xring.ibf)={vfilt} v(ibias)={vib}

.control
op
let opfilt = v(xring.ibf)
let opib = v(ibias)
alterparam vfilt = $&opfilt
alterparam vib = $&opib
setplot const

let s1list = vector(5)
let s2list = vector(5)
let s3list = vector(5)
compose s1list values 0 1.8 0.9 0 1.8
compose s2list values 0 1.8 0.9 1.8 0
compose s3list values 0 1.8 0.9 0 1.8
let worst = 0
let fdev = 0
let fref = 0
let fail = 0

* the first run holds en high from the operating point: the ring must leave it on its own
let k = -1
while k < 5
  if k < 0
    reset
    tran 10p 40n 0 10p
  else
    let a = s1list[k]
    let b = s2list[k]
    let c = s3list[k]
    alterparam s1 = $&a
    alterparam s2 = $&b
    alterparam s3 = $&c
    reset
    tran 10p 40n 0 10p uic
  end
  let t3 = 0
  let ta = 0
  let tb = 0
  meas tran t3 when v(out)=0.9 rise=3 > /dev/null
  meas tran ta when v(out)=0.9 rise=1 td=25n > /dev/null
  meas tran tb when v(out)=0.9 rise=6 td=25n > /dev/null
  if tb > ta
    let f = 5 / (tb - ta)
    if k < 0
      let fref = f
    end
    if abs(f / fref - 1) * 100 > fdev
      let fdev = abs(f / fref - 1) * 100
    end
    if t3 > worst
      let worst = t3
    end
    let t3_ns = t3 * 1e9
    let f_mhz = f / 1e6
    let casenum = k + 1
    echo "case $&casenum: third rise at $&t3_ns ns, then $&f_mhz MHz"
  else
    let fail = fail + 1
  end
  let k = k + 1
end
let worst_ns = worst * 1e9
let fref_mhz = fref / 1e6
echo "ring_start_failed = $&fail" >> figures.txt
if fail = 0
  echo "ring_start_f_mhz = $&fref_mhz" >> figures.txt
  echo "ring_start_worst_ns = $&worst_ns" >> figures.txt
  echo "ring_start_fdev_pct = $&fdev" >> figures.txt
end
.endc
.end
