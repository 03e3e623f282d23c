.subckt lt_vwin vctrl v1 v2 lo hi vdd vss

* bias, about 3 ua per branch
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=460 $ about 430 kohm, a long resistor instead of a bias port
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_nb nb vss 4f $ 20 um

* hi comparator, vctrl against v2
* the loads' vsg near 1.1 v at ss and -40 c sets the pair and load sizes
xmht ht nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh1 hd vctrl ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard vt keeps the pair source low, leaving room under the pfet load at 1.13 v
xmh2 ho v2 ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh3 hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4 ho hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage at the load current density, so no systematic offset, then a minimum inverter
xmh5 hs ho vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh6 hs nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh7 hi hs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh8 hi hs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ht ht vss 1f $ 5 um
cw_hd hd vss 1f $ 5 um
cw_ho ho vss 1f $ 5 um
cw_hs hs vss 1f $ 5 um

* lo comparator, vctrl against v1
* an nfet pair here too, because the pfet threshold leaves no room for a pfet pair at 0.57 v
xmlt lt nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 ld vctrl lt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt in weak inversion, so the tail keeps its headroom at 0.54 v
xml2 lq v1 lt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xml3 ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml4 lq ld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml5 ls lq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml6 ls nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml7 lb ls vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xml8 lb ls vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml9 lo lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xml10 lo lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_lt lt vss 1f $ 5 um
cw_ld ld vss 1f $ 5 um
cw_lq lq vss 1f $ 5 um
cw_ls ls vss 1f $ 5 um
cw_lb lb vss 1f $ 5 um
.ends lt_vwin
