lt_ring frequency settling after en, with its own lt_bias started by the same en
.param bit3=0 bit2=0 bit1=0 bit0=0 ten=100n tstop=3u tper=700p
.param tmax={tper/50}
.options method=trap

vsup sup 0 {vdd}
vcell cvdd 0 {vdd}

* one en for the bias and the ring, as in the core
ven ens 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
ren ens en 1k
xbias en 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vctrl at the vmid fraction of the supply, through 1 kohm
vvc vcs 0 {0.4725 * vdd}
rvc vcs vctrl 1k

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

.tran {tmax} {tstop} 0 {tmax}
.csparam tstop={tstop}

.control
run

* final frequency over the last 0.4 us, then the frequency of every run of 16 periods; every edge asked for
* lies before that window, so no measurement can fail
let tfin = const.tstop - 0.4u
let ten_mid = 0
let first = 0
let ta = 0
let tb = 0
let tlast = 0
meas tran ten_mid when v(en)=0.9 rise=1 > /dev/null
meas tran first when v(out)=0.9 rise=1 > /dev/null
let release = 0
meas tran release when v(xring.byp)=0.9 fall=1 > /dev/null
meas tran ta when v(out)=0.9 rise=1 td=$&tfin > /dev/null
meas tran tb when v(out)=0.9 rise=2 td=$&tfin > /dev/null
meas tran tlast when v(out)=0.9 rise=last > /dev/null
let periods = floor((tlast - ta) / (tb - ta) + 0.5)
let ffin = periods / (tlast - ta)

let settle1 = 0
let settle01 = 0
let fail = 0
let t0 = first - 1p
let count = 0
while count < 10000
  if t0 > tfin
    break
  end
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(out)=0.9 rise=1 td=$&t0 > /dev/null
  meas tran t2 when v(out)=0.9 rise=17 td=$&t0 > /dev/null
  let err = abs(16 / (t2 - t1) / ffin - 1)
  if err > 0.01
    let settle1 = t2
  end
  if err > 0.001
    let settle01 = t2
  end
  let t0 = t2 - 1p
  let count = count + 1
end

if first = 0
  let fail = 1
end
let f_mhz = ffin / 1e6
let s1_us = (settle1 - ten_mid) * 1e6
let s01_us = (settle01 - ten_mid) * 1e6
let first_ns = (first - ten_mid) * 1e9
echo "ring_settle_failed = $&fail" >> figures.txt
echo "ring_settle_f_mhz = $&f_mhz" >> figures.txt
echo "ring_settle_first_edge_ns = $&first_ns" >> figures.txt
let release_us = (release - ten_mid) * 1e6
echo "ring_settle_bypass_off_us = $&release_us" >> figures.txt
echo "ring_settle_1pct_us = $&s1_us" >> figures.txt
echo "ring_settle_0p1pct_us = $&s01_us" >> figures.txt
.endc
.end
