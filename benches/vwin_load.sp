lt_vwin input capacitance of vctrl across the window
.param vc=0.85
vcell cvdd 0 {vdd}
vlo vlo 0 {0.2778*vdd}
v1 v1 0 {0.3168*vdd}
v2 v2 0 {0.6283*vdd}
vhi vhi 0 {0.6670*vdd}
vc vctrl 0 dc {vc} ac 1
xwin vctrl vlo v1 v2 vhi guard_lo guard_hi edge_lo edge_hi cvdd 0 lt_vwin
c1 guard_lo 0 5f
c2 guard_hi 0 5f
c3 edge_lo 0 5f
c4 edge_hi 0 5f

.control
let points = vector(5)
let points[0] = 0.45
let points[1] = 0.55
let points[2] = 0.85
let points[3] = 1.15
let points[4] = 1.25
let cin = vector(5)
let j = 0
while j < 5
  let v = points[j]
  alterparam vc = $&v
  reset
  ac lin 1 1meg 1meg
  let cin[j] = -imag(i(vc)) / (2 * pi * 1e6)
  let j = j + 1
end
let cmax_ff = 1e15 * vecmax(cin)
let cmin_ff = 1e15 * vecmin(cin)
echo "vwin_vctrl_cmax_ff = $&cmax_ff" >> figures.txt
echo "vwin_vctrl_cmin_ff = $&cmin_ff" >> figures.txt
.endc
.end
