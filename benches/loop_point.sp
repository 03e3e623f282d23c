lt_ring frequency at one band and control voltage for the loop's preset, fed by lt_bias
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85 tstop=70n
.options method=trap klu reltol=1e-4

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vvc vcs 0 {vc}
rvc vcs vctrl 1k
vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
ven ens 0 {vdd}
ren ens en 1k

* a 2 fc kick so that the start from the balanced operating point does not wait
ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

* the mean over every whole period after 8 ns, when the start is over. the step and tolerance are the
* transistor loop's, because the ring's frequency moves with both (0.1 % slower at 16 ps than at 8 ps, 0.02 %
* faster at reltol 1e-4 than at the default) and the preset must match that run
.tran 16p {tstop} 0 16p
.control
run
let half = v(sup)[0] / 2
let above = v(out) gt half
let tfirst = -1
let tlast = -1
meas tran tfirst when v(out)=$&half rise=1 td=8n > /dev/null
meas tran tlast when v(out)=$&half rise=last > /dev/null

* edges are counted from the one that meas found, because meas with td= can pass over an edge in the
* first step after td
let count = length(above)
let late = time[1,count-1] ge tfirst
let rising = (above[1,count-1] - above[0,count-2]) gt 0.5
let edges = floor(mean(rising * late) * (count - 1) + 0.5)
if edges >= 6 and tlast > tfirst and tfirst > 0
  let f = (edges - 1) / (tlast - tfirst)
  * print, not echo, because echo gives six digits, 5e-6 of the frequency, and the preset is refined finer
  set numdgt=12
  let ring_freq_hz = f
  print ring_freq_hz >> figures.txt
  echo "ring_periods = $&edges" >> figures.txt
end
.endc
.end
