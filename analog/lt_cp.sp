.subckt lt_cp up dn code3 code2 code1 code0 en iref out vdd vss
* each source is steered by switching the gates of two cascodes (to out, to dump), so no switch sits in the
* headroom and the source drain never sees out or dump

* nmos reference: the resistor puts the cascode gate one i*r above the mirror gate, so the mirror sits at
* the drain voltage of the output sources (about 0.15 v)
xnr_0 nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two 5 ua units
xnr_1 nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrc vbn iref nr1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same current density as the output cascodes
xrn iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=24 $ i*r about 0.23 v
cw_iref iref vss 4f $ 20 um
cw_vbn vbn vss 4f $ 20 um

* pmos reference fed from an nmos copy
xnm1_0 nm1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm1_1 nm1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm1c vcpr iref nm1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp vbp vcpr vss sky130_fd_pr__res_high_po w=0.35 l=24
xprc vbp vcpr pr1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr_0 pr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 5 ua units
xpr_1 pr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_vbp vbp vss 4f $ 20 um
cw_vcpr vcpr vss 2f $ 10 um

* replicas of both references make the cascode gate levels for the steering drivers, which draw a few ua of
* switching charge; taken from iref or vcpr that charge would move every mirror. vcp has two replicas
* because the pmos cascode gates swing further
xpm3_0 pm3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm3_1 pm3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm3c vcn vcpr pm3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn2 vcn bn2 vss sky130_fd_pr__res_high_po w=0.35 l=24
xnr2c bn2 vcn nr2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr2_0 nr2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2_1 nr2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2_0 nm2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2_1 nm2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2c vcp iref nm2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp2 bp2 vcp vss sky130_fd_pr__res_high_po w=0.35 l=24
xpr2c bp2 vcp pr2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr2_0 pr2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr2_1 pr2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnm4_0 nm4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm4_1 nm4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm4c vcp iref nm4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp4 bp4 vcp vss sky130_fd_pr__res_high_po w=0.35 l=24
xpr4c bp4 vcp pr4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr4_0 pr4 bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr4_1 pr4 bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_bp4 bp4 vss 1f $ 5 um
cw_vcn vcn vss 4f $ 20 um
cw_vcp vcp vss 4f $ 20 um
cw_bn2 bn2 vss 1f $ 5 um
cw_bp2 bp2 vss 1f $ 5 um

* bias decoupling
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, takes the cascode gate charge
xccp vcp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* code select: unit gates to bias or to rail
xi3n c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p c0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xgn3a gn3 code3 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3b gn3 c3b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn3c gn3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2a gn2 code2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2b gn2 c2b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2c gn2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1a gn1 code1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1b gn1 c1b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1c gn1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0a gn0 code0 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0b gn0 c0b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn0c gn0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xgp3a gp3 code3 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3b gp3 c3b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp3c gp3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2a gp2 code2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2b gp2 c2b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2c gp2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1a gp1 code1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1b gp1 c1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1c gp1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp0a gp0 code0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp0b gp0 c0b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp0c gp0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_gn gn3 vss 2f $ 10 um each
cw_gn2 gn2 vss 2f
cw_gn1 gn1 vss 2f
cw_gn0 gn0 vss 2f
cw_gp gp3 vss 2f
cw_gp2 gp2 vss 2f
cw_gp1 gp1 vss 2f
cw_gp0 gp0 vss 2f

* binary-weighted sources of repeated 5 ua units, the same geometry as the references, because the kit's
* threshold shift depends on total device width and mult does not scale the current
* each bit has its own steering cascodes at the reference's current density, so every source sits at
* the reference's drain voltage whatever the code
* bit 3
xns3_0 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_1 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_2 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_3 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_4 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_5 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_6 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3_7 sn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnco3 out gnout sn3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncd3 dump gndump sn3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xps3_0 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_1 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_2 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_3 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_4 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_5 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_6 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3_7 sp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco3 out gpout sp3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcd3 dump gpdump sp3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcsn3 sn3 vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
xcsp3 sp3 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
cw_sn3 sn3 vss 4f $ 20 um
cw_sp3 sp3 vss 4f $ 20 um

* bit 2
xns2_0 sn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2_1 sn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2_2 sn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2_3 sn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnco2 out gnout sn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncd2 dump gndump sn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xps2_0 sp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps2_1 sp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps2_2 sp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps2_3 sp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco2 out gpout sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcd2 dump gpdump sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcsn2 sn2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp2 sp2 vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_sn2 sn2 vss 3f $ 15 um
cw_sp2 sp2 vss 3f $ 15 um

* bit 1
xns1_0 sn1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns1_1 sn1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnco1 out gnout sn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncd1 dump gndump sn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps1_0 sp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps1_1 sp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco1 out gpout sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcd1 dump gpdump sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcsn1 sn1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp1 sp1 vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
cw_sn1 sn1 vss 2f $ 10 um
cw_sp1 sp1 vss 2f $ 10 um

* bit 0
xns0_0 sn0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnco0 out gnout sn0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xncd0 dump gndump sn0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xps0_0 sp0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco0 out gpout sp0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpcd0 dump gpdump sp0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcsn0 sn0 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcsp0 sp0 vdd sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
cw_sn0 sn0 vss 1f $ 5 um
cw_sp0 sp0 vss 1f $ 5 um
* the mim caps hold each source drain through the steering gap

* steering logic: nand with en, then three inverters for the true phase and two inverters and an open tg for
* the complement, so both phases arrive together
xua1 ua up xua vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xua2 xua en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xua3 ua up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xua4 ua en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xub1 ua1 ua vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xub2 ua1 ua vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xub3 ua2 ua1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xub4 ua2 ua1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xub5 upe ua2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xub6 upe ua2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xuc1 ub1 ua vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xuc2 ub1 ua vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xuc3 ub2 ub1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xuc4 ub2 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuc5 uad vdd ub2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuc6 uad vss ub2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xda1 da dn xda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda2 xda en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda3 da dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda4 da en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb1 da1 da vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdb2 da1 da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdb3 da2 da1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdb4 da2 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdb5 dne da2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdb6 dne da2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdc1 db1 da vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdc2 db1 da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdc3 db2 db1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdc4 db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdc5 dad vdd db2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdc6 dad vss db2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pmos cascode gates swing vdd to vcp
xgu1 gpout upe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgu2 gpout upe vcp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgu3 gpdump uad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgu4 gpdump uad vcp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascode gates swing vss to vcn; the pull-up is mainly an lvt nfet, because a pfet barely turns on
* from vcn. The pfet finishes the rise at ss, where the nfet runs out of gate drive near vcn
xgd1 gnout dne vcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgd1p gnout dad vcn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgd2 gnout dad vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xgd3 gndump dad vcn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgd3p gndump dne vcn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgd4 gndump dne vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

cw_ua ua vss 1f $ 5 um
cw_ua1 ua1 vss 1f $ 5 um
cw_ua2 ua2 vss 1f $ 5 um
cw_ub1 ub1 vss 1f $ 5 um
cw_ub2 ub2 vss 1f $ 5 um
cw_da1 da1 vss 1f $ 5 um
cw_da2 da2 vss 1f $ 5 um
cw_db1 db1 vss 1f $ 5 um
cw_db2 db2 vss 1f $ 5 um
cw_upe upe vss 1f $ 5 um
cw_uad uad vss 1f $ 5 um
cw_da da vss 1f $ 5 um
cw_dne dne vss 1f $ 5 um
cw_dad dad vss 1f $ 5 um
cw_gpo gpout vss 2f $ 10 um
cw_gpd gpdump vss 2f $ 10 um
cw_gno gnout vss 2f $ 10 um
cw_gnd gndump vss 2f $ 10 um

* dump follower: an nmos-input and a pmos-input ota in parallel, so one of them covers each end of the window
xbn1 bn1 out bnt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
xbn2 dump dump bnt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
xbn3 bn1 bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xbn4 dump bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xbn5 bnt vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ 20 ua tail
xbp1 bp1 out bpt vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32
xbp2 dump dump bpt vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32
xbp3 bp1 bp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xbp4 dump bp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xbp5 bpt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32 $ 20 ua tail
* the dump cap is kept small so that dump recovers within a few ns after a long one-sided pulse
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf
cw_bn1 bn1 vss 1f $ 5 um
cw_bp1 bp1 vss 1f $ 5 um
cw_bnt bnt vss 1f $ 5 um
cw_bpt bpt vss 1f $ 5 um
cw_dump dump vss 6f $ 30 um
cw_out out vss 4f $ 20 um
.ends lt_cp
