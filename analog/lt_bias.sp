.subckt lt_bias en frc_sel1 frc_sel0 ibias iref vlo vmid vhi v1 v2 frc_v vdd vss

* enable, minimum size
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_enb enb vss 2f $ 10 um

* window ladder, about 15 kohm so that a mid tap stays under 5 kohm at ss
* lengths trimmed in simulation for 0.50, 0.57, 0.85, 1.13 and 1.20 v at 1.8 v, head resistance included
xmtop top enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 40 ohm, 0.3 % of the ladder
xr1 top vhi vss sky130_fd_pr__res_high_po w=1.41 l=19.82
xr2 vhi v2 vss sky130_fd_pr__res_high_po w=1.41 l=1.32
xr3 v2 vmid vss sky130_fd_pr__res_high_po w=1.41 l=8.91
xr4 vmid v1 vss sky130_fd_pr__res_high_po w=1.41 l=8.91
xr5 v1 vlo vss sky130_fd_pr__res_high_po w=1.41 l=1.32
xr6 vlo vss vss sky130_fd_pr__res_high_po w=1.41 l=16.86
cw_top top vss 4f $ 20 um
cw_vhi vhi vss 4f $ 20 um
cw_v2 v2 vss 4f $ 20 um
cw_vmid vmid vss 4f $ 20 um
cw_v1 v1 vss 4f $ 20 um
cw_vlo vlo vss 4f $ 20 um

* amplifier bias, long devices for a quiet mirror
* the resistor hangs from the switched ladder top, so the amplifier has current as soon as en is high
* and the loop below has no zero-current state to start from
xrb top nb vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 4 ua
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_nb nb vss 1f $ 5 um
cw_tail tail vss 1f $ 5 um

* error amplifier, x on the diode side so that a rising x lifts the pass gate
* l = 1 keeps the pair matched, lvt leaves the tail room at vmid
xmina da x tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminb pg vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlda da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldb pg da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_da da vss 1f $ 5 um

* iref = vmid / rref, 10 uA
* the pass device is the second gain stage, so it is miller compensated from x back to pg (0.5 pf)
xmpass x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one 10 ua unit, wide for headroom at ss
xrref x vss vss sky130_fd_pr__res_high_po w=0.69 l=179 $ 85 kohm, same film as the filter's r2
xcm pg x sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw_x x vss 2f $ 10 um

* outputs, same unit as the pass device so that the ratios hold
xmiref iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit
xmibias ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=8.35 as=8.35 pd=58.6 ps=58.6 $ three units
cw_pg pg vss 6f $ 30 um

* ptat share of ibias, about 20 ua: the weak-inversion pair's delta vgs over xrp rises with temperature and
* cancels the film's tempco in the three units above, so ibias moves by about 2 % from -40 to 125 c
xmpt ptd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmp1 ptd ptd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 ptm ptd pts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=8 ad=2.32 as=2.78 pd=18.3 ps=22.6 $ 8x xmp1
xrp pts vss vss sky130_fd_pr__res_high_po w=0.69 l=26
xmpp ptm ptm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpo ibias ptm vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.32 pd=14.3 ps=17.2 $ 4x xmpp
xmpoff ptm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_ptd ptd vss 1f $ 5 um
cw_ptm ptm vss 2f $ 10 um
cw_pts pts vss 1f $ 5 um

* off state, pass gate pulled to vdd
xmoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* force tap select, minimum-size decode
xms1n s1b frc_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms1p s1b frc_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0n s0b frc_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms0p s0b frc_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_s1b s1b vss 3f $ 15 um
cw_s0b s0b vss 3f $ 15 um

* 00 vmid
* lvt switches of about 1 kohm, because a standard pair is nearly off at v2 at ss and -40 c
xmd0p1 d0a frc_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd0p2 d0 frc_sel0 d0a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd0n1 d0 frc_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd0n2 d0 frc_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd0in d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd0ip d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt0n vmid d0 frc_v vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmt0p vmid d0b frc_v vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* 01 v1
xmd1p1 d1a frc_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1p2 d1 s0b d1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1n1 d1 frc_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd1n2 d1 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd1in d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd1ip d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1n v1 d1 frc_v vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmt1p v1 d1b frc_v vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* 10 v2
xmd2p1 d2a s1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2p2 d2 frc_sel0 d2a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2n1 d2 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2n2 d2 frc_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2in d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2ip d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2n v2 d2 frc_v vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmt2p v2 d2b frc_v vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* 11 vlo
xmd3p1 d3a s1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3p2 d3 s0b d3a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3n1 d3 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3n2 d3 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3in d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3ip d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3n vlo d3 frc_v vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmt3p vlo d3b frc_v vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

cw_frc frc_v vss 8f $ 40 um
.ends lt_bias
