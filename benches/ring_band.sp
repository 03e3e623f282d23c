lt_ring band table, start-up from en and power
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
.options method=trap

vsup sup 0 {vdd}
vcell cvdd 0 {vdd}

* ibias from the bias generator at this corner, its pump output loaded as in the core
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control through 1 kohm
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

* en is high through the operating point, as in the core: the switched-off bank plates float, and
* their level after a start from en differs from the operating point's by about 1 % in frequency
ven ens 0 {vdd}
ren ens en 1k

* a 2 fC kick on one ring node, so that the start from the balanced operating point does not wait
ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
xring vctrl ibias band3 band2 band1 band0 en out cvdd 0 lt_ring
cload out 0 30f

.control
shell rm -f ring_table.txt
let vlist = vector(7)
let vlist[0] = 0.50
let vlist[1] = 0.57
let vlist[2] = 0.70
let vlist[3] = 0.85
let vlist[4] = 1.00
let vlist[5] = 1.13
let vlist[6] = 1.20
let ftab = vector(112)
let pmid = vector(16)
let tfirst = 0
let fail = 0

* each band starts at vlo, its slowest point, and sizes its runs from the period found
* there: about eight periods and 50 steps a period. The first band guesses 1 ns.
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
    let tstop = 10n + 9 * tguess
    let tstep = tguess / 50
    reset
    tran $&tstep $&tstop 0 $&tstep
    let t1 = 0
    let t3 = 0
    let t4 = 0
    let tlast = 0
    let iavg = 0
    let f = 0
    meas tran t1 when v(out)=0.9 rise=1 > /dev/null
    meas tran t3 when v(out)=0.9 rise=3 > /dev/null
    meas tran t4 when v(out)=0.9 rise=4 > /dev/null
    meas tran tlast when v(out)=0.9 rise=last > /dev/null
    if t4 > t3
      let periods = floor((tlast - t3) / (t4 - t3) + 0.5)
      if periods >= 4
        let f = periods / (tlast - t3)
        meas tran iavg avg i(vcell) from=$&t3 to=$&tlast > /dev/null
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

* local gain over 0.70 .. 1.00 V, relative to vmid
let kf0 = (ftab[4] - ftab[2]) / 0.3 / ftab[3]
let kf8 = (ftab[60] - ftab[58]) / 0.3 / ftab[59]
let kf15 = (ftab[109] - ftab[107]) / 0.3 / ftab[108]

let fmin_mhz = ftab[105] / 1e6
let fmax_mhz = ftab[6] / 1e6
let power_mw = pmid[best] * 1e3
let fbest_mhz = ftab[best * 7 + 3] / 1e6
let start_ns = tfirst * 1e9
echo "ring_failed_points = $&fail"
if fail = 0
  echo "ring_fmin_mhz = $&fmin_mhz"
  echo "ring_fmax_mhz = $&fmax_mhz"
  echo "ring_band_1g2 = $&best"
  echo "ring_f_band_1g2_mhz = $&fbest_mhz"
  echo "ring_power_mw = $&power_mw"
  echo "ring_overlap_min_pct = $&overlap_min"
  echo "ring_span_margin_min_pct = $&margin_min"
  echo "ring_kf_band0 = $&kf0"
  echo "ring_kf_band8 = $&kf8"
  echo "ring_kf_band15 = $&kf15"
  echo "ring_start_ns = $&start_ns"
end
.endc
.end
