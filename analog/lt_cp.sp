.subckt lt_cp up dn code3 code2 code1 code0 en iref out vdd vss

* reference
xnref iref iref sref vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ 10 ua at the leg density
xnrefs sref vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drop as the bit 1 switch
cw_iref iref vss 8f $ 40 um
cw_sref sref vss 1f $ 5 um

* sink legs
xn0 ns iref s0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua, l = 2 for output resistance
xn1 ns iref s1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ 10 ua, 4 um fingers throughout
xn2 ns iref s2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ 20 ua
xn3 ns iref s3 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 $ 40 ua
xk0 s0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mv at 5 ua
xk1 s1 code1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the leg
xk2 s2 code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the leg
xk3 s3 code3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the leg
cw_ns ns vss 6f $ 30 um
cw_s0 s0 vss 0.4f $ 2 um
cw_s1 s1 vss 0.4f $ 2 um
cw_s2 s2 vss 0.4f $ 2 um
cw_s3 s3 vss 0.4f $ 2 um

* replica sink
xr0 nr iref r0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the sink legs
xr1 nr iref r1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ copy
xr2 nr iref r2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ copy
xr3 nr iref r3 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 $ copy
xq0 r0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the code switches
xq1 r1 code1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
xq2 r2 code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy
xq3 r3 code3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy
cw_nr nr vss 6f $ 30 um
cw_r0 r0 vss 0.4f $ 2 um
cw_r1 r1 vss 0.4f $ 2 um
cw_r2 r2 vss 0.4f $ 2 um
cw_r3 r3 vss 0.4f $ 2 um

* output branch
xpu sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1.5 nf=12 ad=27.84 as=27.84 pd=102.96 ps=118.96 $ 75 ua within 0.4 v at ss, l = 1.5 for matching with xpr at low codes
xpo out up_b sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate charge, drop seen by the replica too
xpd dump up_t sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpo
xno out dn_t ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet width for the same drop
xnd dump dn_b ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xno
cw_sp sp vss 4f $ 20 um

* replica branch, switches held on
xpr rp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1.5 nf=12 ad=27.84 as=27.84 pd=102.96 ps=118.96 $ copy of xpu
xprs rep vss rp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xpo
xnrs rep vdd nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xno
cw_rp rp vss 2f $ 10 um
cw_rep rep vss 4f $ 20 um

* replica amplifier
* the tail is kept at 2.5 ua and the zero resistor near 1/gm of the source at mid code, because with a 10 ua
* tail and 20 kohm the loop rang at about 70 mhz (ss, code 9). the price is slow tracking, about 300 ns for a
* 0.7 v step on out
xa1 a1 rep at vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ lvt, weak inversion for out down to 0.5 v
xa2 vbp out at vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ as xa1
xa3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror pole far above the loop
xa4 vbp a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xa3
xa5 at iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua tail, sets the loop bandwidth
xrz vbp cz vss sky130_fd_pr__res_high_po w=0.35 l=5.2 $ 5 kohm
xcc cz rep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, bandwidth about 6 mhz
cw_vbp vbp vss 6f $ 30 um
cw_a1 a1 vss 1f $ 5 um
cw_at at vss 1f $ 5 um
cw_cz cz vss 1f $ 5 um

* dump follower
* an nmos-input and a pmos-input follower in parallel, because the lvt pair alone starves its tail at
* 0.5 v and ff, -40 c, and a mismatch sample then read 111 ps of static phase error
xb1 b1 out bt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ lvt, weak inversion for out down to 0.5 v
xb2 dump dump bt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ as xb1
xb3 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua each side
xb4 dump b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xb3
xb5 bt iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ 20 ua tail
xc1 c1 out ct vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ weak inversion for out up to 1.0 v at ss
xc2 dump dump ct vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ as xc1
xc3 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua each side
xc4 dump c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc3
xc5 ct vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ 20 ua tail
xc6 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua, half the tail
xc7 vbt iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ 10 ua, copy of the reference
* the dump cap is kept small so that dump recovers within a few ns after a long one-sided pulse
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf
cw_b1 b1 vss 1f $ 5 um
cw_bt bt vss 1f $ 5 um
cw_c1 c1 vss 1f $ 5 um
cw_ct ct vss 1f $ 5 um
cw_vbt vbt vss 2f $ 10 um
cw_dump dump vss 6f $ 30 um
cw_out out vss 4f $ 20 um

* steering logic
* the up nand is skewed (strong pull-down) and the dn inverter pull-up is weak, which lengthens the up
* pulse against the dn pulse and takes the static phase error from 85 ps to 20 ps at tt
xua1 up_b up xu vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast turn-on of xpo
xua2 xu en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xua1
xua3 up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ slow turn-off of xpo
xua4 up_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xua3
xub1 up_t up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 4 um gate
xub2 up_t up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with xub1
xda1 dn_b dn xd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input load as in the old pump
xda2 xd en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xda1
xda3 dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xda1
xda4 dn_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xda1
xdb1 dn_t dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 2 um gate
xdb2 dn_t dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, delays the turn-on of xno
cw_up_b up_b vss 1f $ 5 um
cw_up_t up_t vss 1f $ 5 um
cw_dn_b dn_b vss 1f $ 5 um
cw_dn_t dn_t vss 1f $ 5 um
cw_xu xu vss 0.2f $ 1 um
cw_xd xd vss 0.2f $ 1 um
.ends lt_cp
