.subckt lt_ring vctrl ibias band3 band2 band1 band0 en out vdd vss

* bias legs
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16 $ 50 ua in, long for matching and flicker
xmf sum ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=2.32 ps=10.3 $ fixed part, 100 ua
xmc sum vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ control part, sets k/f
xmen pbias en sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16 $ drain side, keeps the mirror sources at vss
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=1.45 as=1.45 pd=1.16 ps=6.16
xmpm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=1.45 as=1.45 pd=1.16 ps=6.16
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
cw_sum sum vss 1f $ 5 um
cw_pbias pbias vss 8f $ 40 um
cw_nbias nbias vss 8f $ 40 um

* enable
xmeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_enb enb vss 2f $ 10 um

* stage 1
xmps1 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=0.3 nf=4 ad=4.21 as=4.21 pd=2.32 ps=9.57 $ 2.9x pbias diode
xmpi1 n1 n3 p1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=2.32 ps=8.32 $ switch, kept short so the starver sets the current
xmni1 n1 n3 s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xmns1 s1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.3 nf=2 ad=2.1 as=2.1 pd=1.16 ps=8.41 $ 2.9x nbias diode
xmrn1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low while off
xmrp1 n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load match
xc10 n1 c10 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=1 $ unit, binary in drawn area plus edge
xc11 n1 c11 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=1
xc12 n1 c12 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=1
xc13 n1 c13 sky130_fd_pr__cap_mim_m3_1 w=19 l=1
xms10 c10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms11 c11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms12 c12 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xms13 c13 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ ron*c under 15 ps
cw_n1 n1 vss 5f $ 25 um
cw_p1 p1 vss 0.6f $ 3 um
cw_s1 s1 vss 0.6f $ 3 um
cw_c10 c10 vss 0.4f $ 2 um
cw_c11 c11 vss 0.4f $ 2 um
cw_c12 c12 vss 0.4f $ 2 um
cw_c13 c13 vss 0.4f $ 2 um

* stage 2
xmps2 p2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=0.3 nf=4 ad=4.21 as=4.21 pd=2.32 ps=9.57
xmpi2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=2.32 ps=8.32
xmni2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xmns2 s2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.3 nf=2 ad=2.1 as=2.1 pd=1.16 ps=8.41
xmrp2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ high while off
xmrn2 n2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load match
xc20 n2 c20 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=1
xc21 n2 c21 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=1
xc22 n2 c22 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=1
xc23 n2 c23 sky130_fd_pr__cap_mim_m3_1 w=19 l=1
xms20 c20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms21 c21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms22 c22 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xms23 c23 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
cw_n2 n2 vss 5f $ 25 um
cw_p2 p2 vss 0.6f $ 3 um
cw_s2 s2 vss 0.6f $ 3 um
cw_c20 c20 vss 0.4f $ 2 um
cw_c21 c21 vss 0.4f $ 2 um
cw_c22 c22 vss 0.4f $ 2 um
cw_c23 c23 vss 0.4f $ 2 um

* stage 3
xmps3 p3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=0.3 nf=4 ad=4.21 as=4.21 pd=2.32 ps=9.57
xmpi3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=2.32 ps=8.32
xmni3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=1.16 ps=7.16
xmns3 s3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.3 nf=2 ad=2.1 as=2.1 pd=1.16 ps=8.41
xmrn3 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low while off
xmrp3 n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load match
xc30 n3 c30 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=1
xc31 n3 c31 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=1
xc32 n3 c32 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=1
xc33 n3 c33 sky130_fd_pr__cap_mim_m3_1 w=19 l=1
xms30 c30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms31 c31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms32 c32 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xms33 c33 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
cw_n3 n3 vss 5f $ 25 um
cw_p3 p3 vss 0.6f $ 3 um
cw_s3 s3 vss 0.6f $ 3 um
cw_c30 c30 vss 0.4f $ 2 um
cw_c31 c31 vss 0.4f $ 2 um
cw_c32 c32 vss 0.4f $ 2 um
cw_c33 c33 vss 0.4f $ 2 um

* output and dummies
xmop1 d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon1 d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmop2 d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon2 d2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmop3 o n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon3 o n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp1 vdd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ nand input load
xmln1 vss d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmlp2 vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmln2 vss d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgp1 og o vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmgp2 og en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmgn1 og o gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmgn2 gm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbp out og vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16 $ 30 ff in about 60 ps
xmbn out og vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=1.16 ps=3.16
cw_o o vss 1f $ 5 um
cw_og og vss 1f $ 5 um
cw_gm gm vss 0.2f $ 1 um
cw_d1 d1 vss 1f $ 5 um
cw_d2 d2 vss 1f $ 5 um

* port routes
cw_vctrl vctrl vss 1f $ 5 um
cw_band3 band3 vss 6f $ 30 um
cw_band2 band2 vss 6f $ 30 um
cw_band1 band1 vss 6f $ 30 um
cw_band0 band0 vss 6f $ 30 um
.ends lt_ring
