.subckt lt_presc16 ck out vdd vss
* four tspc toggles; each stage clocks the next through an inverter that
* isolates the dynamic output and keeps its short evaluation dip off the next clock
* first two stages full size for 4 ghz at tt, the last two at 0.6 of it
xm1 au ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 a1 qa au vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 a1 qa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 a2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5 a2 a1 ae vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 ae ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7 qa a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 qa ck af vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9 af a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10 cb qa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11 cb qa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm12 bu cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 b1 qb bu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 b1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15 b2 cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm16 b2 b1 be vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm17 be cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm18 qb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 qb cb bf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm20 bf b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm21 cc qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 cc qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm23 cu cc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm24 c1 qc cu vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm25 c1 qc vss vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm26 c2 cc vdd vdd sky130_fd_pr__pfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm27 c2 c1 ce vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm28 ce cc vss vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm29 qc c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm30 qc cc cf vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm31 cf c2 vss vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm32 cd qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm33 cd qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm34 du cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm35 d1 qd du vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm36 d1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm37 d2 cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm38 d2 d1 de vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm39 de cd vss vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm40 qd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm41 qd cd df vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm42 df d2 vss vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 ad=0.1462 as=0.1462 pd=1.588 ps=1.588
xm43 out qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 ff counter input and route
xm44 out qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
cw_qa qa vss 1.2f $ 6 um
cw_cb cb vss 1.6f $ 8 um
cw_qb qb vss 1.2f $ 6 um
cw_cc cc vss 1.6f $ 8 um
cw_qc qc vss 1.2f $ 6 um
cw_cd cd vss 1.6f $ 8 um
cw_qd qd vss 1.2f $ 6 um
cw_a1 a1 vss 0.6f $ 3 um
cw_b1 b1 vss 0.6f $ 3 um
cw_c1 c1 vss 0.6f $ 3 um
cw_d1 d1 vss 0.6f $ 3 um
.ends lt_presc16
