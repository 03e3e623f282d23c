lt_ring band table over the window taps, and power
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
.options method=trap

vsup sup 0 {vdd}
vcell cvdd 0 {vdd}

* ibias from the bias generator at this corner, its pump output loaded as in the core
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control through 1 kohm, set to the bias instance's taps found by the operating point
vvc vcs 0 {vc}
rvc vcs vctrl 1k

* band bits through 1 kohm
vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k

* en is high through the operating point, as in the core
ven ens 0 {vdd}
ren ens en 1k

* a 2 fC kick on one ring node, so that the start from the balanced operating point does not wait
ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
xring vctrl ibias band3 band2 band1 band0 en out cvdd 0 lt_ring
cload out 0 30f

.control
shell rm -f ring_table.txt
let vlist = vector(7)
let taps = vector(5)
let ftab = vector(112)
let pmid = vector(16)
let tfirst = 0
let fail = 0

* window taps at this corner's supply
op
let taps[0] = v(vlo)
let taps[1] = v(v1)
let taps[2] = v(vmid)
let taps[3] = v(v2)
let taps[4] = v(vhi)
let vlist[0] = taps[0]
let vlist[1] = taps[1]
let vlist[2] = (taps[1] + taps[2]) / 2
let vlist[3] = taps[2]
let vlist[4] = (taps[2] + taps[3]) / 2
let vlist[5] = taps[3]
let vlist[6] = taps[4]
setplot const

* each band starts at vlo, its slowest point, and sizes its runs from the period found there.
* The count starts 8 ns in, after the bias legs and bank plates have settled.
let tslow = 1n
let band = 0
while band < 16
  let b3 = floor(band / 8) % 2
  let b2 = floor(band / 4) % 2
  let b1 = floor(band / 2) % 2
  let b0 = band % 2
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  let j = 0
  while j < 7
    let v = vlist[j]
    alterparam vc = $&v
    if j = 0
      let tguess = 1.3 * tslow
    else
      let tguess = tslow
    end
    let tstop = 10n + 7 * tguess
    let tstep = tguess / 50
    reset
    tran $&tstep $&tstop 0 $&tstep
    let t1 = 0
    let ta = 0
    let tb = 0
    let tlast = 0
    let iavg = 0
    let f = 0
    meas tran t1 when v(out)=0.9 rise=1 > /dev/null
    meas tran ta when v(out)=0.9 rise=1 td=8n > /dev/null
    meas tran tb when v(out)=0.9 rise=2 td=8n > /dev/null
    meas tran tlast when v(out)=0.9 rise=last > /dev/null
    if tb > ta
      let periods = floor((tlast - ta) / (tb - ta) + 0.5)
      if periods >= 4
        let f = periods / (tlast - ta)
        meas tran iavg avg i(vcell) from=$&ta to=$&tlast > /dev/null
      end
    end
    if f = 0
      let fail = fail + 1
    else
      if j = 0
        let tslow = 1 / f
      end
      if t1 - 0.2n > tfirst
        let tfirst = t1 - 0.2n
      end
    end
    let ftab[band * 7 + j] = f
    echo "$&band $&v $&f" >> ring_table.txt
    if j = 3
      let pmid[band] = -iavg * v(cvdd)[0]
    end
    let j = j + 1
  end
  let band = band + 1
end

* band nearest 1.2 GHz at vmid
let best = 0
let k = 1
while k < 16
  if abs(ftab[k * 7 + 3] - 1.2e9) < abs(ftab[best * 7 + 3] - 1.2e9)
    let best = k
  end
  let k = k + 1
end

* overlap with the next slower band, and span less step less 6 %
let overlap_min = 100
let margin_min = 100
let k = 0
while k < 15
  let overlap = (ftab[(k + 1) * 7 + 6] - ftab[k * 7]) / ftab[k * 7] * 100
  let span = (ftab[k * 7 + 6] / ftab[k * 7] - 1) * 100
  let step = (ftab[k * 7 + 3] / ftab[(k + 1) * 7 + 3] - 1) * 100
  if overlap < overlap_min
    let overlap_min = overlap
  end
  if span - step - 6 < margin_min
    let margin_min = span - step - 6
  end
  let k = k + 1
end

* smallest local gain over [v1, v2], segment by segment, in every band that holds some n x 50 mhz there
let kf_window_min = 100
let k = 0
while k < 16
  let holds = 0
  let n = 12
  while n < 25
    if ftab[k * 7 + 1] <= n * 50e6
      if ftab[k * 7 + 5] >= n * 50e6
        let holds = 1
      end
    end
    let n = n + 1
  end
  if holds = 1
    let j = 1
    while j < 5
      let kf = 2 * (ftab[k * 7 + j + 1] - ftab[k * 7 + j]) / (vlist[j + 1] - vlist[j]) / (ftab[k * 7 + j + 1] + ftab[k * 7 + j])
      if kf < kf_window_min
        let kf_window_min = kf
      end
      let j = j + 1
    end
  end
  let k = k + 1
end

* local gain between the half taps, relative to vmid
let dv = vlist[4] - vlist[2]
let kf0 = (ftab[4] - ftab[2]) / dv / ftab[3]
let kf8 = (ftab[60] - ftab[58]) / dv / ftab[59]
let kf15 = (ftab[109] - ftab[107]) / dv / ftab[108]

let fmin_mhz = ftab[105] / 1e6
let fmax_mhz = ftab[6] / 1e6
let f0v2_mhz = ftab[5] / 1e6
let power_mw = pmid[best] * 1e3
let fbest_mhz = ftab[best * 7 + 3] / 1e6
let start_ns = tfirst * 1e9
let tap0 = taps[0]
let tap1 = taps[1]
let tap2 = taps[2]
let tap3 = taps[3]
let tap4 = taps[4]
echo "bias_vlo_v = $&tap0"
echo "bias_v1_v = $&tap1"
echo "bias_vmid_v = $&tap2"
echo "bias_v2_v = $&tap3"
echo "bias_vhi_v = $&tap4"
echo "ring_failed_points = $&fail"
if fail = 0
  echo "ring_fmin_mhz = $&fmin_mhz"
  echo "ring_fmax_mhz = $&fmax_mhz"
  echo "ring_f_band0_v2_mhz = $&f0v2_mhz"
  echo "ring_band_1g2 = $&best"
  echo "ring_f_band_1g2_mhz = $&fbest_mhz"
  echo "ring_power_mw = $&power_mw"
  echo "ring_overlap_min_pct = $&overlap_min"
  echo "ring_span_margin_min_pct = $&margin_min"
  echo "ring_kf_band0 = $&kf0"
  echo "ring_kf_band8 = $&kf8"
  echo "ring_kf_band15 = $&kf15"
  echo "ring_kf_window_min = $&kf_window_min"
  echo "ring_start_ns = $&start_ns"
end
.endc
.end
