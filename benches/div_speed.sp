divider speed: mmd at n = 12, 13, 15, 16, 23, 24, post-divider /2 and /4, prescaler /16, swept to the first wrong period

.param f0=1.56e9 tmax=25p
vdd vdd 0 {vdd}
vss vss 0 0
vtmax tmaxn 0 {tmax}
rtmax tmaxn 0 1meg

* ring clock: phase in cycles, frequency rising as fstart*exp(rate*(phase - phstart)); the
* control block sets the three values at each stop
vfs fbase 0 {f0}
vrate frate 0 0
vph0 phbase 0 0
bfreq fnow 0 v=min(v(fbase)*exp(v(frate)*(v(phase) - v(phbase))), 1.2e10)
bphase 0 phase i=v(fnow)
cphase phase 0 1

* start a quarter cycle early, with the clock low
.ic v(phase)=-0.25

* rising edges at whole phase values, about 60 ps 10-90 %, a sine once the period is too short for that
bsharp sharp 0 v=sqrt(max(1.8e19/(v(fnow)*v(fnow)) - 1, 1e-4))
bck ckin 0 v={vdd/2*(1+tanh(v(sharp)*sin(2*pi*v(phase)))/tanh(v(sharp)))}
rckm ckin ckm 100
rckp ckin ckp 100
rcks ckin cks 100

* controls through 1 kohm, n = 12 and post-divider /2 at the start
vp3 p3s 0 0
vp2 p2s 0 {vdd}
vp1 p1s 0 0
vp0 p0s 0 0
vext exts 0 0
vsel1 sel1s 0 0
vsel0 sel0s 0 {vdd}
rp3 p3s p3 1k
rp2 p2s p2 1k
rp1 p1s p1 1k
rp0 p0s p0 1k
rext exts ext 1k
rsel1 sel1s sel1 1k
rsel0 sel0s sel0 1k
rclr clr 0 1k
rref ref 0 1k
rgate gate vdd 1k

* dividers, each loaded with its next stage and route
xmmd ckm p3 p2 p1 p0 ext fb vdd vss lt_mmd
xpfd ref fb up dn vdd vss lt_pfd
cfb fb 0 8f $ 40 um
cup up 0 4f
cdn dn 0 4f
.ic v(up)=0 v(dn)=0

xpdiv ckp sel1 sel0 clr pdiv vdd vss lt_postdiv
xbuf pdiv gate clr clkout vdd vss lt_clkbuf
cpdiv pdiv 0 6f $ 30 um
cclk clkout 0 200f

xpresc cks ring16 vdd vss lt_presc16
cring16 ring16 0 14f $ counter clock pins and 20 um route

.options klu
.control
save fb pdiv ring16 phase
let vd = @vdd[dc]
let vh = vd/2
compose ratios values 12 13 15 16 23 24

* targets 0..5 the mmd ratios, 6 post-divider /2, 7 /4, 8 prescaler. fmax is the start of the
* last right period before the first wrong one; fseen the highest such start seen while riding
let fmax = vector(9)*0
let fseen = vector(9)*0
let nfail = 0
let failt = vector(300)*0
let failf = vector(300)*0

* every sweep starts at 1.56 ghz or where that divider was last seen right, coarse at 6 % of
* frequency per output period. an mmd ratio then goes again from 2 % below the start of the last
* right period at 2 %, which places fmax well enough against the row's bound, unless its coarse
* sweep had gone over to 2 % before that period. the last right coarse period can start at the
* limit itself
let coarse = 0.06
let fine = 0.02
let fspec = 1.56e9
let flimit = 9e9

let ncur = 12
let selcur = 2
let nrun = 0
let chunks = 0
let fgoodc = 0
let coarsefail = 0
let lower = 0
let tmx = @vtmax[dc]

* runs: 0..11 the mmd ratios coarse and fine, then /2, the prescaler and /4
let run = 0
let fourdone = 0
stop when time = 10p
tran 1p 3u 0 $&tmx uic
while run < 18
  let stage = floor(run/2)
  let isfine = run - 2*stage
  if stage < 6
    let prim = 0
    let target = stage
    let nnew = ratios[stage]
    let selnew = 2 + 2*(stage - 2*floor(stage/2))
    let mprim = nnew
  else
    let nnew = ncur
    if stage = 6
      let prim = 1
      let target = 6
      let selnew = 2
      let mprim = 2
    end
    if stage = 7
      let prim = 2
      let target = 8
      let selnew = 4
      let mprim = 16
    end
    if stage = 8
      let prim = 1
      let target = 7
      let selnew = 4
      let mprim = 4
    end
  end

  * start frequency and rate
  if isfine = 0
    let fstart = fspec
    if stage >= 6 & fseen[target] > fspec & lower = 0
      let fstart = fseen[target]
    end
    let rate = coarse/mprim
  else
    let fstart = fgoodc/1.02
    let kl = 0
    while kl < lower
      let fstart = fstart/(1 + coarse)
      let kl = kl + 1
    end
    if lower > 0 & fstart < fspec
      let fstart = fspec
    end
    let rate = fine/mprim
  end

  * mmd coarse sweeps after the first go over to the fine rate 3 % under the lowest mmd fmax so
  * far, so a ratio that fails near it needs no fine pass of its own
  let hand = 0
  let fh = 0
  if isfine = 0 & stage >= 1 & stage < 6
    let fh = vecmin(fmax[0,stage-1])/(1 + 1.5*fine)
    if fh > fspec
      let hand = 1
    end
  end

  let skip = 0
  let again = 0
  if isfine = 1 & coarsefail = 0
    let skip = 1
  end
  * post-divider and prescaler coarse only: 6 % steps, and both rows hold more than twice over
  if isfine = 1 & stage >= 6
    let skip = 1
  end
  if stage = 8 & fourdone = 1
    let skip = 1
  end

  if skip = 0
    let nrun = nrun + 1
    if nnew <> ncur
      if nnew >= 16
        let pv = nnew - 16
        let ex = 1
      else
        let pv = nnew - 8
        let ex = 0
      end
      let k3 = floor(pv/8)
      let k2 = floor(pv/4) - 2*k3
      let k1 = floor(pv/2) - 4*k3 - 2*k2
      let k0 = pv - 8*k3 - 4*k2 - 2*k1
      let v3 = k3*vd
      let v2 = k2*vd
      let v1 = k1*vd
      let v0 = k0*vd
      let vx = ex*vd
      alter vp3 dc = $&v3
      alter vp2 dc = $&v2
      alter vp1 dc = $&v1
      alter vp0 dc = $&v0
      alter vext dc = $&vx
    end
    if selnew <> selcur
      let vs1 = vd*(selnew eq 4)
      let vs0 = vd*(selnew eq 2)
      alter vsel1 dc = $&vs1
      alter vsel0 dc = $&vs0
    end
    let ncur = nnew
    let selcur = selnew

    * a divider that has just gone wrong may stay wrong at the fine start: two periods at
    * 1.56 ghz first
    if isfine = 1
      alter vfs dc = $&fspec
      alter vrate dc = 0
      let nv = length(time)
      let trec = time[nv-1] + (2*mprim + 2)/fspec
      delete all
      stop when time = $&trec
      resume
    end
    let nv = length(time)
    let phs = v(phase)[nv-1]
    alter vfs dc = $&fstart
    alter vrate dc = $&rate
    alter vph0 dc = $&phs

    * per watched output (0 mmd, 1 post-divider, 2 prescaler): edges done, last edge phase,
    * right periods seen, first wrong one, and the start of the last right period
    let ratio = vector(3)*0
    let ratio[0] = ncur
    let ratio[1] = selcur
    let ratio[2] = 16
    let tgt = vector(3)*0
    let tgt[0] = stage
    let tgt[1] = 7 - (selcur eq 2)
    let tgt[2] = 8
    let watch = vector(3)*0 + 1
    if stage >= 6
      let watch[0] = 0
    end
    let kdone = vector(3)*0
    let lastph = vector(3)*0 - 1
    let armed = vector(3)*0
    let bad = vector(3)*0
    let fgood = vector(3)*0
    let nd = 0
    while nd < 3
      if nd = 0
        let above = v(fb) gt vh
      end
      if nd = 1
        let above = v(pdiv) gt vh
      end
      if nd = 2
        let above = v(ring16) gt vh
      end
      let kdone[nd] = floor(mean((above[1,nv-1] - above[0,nv-2]) gt 0.5)*(nv-1) + 0.5)
      let nd = nd + 1
    end
    let lastph[0] = phs
    let lastph[1] = phs
    let lastph[2] = phs
    let lastf = vector(3)*0 + fstart
    let goodph = vector(3)*0

    * segment of the sweep at one rate, and the phase where the fine rate starts
    let fseg = fstart
    let phseg = phs
    let rseg = rate
    let phh = 0

    * one primary period a chunk, until the primary has gone wrong or the clock passes the limit
    let going = 1
    let nchunk = 0
    while going = 1
      let nv = length(time)
      let phn = v(phase)[nv-1]
      let fn = fseg*exp(rseg*(phn - phseg))

      * a short chunk up to fh, not counted as a period. under half a ring cycle from fh the fine
      * rate starts at once, because a stop that close may be missed
      let dph = mprim
      if hand = 1
        let dph = ln(fh/fn)/rseg
        if dph < 0.5
          let fseg = fn
          let phseg = phn
          let rseg = fine/mprim
          let phh = phn
          let hand = 2
          alter vfs dc = $&fseg
          alter vrate dc = $&rseg
          alter vph0 dc = $&phseg
          echo "# fine rate from $&fseg Hz"
          let dph = mprim
        end
        if dph > mprim
          let dph = mprim
        end
      end
      if dph >= mprim
        let nchunk = nchunk + 1
      end
      let tend = time[nv-1] + (1 - exp(-rseg*dph))/(rseg*fn)
      delete all
      stop when time = $&tend
      resume
      let nv = length(time)
      let phn = v(phase)[nv-1]
      let nd = 0
      while nd < 3
        if watch[nd] = 1
          if nd = 0
            let above = v(fb) gt vh
          end
          if nd = 1
            let above = v(pdiv) gt vh
          end
          if nd = 2
            let above = v(ring16) gt vh
          end
          let call = floor(mean((above[1,nv-1] - above[0,nv-2]) gt 0.5)*(nv-1) + 0.5)
          let mr = ratio[nd]
          while kdone[nd] < call
            let kdone[nd] = kdone[nd] + 1
            let ke = kdone[nd]
            let pe = -1
            if nd = 0
              meas tran pe find v(phase) when v(fb)=$&vh rise=$&ke
            end
            if nd = 1
              meas tran pe find v(phase) when v(pdiv)=$&vh rise=$&ke
            end
            if nd = 2
              meas tran pe find v(phase) when v(ring16)=$&vh rise=$&ke
            end
            let fe = fseg*exp(rseg*(pe - phseg))
            let per = pe - lastph[nd]
            if per > mr - 0.3 & per < mr + 0.3
              if bad[nd] = 0
                let armed[nd] = 1
                let fgood[nd] = lastf[nd]
                let goodph[nd] = lastph[nd]
              end
            else
              if armed[nd] = 1 & bad[nd] = 0
                let bad[nd] = 1
                let failt[nfail] = tgt[nd]
                let failf[nfail] = fe
                let nfail = nfail + 1
              end
            end
            let lastph[nd] = pe
            let lastf[nd] = fe
          end

          * no edge for longer than one period is a wrong period too
          if armed[nd] = 1 & bad[nd] = 0 & phn - lastph[nd] > mr + 1
            let bad[nd] = 1
            let failt[nfail] = tgt[nd]
            let failf[nfail] = fseg*exp(rseg*(phn - phseg))
            let nfail = nfail + 1
          end
          let tix = tgt[nd]
          if armed[nd] = 1 & bad[nd] = 0 & fgood[nd] > fseen[tix]
            let fseen[tix] = fgood[nd]
          end
        end
        let nd = nd + 1
      end

      let fn = fseg*exp(rseg*(phn - phseg))
      if bad[prim] = 1 | fn > flimit
        let going = 0
      end
      if armed[prim] = 0 & nchunk >= 4 & nchunk*mprim >= 24
        let going = 0
      end
      if nchunk >= 60
        let going = 0
      end
    end
    let chunks = chunks + nchunk

    * the coarse sweep brackets the fine one; the fine sweep gives fmax
    if isfine = 0
      let fgoodc = fgood[prim]
      let coarsefail = bad[prim]
      if armed[prim] = 0
        let coarsefail = 0
        let fgoodc = 0
      end
      if hand = 2 & armed[prim] = 1 & goodph[prim] >= phh
        let coarsefail = 0
      end
    end
    let fmax[target] = fgood[prim]
    let fg = fgood[prim]
    echo "# run $&nrun target $&target fine $&isfine from $&fstart last right $&fg periods $&nchunk"

    * a sweep whose divider never came right is run again lower, the coarse one from 1.56 ghz
    * and the fine one a coarse step lower, twice at most. the post-divider can lose the period
    * after the step from 1.56 ghz, and near its limit its low level scatters from period to
    * period at 25 ps steps, so a fine start 2 % under the coarse result can show no right period
    if armed[prim] = 0 & lower < 2 & fstart > fspec
      let again = 1
    end

    * the /4 rides the prescaler's sweep at 1.5 % a period. where it went wrong there, that
    * sweep gives its fmax and its own sweep is left out
    if stage = 7 & again = 0 & armed[1] = 1 & bad[1] = 1
      let fmax[7] = fgood[1]
      let fourdone = 1
    end
  end
  if again = 1
    let lower = lower + 1
  else
    let lower = 0
    let run = run + 1
  end
end

* results, and wrong periods below the fmax that each divider reports. a wrong period within 2 % of
* fmax, seen in another divider's sweep, is inside the sweep's resolution and is only reported
let wrong = 0
let kf = 0
while kf < nfail
  let tix = failt[kf]
  if failf[kf] < fmax[tix]
    let ff = failf[kf]
    let fx = fmax[tix]
    echo "# wrong period of target $&tix at $&ff Hz, fmax $&fx Hz"
  end
  if failf[kf] < 0.98*fmax[tix]
    let wrong = wrong + 1
  end
  let kf = kf + 1
end
let fm = fmax/1e6
let m12 = fm[0]
let m13 = fm[1]
let m15 = fm[2]
let m16 = fm[3]
let m23 = fm[4]
let m24 = fm[5]
echo "mmd12_fmax_mhz = $&m12" >> figures.txt
echo "mmd13_fmax_mhz = $&m13" >> figures.txt
echo "mmd15_fmax_mhz = $&m15" >> figures.txt
echo "mmd16_fmax_mhz = $&m16" >> figures.txt
echo "mmd23_fmax_mhz = $&m23" >> figures.txt
echo "mmd24_fmax_mhz = $&m24" >> figures.txt
let f2 = fm[6]
let f4 = fm[7]
let f16 = fm[8]
echo "pdiv2_fmax_mhz = $&f2" >> figures.txt
echo "pdiv4_fmax_mhz = $&f4" >> figures.txt
echo "presc_fmax_mhz = $&f16" >> figures.txt
let dmin = vecmin(fm[0,7])
echo "div_fmax_mhz = $&dmin" >> figures.txt
echo "presc16_fmax_mhz = $&f16" >> figures.txt
echo "div_ratio_errors_below_fmax = $&wrong" >> figures.txt
.endc
.end
