.subckt lt_lpf in vctrl frc_en frc_v vdd vss
* zero at 1/(2 pi r2 c2) about 380 khz, pole r3 c3 about 45 mhz with the ring and comparator gates

* c1 at the pump node
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 0.4 pf, c2/65: a small c1 keeps the phase peak wide enough for 2.2 mhz

* r2 and c2
xr2 in c2 vss sky130_fd_pr__res_high_po w=1.41 l=68.2 $ 16 kohm, the value the trim constant assumes
xc2_0 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ nine of 2.89 pf, 26 pf: the zero low enough for 53 degrees at 1 mhz at ff
xc2_1 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_3 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_4 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_5 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_6 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_7 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2_8 c2 vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* third pole
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=33.7 $ 8 kohm, the third pole costs about 3 degrees at 2.2 mhz
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pf, about 0.43 pf with the gates on vctrl

* force: both vctrl and the c2 node go to frc_v, so release leaves no charge step between them
* the nfets are lvt because a standard nfet barely conducts at mid-window at ss
xfi1 frcb frc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi2 frcb frc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa1 vctrl frc_en frc_v vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
xfa2 vctrl frcb frc_v vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xfb1 c2 frc_en frc_v vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
xfb2 c2 frcb frc_v vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32

* wire loads
cw_in in vss 10f $ 50 um
cw_c2 c2 vss 20f $ 100 um
cw_vctrl vctrl vss 10f $ 50 um
cw_frcb frcb vss 2f $ 10 um
cw_frc_v frc_v vss 10f $ 50 um
.ends lt_lpf
