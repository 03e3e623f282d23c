mmd delay from the ring edge and ratio, n = 12..24 or the one ratio given by only

.param fck=1.2e9 only=0
vdd vdd 0 {vdd}
vss vss 0 0
vonly onlyn 0 {only}
ronly onlyn 0 1meg

vck ckin 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
rck ckin ck 100

vp3 p3s 0 0
vp2 p2s 0 {vdd}
vp1 p1s 0 0
vp0 p0s 0 0
vext exts 0 0
rp3 p3s p3 1k
rp2 p2s p2 1k
rp1 p1s p1 1k
rp0 p0s p0 1k
rext exts ext 1k

* the phase detector on its own supply, so that i(vdd) is the divider's alone
xdut ck p3 p2 p1 p0 ext out vdd vss lt_mmd
vdpfd vdpfd 0 {vdd}
rref ref 0 1k
xpfd ref out up dn vdpfd vss lt_pfd
cfb out 0 8f $ 40 um
cup up 0 4f
cdn dn 0 4f
.ic v(up)=0 v(dn)=0

.options klu
.control
save out ck i(vdd) i(vck)
let tck = 1/1.2e9
let t0 = 0.2n
let vd = @vdd[dc]
let vh = vd/2
let only = @vonly[dc]
let nlist = vector(13) + 12
let nlen = 13
if only > 0
  let nlist[0] = only
  let nlen = 1
end
let errors = 0
let dmax = 0
let dmin = 1

* each ratio gets a reload cycle and a steady cycle. the next word is applied 1.3 ring
* periods into the steady cycle, before its capture edge, so that it sets the cycle after
let k = 0
let nprev = 0
let bstart = 0
let tprev = 0
while k <= nlen
  if k < nlen
    let nn = nlist[k]
    if nn >= 16
      let pv = nn - 16
      let ex = 1
    else
      let pv = nn - 8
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

  if k = 0
    * start-up: two whole cycles, then stop in the next one after the boundary
    let tstop = t0 + (2*nn + 10)*tck
    stop when time = $&tstop
    tran 2p 2u 0 20p uic
  else
    if k < nlen
      let tstop = bstart + (nprev + nn + 1.3)*tck
    else
      let tstop = bstart + (nprev + 0.5)*tck
    end
    delete all
    stop when time = $&tstop
    resume
  end

  * rising edges of out since the last stop
  let nv = length(time)
  let above = v(out) gt vh
  let rising = (above[1,nv-1] - above[0,nv-2]) gt 0.5
  let late = time[1,nv-1] gt tprev
  let call = floor(mean(rising)*(nv-1) + 0.5)
  let cwin = floor(mean(rising*late)*(nv-1) + 0.5)

  if k = 0
    if cwin >= 2
      let ka = call - 1
      let ta = 0
      let tb = 0
      meas tran ta when v(out)=$&vh rise=$&ka
      meas tran tb when v(out)=$&vh rise=$&call
      if abs((tb - ta)/tck - nn) > 0.25
        let errors = errors + 1
      end
      let bstart = tb
      if nlen > 1
        * on to the boundary after next, 1.3 periods into a steady cycle
        let tstop = tb + (nn + 1.3)*tck
        let tprev = time[nv-1]
        delete all
        stop when time = $&tstop
        resume
        let nv = length(time)
        let above = v(out) gt vh
        let rising = (above[1,nv-1] - above[0,nv-2]) gt 0.5
        let late = time[1,nv-1] gt tprev
        let call = floor(mean(rising)*(nv-1) + 0.5)
        let cwin = floor(mean(rising*late)*(nv-1) + 0.5)
        if cwin = 1
          meas tran tb when v(out)=$&vh rise=$&call
          if abs((tb - bstart)/tck - nn) > 0.25
            let errors = errors + 1
          end
          let bstart = tb
        else
          let errors = errors + 1
        end
      end
    else
      let errors = errors + 1
    end
    let nprev = nn
  else
    * the previous ratio's steady cycle ends first, then this ratio's reload cycle
    let want = 1 + (k lt nlen)
    if cwin = want
      let ka = call - want + 1
      let ta = 0
      meas tran ta when v(out)=$&vh rise=$&ka
      if abs((ta - bstart)/tck - nprev) > 0.25
        let errors = errors + 1
      end

      * ring edge that clocked the retime flop
      let kk = floor((ta - t0 - 0.05n)/tck) + 1
      let tc = -1
      meas tran tc when v(ck)=$&vh rise=$&kk
      let dly = ta - tc
      if tc > 0 & dly > 0 & dly < tck
        let dps = dly*1e12
        echo "mmd_delay_ps_N$&nprev = $&dps" >> figures.txt
        if dly > dmax
          let dmax = dly
        end
        if dly < dmin
          let dmin = dly
        end
      else
        let errors = errors + 1
      end

      if nprev = 24
        let ia = 0
        meas tran ia avg i(vdd) from=$&bstart to=$&ta
        let pw = -ia*vd*1e6
        echo "mmd_power_uw_N24 = $&pw" >> figures.txt
        let tq = tc - 0.1n
        let tq2 = tq + tck/2
        let qc = 0
        meas tran qc integ i(vck) from=$&tq to=$&tq2
        let cin = -qc/vd*1e15
        echo "mmd_ck_cin_ff = $&cin" >> figures.txt
      end

      let bstart = ta
      if k < nlen
        let tb = 0
        meas tran tb when v(out)=$&vh rise=$&call
        if abs((tb - ta)/tck - nn) > 0.25
          let errors = errors + 1
        end
        let bstart = tb
      end
    else
      let errors = errors + 1
      if cwin > 0
        let tb = 0
        meas tran tb when v(out)=$&vh rise=$&call
        let bstart = tb
      end
    end
    if k < nlen
      let nprev = nn
    end
  end
  let tprev = time[length(time)-1]
  let k = k + 1
end
let spread = (dmax - dmin)*1e12
echo "mmd_delay_spread_ps = $&spread" >> figures.txt
echo "mmd_ratio_errors = $&errors" >> figures.txt
.endc
.end
