* area sum of doc/datasheet.py on kit devices, continuation lines, m and mult

.subckt leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=2.58 ps=4.58 $ nf=2 w=2 l=0.5
xm2 a b vss vss sky130_fd_pr__pfet_01v8 w=1
+ l=0.15 m=2
xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends leaf

.subckt top a b vss
x1 a b vss leaf
x2 a b vss leaf
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=3
cw a vss 5f $ a wire load, not a kit device
.ends top
