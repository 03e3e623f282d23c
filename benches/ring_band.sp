lt_ring band table over the window taps, and power
.csparam supply={vdd}
.options method=trap klu

vsup sup 0 {vdd}
vcell cvdd 0 {vdd}

* ibias from the bias generator at this corner, its pump output loaded as in the core
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control through 1 kohm, stepped by the control section through the bias instance's taps
vvc vcs 0 pwl(0 0.5 1n 0.5)
rvc vcs vctrl 1k

* band bits through 1 kohm, set by the control section
vb3 b3s 0 0
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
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

* hold the fixed part's filter node at its operating point. Each control step couples into it through the
* fixed mirror's gate, and the 4 us filter would carry that into the later points (0.13 % low at vmid in
* band 0 at ss without the hold).
chold xring.ibf 0 10n

.control
shell rm -f ring_table.txt
let vlist = vector(7)
let taps = vector(5)
let ftab = vector(112)
let pmid = vector(16)
let tper = vector(7)
let settle = vector(7)
let tsw = vector(8)
let tfirst = 0
let fail = 0
let tlook = 1n
let grow = 1
let band = 0
let j = 0

* window taps at this corner's supply
op
let taps[0] = v(vlo)
let taps[1] = v(v1)
let taps[2] = v(vmid)
let taps[3] = v(v2)
let taps[4] = v(vhi)
destroy all
let vlist[0] = taps[0]
let vlist[1] = taps[1]
let vlist[2] = (taps[1] + taps[2]) / 2
let vlist[3] = taps[2]
let vlist[4] = (taps[2] + taps[3]) / 2
let vlist[5] = taps[3]
let vlist[6] = taps[4]
let vc0 = vlist[0]
let vc1 = vlist[1]
let vc2 = vlist[2]
let vc3 = vlist[3]
let vc4 = vlist[4]
let vc5 = vlist[5]
let vc6 = vlist[6]
save v(out) i(vcell)

* each point is the frequency over the last 2 periods before the next step, and these periods start at
* least the settling time below after the step (after the start for vlo). In stepped runs with 40 ns
* holds every point came within 0.035 % of its final frequency by then (bands 0, 8 and 15 at ss, band 0
* at tt and ff). v1 settles slowest, because there the control mirror's gate moves on a few microamps.
let count = 2
let settle[0] = 8n
let settle[1] = 20n
let settle[2] = 12n
let settle[3] = 8n
let settle[4] = 6n
let settle[5] = 5n
let settle[6] = 5n

* short look at band 0 for its period at vlo
alter @vvc[pwl] = [ 0 $&vc0 1 $&vc0 ]
tran 10p 6n 0 10p
let npts = length(time)
let last = npts - 1
let prev = npts - 2
let up = (v(out)[1,$&last] gt 0.9) * (v(out)[0,$&prev] le 0.9)
let rises = floor(mean(up) * length(up) + 0.5)
if rises >= 4
  let second = rises - 2
  meas tran ta when v(out)=0.9 rise=$&second > /dev/null
  meas tran tb when v(out)=0.9 rise=$&rises > /dev/null
  let tlook = (tb - ta) / 2
end
destroy all
let tper = 0 * tper + tlook

* one transient a band, from vlo up. The holds and the time step come from the periods of the band before,
* scaled by the last step between bands (1.15 for band 1), with 15 % to spare in the holds.
while band < 16
  * band bits and steps by alter, because a reset would read the models again (1.4 s each time)
  let b3 = (floor(band / 8) % 2) * supply
  let b2 = (floor(band / 4) % 2) * supply
  let b1 = (floor(band / 2) % 2) * supply
  let b0 = (band % 2) * supply
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0

  let tsw[0] = 0
  let j = 0
  while j < 7
    let tsw[j + 1] = tsw[j] + settle[j] + (count + 1) * 1.15 * grow * tper[j]
    let j = j + 1
  end
  let s1 = tsw[1]
  let s2 = tsw[2]
  let s3 = tsw[3]
  let s4 = tsw[4]
  let s5 = tsw[5]
  let s6 = tsw[6]
  let e1 = s1 + 50p
  let e2 = s2 + 50p
  let e3 = s3 + 50p
  let e4 = s4 + 50p
  let e5 = s5 + 50p
  let e6 = s6 + 50p
  alter @vvc[pwl] = [ 0 $&vc0 $&s1 $&vc0 $&e1 $&vc1 $&s2 $&vc1 $&e2 $&vc2 $&s3 $&vc2 $&e3 $&vc3 $&s4 $&vc3 $&e4 $&vc4 $&s5 $&vc4 $&e5 $&vc5 $&s6 $&vc5 $&e6 $&vc6 ]
  let tmax = grow * tper[0] / 50
  let tstop = tsw[7]
  tran $&tmax $&tstop 0 $&tmax

  * rising edges of out, counted from the start of the run, because meas can misplace the first edge
  * after a td or from (7.985 ns for an edge at 8.036 ns in one case)
  let npts = length(time)
  let last = npts - 1
  let prev = npts - 2
  let up = (v(out)[1,$&last] gt 0.9) * (v(out)[0,$&prev] le 0.9)
  let tleft = time[0,$&prev]
  let tright = time[1,$&last]
  let ileft = i(vcell)[0,$&prev]
  let iright = i(vcell)[1,$&last]
  if mean(up) > 0
    meas tran tstart when v(out)=0.9 rise=1 > /dev/null
    if tstart - 0.2n > tfirst
      let tfirst = tstart - 0.2n
    end
  end

  let j = 0
  while j < 7
    let tlo = tsw[j] + settle[j]
    let thi = tsw[j + 1]
    let rises = floor(mean(up * (tleft gt tlo) * (tright lt thi)) * length(up) + 0.5)
    let upto = floor(mean(up * (tright lt thi)) * length(up) + 0.5)
    let f = 0
    let iavg = 0
    if rises >= count + 1
      let first = upto - count
      meas tran ta when v(out)=0.9 rise=$&first > /dev/null
      meas tran tb when v(out)=0.9 rise=$&upto > /dev/null
      if ta > tlo
        if tb < thi
          let f = count / (tb - ta)
        end
      end
    end

    * supply current over the same periods, integrated here because meas avg came out 0.3 % low over
    * two periods (band 6 at ff), from the ends of its window
    if f > 0
      if j = 3
        let whole = (tleft ge ta) * (tright le tb)
        let head = (tleft lt ta) * (tright gt ta)
        let tail = (tleft lt tb) * (tright gt tb)
        let charge = mean(whole * (ileft + iright) * (tright - tleft)) * length(up) / 2
        if mean(head) > 0
          let t0 = mean(head * tleft) * length(up)
          let t1 = mean(head * tright) * length(up)
          let i0 = mean(head * ileft) * length(up)
          let i1 = mean(head * iright) * length(up)
          let ia = i0 + (i1 - i0) * (ta - t0) / (t1 - t0)
          let charge = charge + (ia + i1) / 2 * (t1 - ta)
        end
        if mean(tail) > 0
          let t0 = mean(tail * tleft) * length(up)
          let t1 = mean(tail * tright) * length(up)
          let i0 = mean(tail * ileft) * length(up)
          let i1 = mean(tail * iright) * length(up)
          let ib = i0 + (i1 - i0) * (tb - t0) / (t1 - t0)
          let charge = charge + (i0 + ib) / 2 * (tb - t0)
        end
        let iavg = charge / (tb - ta)
      end
    end
    if f = 0
      let fail = fail + 1
    else
      if j = 0
        if band = 0
          let grow = 1.15
        else
          let grow = 1 / f / tper[0]
        end
      end
      let tper[j] = 1 / f
    end
    let ftab[band * 7 + j] = f
    let v = vlist[j]
    echo "$&band $&v $&f" >> ring_table.txt
    if j = 3
      let pmid[band] = -iavg * supply
    end
    let j = j + 1
  end
  destroy all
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
echo "bias_vlo_v = $&tap0" >> figures.txt
echo "bias_v1_v = $&tap1" >> figures.txt
echo "bias_vmid_v = $&tap2" >> figures.txt
echo "bias_v2_v = $&tap3" >> figures.txt
echo "bias_vhi_v = $&tap4" >> figures.txt
echo "ring_failed_points = $&fail" >> figures.txt
if fail = 0
  echo "ring_fmin_mhz = $&fmin_mhz" >> figures.txt
  echo "ring_fmax_mhz = $&fmax_mhz" >> figures.txt
  echo "ring_f_band0_v2_mhz = $&f0v2_mhz" >> figures.txt
  echo "ring_band_1g2 = $&best" >> figures.txt
  echo "ring_f_band_1g2_mhz = $&fbest_mhz" >> figures.txt
  echo "ring_power_mw = $&power_mw" >> figures.txt
  echo "ring_overlap_min_pct = $&overlap_min" >> figures.txt
  echo "ring_span_margin_min_pct = $&margin_min" >> figures.txt
  echo "ring_kf_band0 = $&kf0" >> figures.txt
  echo "ring_kf_band8 = $&kf8" >> figures.txt
  echo "ring_kf_band15 = $&kf15" >> figures.txt
  echo "ring_kf_window_min = $&kf_window_min" >> figures.txt
  echo "ring_start_ns = $&start_ns" >> figures.txt
end
.endc
.end
