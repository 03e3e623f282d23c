divider speed: mmd at n = 12, 16, 24, post-divider /2 and /4, prescaler /16

.param fck=1e9
.param tedge=60p
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}

vck ckin 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {0.5/fck-tedge} {1/fck})
rck1 ckin ck1 100
rck2 ckin ck2 100
rck3 ckin ck3 100
rck4 ckin ck4 100
rck5 ckin ck5 100
rck6 ckin ck6 100

* static controls through 1 kohm: n = 12 (ext 0, p 100), 16 (ext 1, p 0000), 24 (ext 1, p 1000)
rlo lo 0 1k
rh1 hi h1 1k
rh2 hi h2 1k
rh3 hi h3 1k
rh4 hi h4 1k
rh5 hi h5 1k
rh6 hi h6 1k
rlo2 lo2 0 1k
rlo3 lo3 0 1k

xm12 ck1 lo h1 lo lo lo o12 vdd vss lt_mmd
xm16 ck2 lo lo lo lo h2 o16 vdd vss lt_mmd
xm24 ck3 h3 lo lo lo h4 o24 vdd vss lt_mmd
c12 o12 0 10f
c16 o16 0 10f
c24 o24 0 10f

* post-divider /2 (sel 01) and /4 (sel 10), clr low
xp2 ck4 lo2 h5 lo2 od2 vdd vss lt_postdiv
xp4 ck5 h6 lo3 lo3 od4 vdd vss lt_postdiv
cd2 od2 0 15f
cd4 od4 0 15f

xps ck6 o16p vdd vss lt_presc16
cps o16p 0 10f

.options klu
.control
save o12 o16 o24 od2 od4 o16p vdd
let vh = 0.9
let fmax_mmd12 = 0
let dead_mmd12 = 0
let fmax_mmd16 = 0
let dead_mmd16 = 0
let fmax_mmd24 = 0
let dead_mmd24 = 0
let fmax_pdiv2 = 0
let dead_pdiv2 = 0
let fmax_pdiv4 = 0
let dead_pdiv4 = 0
let fmax_presc = 0
let dead_presc = 0
let alldead = 0
foreach f 1.56 2.1 2.8 3.2
  if alldead = 0
  let fg = $f
  let fhz = fg*1e9
  alterparam fck = $&fhz
  reset
  let tck = 1/fhz
  * three out edges at n = 24 while an mmd still divides (the first comes near period 8),
  * else three of the prescaler
  let tstop = 0.1n + 66*tck
  if dead_mmd12 * dead_mmd16 * dead_mmd24 = 1
    let tstop = 0.1n + 52*tck
  end
  let tmax = tck/25
  tran 1p $&tstop 0 $&tmax
  let vh = v(vdd)[0]/2

  * mmd12: the last two periods must be 12 ring periods
  let ok = 0
  let above = v(o12) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let ra = nr - 2
    let rb = nr - 1
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(o12)=$&vh rise=$&ra
    meas tran tb when v(o12)=$&vh rise=$&rb
    meas tran tc when v(o12)=$&vh rise=$&nr
    if abs((tb - ta)/tck - 12) < 0.25 & abs((tc - tb)/tck - 12) < 0.25
      let ok = 1
    end
  end
  if ok = 1 & dead_mmd12 = 0
    let fmax_mmd12 = fg*1000
  else
    let dead_mmd12 = 1
  end

  * mmd16: the last two periods must be 16 ring periods
  let ok = 0
  let above = v(o16) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let ra = nr - 2
    let rb = nr - 1
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(o16)=$&vh rise=$&ra
    meas tran tb when v(o16)=$&vh rise=$&rb
    meas tran tc when v(o16)=$&vh rise=$&nr
    if abs((tb - ta)/tck - 16) < 0.25 & abs((tc - tb)/tck - 16) < 0.25
      let ok = 1
    end
  end
  if ok = 1 & dead_mmd16 = 0
    let fmax_mmd16 = fg*1000
  else
    let dead_mmd16 = 1
  end

  * mmd24: the last two periods must be 24 ring periods
  let ok = 0
  let above = v(o24) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let ra = nr - 2
    let rb = nr - 1
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(o24)=$&vh rise=$&ra
    meas tran tb when v(o24)=$&vh rise=$&rb
    meas tran tc when v(o24)=$&vh rise=$&nr
    if abs((tb - ta)/tck - 24) < 0.25 & abs((tc - tb)/tck - 24) < 0.25
      let ok = 1
    end
  end
  if ok = 1 & dead_mmd24 = 0
    let fmax_mmd24 = fg*1000
  else
    let dead_mmd24 = 1
  end

  * pdiv2: the last two periods must be 2 ring periods
  let ok = 0
  let above = v(od2) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let ra = nr - 2
    let rb = nr - 1
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(od2)=$&vh rise=$&ra
    meas tran tb when v(od2)=$&vh rise=$&rb
    meas tran tc when v(od2)=$&vh rise=$&nr
    if abs((tb - ta)/tck - 2) < 0.25 & abs((tc - tb)/tck - 2) < 0.25
      let ok = 1
    end
  end
  if ok = 1 & dead_pdiv2 = 0
    let fmax_pdiv2 = fg*1000
  else
    let dead_pdiv2 = 1
  end

  * pdiv4: the last two periods must be 4 ring periods
  let ok = 0
  let above = v(od4) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let ra = nr - 2
    let rb = nr - 1
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(od4)=$&vh rise=$&ra
    meas tran tb when v(od4)=$&vh rise=$&rb
    meas tran tc when v(od4)=$&vh rise=$&nr
    if abs((tb - ta)/tck - 4) < 0.25 & abs((tc - tb)/tck - 4) < 0.25
      let ok = 1
    end
  end
  if ok = 1 & dead_pdiv4 = 0
    let fmax_pdiv4 = fg*1000
  else
    let dead_pdiv4 = 1
  end

  * presc: the last two periods must be 16 ring periods
  let ok = 0
  let above = v(o16p) gt vh
  let nv = length(above)
  let edges = above[1,nv-1] - above[0,nv-2]
  let nr = mean(edges gt 0.5)*(nv-1)
  if nr >= 3
    let ra = nr - 2
    let rb = nr - 1
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(o16p)=$&vh rise=$&ra
    meas tran tb when v(o16p)=$&vh rise=$&rb
    meas tran tc when v(o16p)=$&vh rise=$&nr
    if abs((tb - ta)/tck - 16) < 0.25 & abs((tc - tb)/tck - 16) < 0.25
      let ok = 1
    end
  end
  if ok = 1 & dead_presc = 0
    let fmax_presc = fg*1000
  else
    let dead_presc = 1
  end

  let alldead = dead_mmd12 * dead_mmd16 * dead_mmd24 * dead_pdiv2 * dead_pdiv4 * dead_presc
  end
end

echo "mmd12_fmax_mhz = $&fmax_mmd12"
echo "mmd16_fmax_mhz = $&fmax_mmd16"
echo "mmd24_fmax_mhz = $&fmax_mmd24"
echo "pdiv2_fmax_mhz = $&fmax_pdiv2"
echo "pdiv4_fmax_mhz = $&fmax_pdiv4"
echo "presc_fmax_mhz = $&fmax_presc"
let dmin = fmax_mmd12
if fmax_mmd16 < dmin
  let dmin = fmax_mmd16
end
if fmax_mmd24 < dmin
  let dmin = fmax_mmd24
end
if fmax_pdiv2 < dmin
  let dmin = fmax_pdiv2
end
if fmax_pdiv4 < dmin
  let dmin = fmax_pdiv4
end
echo "div_fmax_mhz = $&dmin"
echo "presc16_fmax_mhz = $&fmax_presc"
.endc
.end
