lt_ring noise current into a ring node, frozen at each of up to 12 points of its cycle
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85 points=1
.param vpb=0.44 vnb=0.87 vib=0.69
.param vn1_0=0.9 vn1_1=0.9 vn1_2=0.9 vn1_3=0.9 vn1_4=0.9 vn1_5=0.9
.param vn1_6=0.9 vn1_7=0.9 vn1_8=0.9 vn1_9=0.9 vn1_10=0.9 vn1_11=0.9
.param vn2_0=0.9 vn2_1=0.9 vn2_2=0.9 vn2_3=0.9 vn2_4=0.9 vn2_5=0.9
.param vn2_6=0.9 vn2_7=0.9 vn2_8=0.9 vn2_9=0.9 vn2_10=0.9 vn2_11=0.9
.param vn3_0=0.9 vn3_1=0.9 vn3_2=0.9 vn3_3=0.9 vn3_4=0.9 vn3_5=0.9
.param vn3_6=0.9 vn3_7=0.9 vn3_8=0.9 vn3_9=0.9 vn3_10=0.9 vn3_11=0.9
.csparam points={points}

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the noise input source only names the analysis; the output is a short-circuit current
vvc vcs 0 dc {vc} ac 1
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
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

* ring nodes held at the frozen point and bias nodes at their mean over the cycle, so that the sense sees
* the first stage alone; the bias network's noise is taken by noise_ring_bias.sp
vh1 xring.n1 0 {vn1_0}
vh2 xring.n2 0 {vn2_0}
vh3 xring.n3 0 {vn3_0}
vhib ibias 0 {vib}
vhpb xring.pbias 0 {vpb}
vhnb xring.nbias 0 {vnb}
hs1 sn1 0 vh1 1

* the frozen points as tables read by the control section, the point's index in place of time, so that
* one run steps the held sources by alter and reads the models once
vtab1 tab1 0 pwl(0 {vn1_0} 1 {vn1_1} 2 {vn1_2} 3 {vn1_3} 4 {vn1_4} 5 {vn1_5}
+ 6 {vn1_6} 7 {vn1_7} 8 {vn1_8} 9 {vn1_9} 10 {vn1_10} 11 {vn1_11})
vtab2 tab2 0 pwl(0 {vn2_0} 1 {vn2_1} 2 {vn2_2} 3 {vn2_3} 4 {vn2_4} 5 {vn2_5}
+ 6 {vn2_6} 7 {vn2_7} 8 {vn2_8} 9 {vn2_9} 10 {vn2_10} 11 {vn2_11})
vtab3 tab3 0 pwl(0 {vn3_0} 1 {vn3_1} 2 {vn3_2} 3 {vn3_3} 4 {vn3_4} 5 {vn3_5}
+ 6 {vn3_6} 7 {vn3_7} 8 {vn3_8} 9 {vn3_9} 10 {vn3_10} 11 {vn3_11})

.control
set wr_singlescale
option numdgt=7
let tab1 = @vtab1[pwl]
let tab2 = @vtab2[pwl]
let tab3 = @vtab3[pwl]
let k = 0
while k < points
  let held1 = tab1[2*k + 1]
  let held2 = tab2[2*k + 1]
  let held3 = tab3[2*k + 1]
  alter vh1 dc = held1
  alter vh2 dc = held2
  alter vh3 dc = held3
  op
  let in1 = i(vh1)
  let index = k
  set tag = "$&index"
  echo "noise_ring_in1_a_$tag = $&in1" >> figures.txt
  noise v(sn1) vvc dec 4 1k 1g
  setplot previous
  wrdata noise_n1_$tag onoise_spectrum
  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
