cp currents per code over the control window, and leakage

.param only=0
vsup vdd 0 {vdd}

* every code, or the one code given by only
vonly onlyn 0 {only}
ronly onlyn 0 1meg

* iref and the window taps from the bias generator at this corner
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias irefb vlo vmid vhi v1 v2 frc_v vdd 0 lt_bias
viref irefb iref 0
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* out held by a source at each window point
vout out 0 0.85

vup ups 0 0
vdn dns 0 0
ven ens 0 {vdd}
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rup ups up 1k
rdn dns dn 1k
ren ens en 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k

xcp up dn c3 c2 c1 c0 en iref out vdd 0 lt_cp

.control
let vh = @vsup[dc]

* window points from the taps
op
setplot const
let points = vector(7)
let points[0] = op1.v(vlo)
let points[1] = op1.v(v1)
let points[2] = (op1.v(v1) + op1.v(vmid))/2
let points[3] = op1.v(vmid)
let points[4] = (op1.v(vmid) + op1.v(v2))/2
let points[5] = op1.v(v2)
let points[6] = op1.v(vhi)
let iref_ua = 1e6*abs(op1.viref#branch)
destroy all
echo "window points (V): $&points"

shell rm -f cp_table.txt
let mismatch = 0
let leak = 0
let icode8 = 0

* currents at every code and point
let code = 1
let last = 15
let only = @vonly[dc]
if only > 0
  let code = only
  let last = only
end
while code <= last
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vc3 dc = b3*vh
  alter vc2 dc = b2*vh
  alter vc1 dc = b1*vh
  alter vc0 dc = b0*vh
  let k = 0
  while k < 7
    let vo = points[k]
    alter vout dc = vo
    alter vup dc = vh
    alter vdn dc = 0
    op
    setplot const
    destroy all
    let iup = abs(@vout[i])
    alter vup dc = 0
    alter vdn dc = vh
    op
    setplot const
    destroy all
    let idn = abs(@vout[i])
    let mm = 100*abs(iup - idn)/((iup + idn)/2)
    if mm > mismatch
      let mismatch = mm
    end
    if code = 8 and k = 3
      let icode8 = 1e6*(iup + idn)/2
    end
    echo "$&code $&vo $&iup $&idn" >> cp_table.txt
    let k = k + 1
  end
  let code = code + 1
end

* leakage: idle at code 15, then en low with both inputs high
let k = 0
while k < 7
  alter vout dc = points[k]
  alter vup dc = 0
  alter vdn dc = 0
  op
  setplot const
  destroy all
  let il = abs(@vout[i])
  if il > leak
    let leak = il
  end
  alter ven dc = 0
  alter vup dc = vh
  alter vdn dc = vh
  op
  setplot const
  destroy all
  let il = abs(@vout[i])
  if il > leak
    let leak = il
  end
  alter ven dc = vh
  let k = k + 1
end

let leak_na = 1e9*leak
echo "cp_mismatch_max_pct = $&mismatch" >> figures.txt
echo "cp_leak_na = $&leak_na" >> figures.txt
echo "cp_i_code8_ua = $&icode8" >> figures.txt
echo "cp_iref_ua = $&iref_ua" >> figures.txt
.endc
.end
