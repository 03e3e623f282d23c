mmd reload: p and ext stepped around the boundary and across the period, bits skewed by 0 or 100 ps

.param fck=1.2e9
vdd vdd 0 {vdd}
vss vss 0 0

vck ckin 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
rck ckin ck 100

* starts at n = 23 (ext 1, p 0111); the control block steps the dc values
vp3 p3s 0 0
vp2 p2s 0 {vdd}
vp1 p1s 0 {vdd}
vp0 p0s 0 {vdd}
vext exts 0 {vdd}
rp3 p3s p3 1k
rp2 p2s p2 1k
rp1 p1s p1 1k
rp0 p0s p0 1k
rext exts ext 1k

xdut ck p3 p2 p1 p0 ext out vdd vss lt_mmd
cfb out 0 10f $ pfd fb input

.options klu
.control
save out vdd
let tck = 1/1.2e9
let vd = 1.8

* offsets from the boundary: three around it, then fractions of the period that stay
* clear of the capture edge
compose fine values -200p 0 200p
compose coarse values 0.25 0.8 0.95
let nfine = length(fine)
let ncoarse = length(coarse)
let noff = nfine + ncoarse
let nsteps = 2*noff + 1
compose skews values 0 100p
compose pairs values 23 24 15 16 12 24
let nmax = 100
let tcs = vector(nmax)
let olds = vector(nmax)
let news = vector(nmax)
let ntr = 0

* settle at n = 23, stopped where out is low
let ncur = 23
let tstop = 20u
let tfirst = 0.2n + 3*23*tck
stop when time = $&tfirst
tran 2p $&tstop 0 40p
let vd = v(vdd)[0]
let vh = vd/2
let vlow = 0.1*vd
let ncase = 0
let early = 0

let fam = 0
while fam < 3
  let na = pairs[2*fam]
  let nb = pairs[2*fam + 1]
  let step = 0
  * the first step of a family only brings the pins to its first ratio
  while step < nsteps
    if step = 0
      let ntgt = na
      let off = 0.4*ncur*tck
      let sk = 0
    else
      if ncur = na
        let ntgt = nb
      else
        let ntgt = na
      end
      let idx = floor((step - 1)/2)
      if idx < nfine
        let off = fine[idx]
      else
        let off = coarse[idx - nfine]*ncur*tck
      end
      let sk = skews[step - 1 - 2*idx]
    end

    if ntgt <> ncur

      * run to the start of the next out edge, the boundary to step against. the time
      * stop ends the wait if out has stopped toggling
      delete all
      stop when v(out) > $&vlow
      let tguard = time[length(time)-1] + 60*tck
      stop when time = $&tguard
      resume
      let nv = length(time)
      let tnow = time[nv-1]
      let above = v(out) gt vh
      let edges = above[1,nv-1] - above[0,nv-2]
      let nr = mean(edges gt 0.5)*(nv-1)
      let tlast = 0
      meas tran tlast when v(out)=$&vh rise=$&nr
      let per = ncur*tck
      let tb = tlast + floor((tnow - tlast)/tck + 0.5)*tck
      * launches before or on the boundary go one cycle later. the cycle that ends there
      * then has the new ratio, which matters because a launch on the edge may be counted in it
      if off <= 0
        let tb = tb + per
      end
      let tc = tb + off
      while tc < tnow + 1p
        let tb = tb + per
        let tc = tc + per
      end

      * bits of the new ratio
      if ntgt >= 16
        let pv = ntgt - 16
        let ex = 1
      else
        let pv = ntgt - 8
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
      let tlate = tc + sk

      * ext and p3 lead on every other step, p2..p0 on the others
      let lead = floor(step/2) - 2*floor(step/4)
      delete all
      stop when time = $&tc
      resume
      if lead = 0
        alter vext dc = $&vx
        alter vp3 dc = $&v3
      else
        alter vp2 dc = $&v2
        alter vp1 dc = $&v1
        alter vp0 dc = $&v0
      end
      if sk > 0
        delete all
        stop when time = $&tlate
        resume
      end
      if lead = 0
        alter vp2 dc = $&v2
        alter vp1 dc = $&v1
        alter vp0 dc = $&v0
      else
        alter vext dc = $&vx
        alter vp3 dc = $&v3
      end

      let tcs[ntr] = tc
      let olds[ntr] = ncur
      let news[ntr] = ntgt
      let ntr = ntr + 1
      if step > 0
        let ncase = ncase + 1
      end

      * a launch ahead of the capture edge (8 ring periods and about 0.5 ns before the end
      * of its cycle) sets the very next cycle, so the next step may launch in that cycle.
      * any other launch is followed by one cycle of either ratio, and the next step waits
      * for the second boundary. the wait ends short of the boundary, where out is low
      let ta = tb
      if off >= 0
        let ta = tb + per
      end
      let tcap = ta - 8*tck
      if tlate < tcap
        let early = 1
        let tobs = ta - 0.5n
      else
        let early = 0
        let tobs = ta + min(ncur, ntgt)*tck - 0.5n
      end
      let ncur = ntgt
      delete all
      stop when time = $&tobs
      resume
    end
    let step = step + 1
  end
  let fam = fam + 1
end

* the last launch, its cycle of either ratio and one of the new
delete all
stop when v(out) > $&vlow
let tguard = time[length(time)-1] + 60*tck
stop when time = $&tguard
resume
let tend = time[length(time)-1] + (1 + early)*ncur*tck + 0.5n
delete all
stop when time = $&tend
resume

* the cycle holding the launch keeps the old ratio, the next may have either, and every
* later one has the new
let above = v(out) gt vh
let nv = length(above)
let edges = above[1,nv-1] - above[0,nv-2]
let nr = mean(edges gt 0.5)*(nv-1)
let bad = 0
let j = -1
let cj = -1
let k = 4
let tbeg = 0
meas tran tbeg when v(out)=$&vh rise=3
while k <= nr
  let tend = 0
  meas tran tend when v(out)=$&vh rise=$&k
  let i = k
  let more = 1
  while more = 1
    let more = 0
    if j + 1 < ntr
      if tcs[j + 1] < tend
        let j = j + 1
        let cj = i
        let more = 1
      end
    end
  end
  let r = floor((tend - tbeg)/tck + 0.5)
  if j < 0
    if r <> 23
      let bad = bad + 1
    end
  else
    if i = cj
      if r <> olds[j]
        let bad = bad + 1
      end
    else
      if i = cj + 1
        if r <> olds[j] & r <> news[j]
          let bad = bad + 1
        end
      else
        if r <> news[j]
          let bad = bad + 1
        end
      end
    end
  end
  let tbeg = tend
  let k = k + 1
end
let cases = ncase
echo "mmd_bad_cycles = $&bad" >> figures.txt
echo "mmd_reload_cases = $&cases" >> figures.txt
.endc
.end
