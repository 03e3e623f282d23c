mmd delay from the ring edge and ratio, n = 12..24

.param fck=1.2e9
.param b3=0 b2=1 b1=0 b0=0 bx=0
vdd vdd 0 {vdd}
vss vss 0 0

vck ckin 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
rck ckin ck 100

vp3 p3s 0 {vdd*b3}
vp2 p2s 0 {vdd*b2}
vp1 p1s 0 {vdd*b1}
vp0 p0s 0 {vdd*b0}
vext exts 0 {vdd*bx}
rp3 p3s p3 1k
rp2 p2s p2 1k
rp1 p1s p1 1k
rp0 p0s p0 1k
rext exts ext 1k

xdut ck p3 p2 p1 p0 ext out vdd vss lt_mmd
cfb out 0 10f $ pfd fb input

.options klu
.control
let tck = 1/1.2e9
let errors = 0
let dmax = 0
let dmin = 1
foreach n 12 13 14 15 16 17 18 19 20 21 22 23 24
  let nn = $n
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
  alterparam b3 = $&k3
  alterparam b2 = $&k2
  alterparam b1 = $&k1
  alterparam b0 = $&k0
  alterparam bx = $&ex
  reset
  let tstop = (4*nn + 2)*tck + 0.2n
  tran 2p $&tstop 0 20p
  let vh = v(vdd)[0]/2
  let above = v(out) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let r0 = nr - 1
    let t5 = -1
    let t6 = -1
    meas tran t5 when v(out)=$&vh rise=$&r0
    meas tran t6 when v(out)=$&vh rise=$&nr
    let ratio = (t6 - t5)/tck
    if abs(ratio - nn) > 0.25
      let errors = errors + 1
    end

    * ring edge that clocked the retime flop
    let kk = floor((t6 - 0.2n - 0.05n)/tck) + 1
    let tc = -1
    meas tran tc when v(ck)=$&vh rise=$&kk
    let dly = t6 - tc
    if tc > 0 & dly > 0 & dly < tck
      let dps = dly*1e12
      echo "mmd_delay_ps_N$n = $&dps"
      if dly > dmax
        let dmax = dly
      end
      if dly < dmin
        let dmin = dly
      end
    else
      let errors = errors + 1
    end

    if nn = 24
      let ia = 0
      meas tran ia avg i(vdd) from=$&t5 to=$&t6
      let pw = -ia*v(vdd)[0]*1e6
      echo "mmd_power_uw_N24 = $&pw"
      let tq = tc - 0.1n
      let tq2 = tq + tck/2
      let qc = 0
      meas tran qc integ i(vck) from=$&tq to=$&tq2
      let cin = -qc/v(vdd)[0]*1e15
      echo "mmd_ck_cin_ff = $&cin"
    end
  else
    let errors = errors + 1
  end
end
let spread = (dmax - dmin)*1e12
echo "mmd_delay_spread_ps = $&spread"
echo "mmd_ratio_errors = $&errors"
.endc
.end
