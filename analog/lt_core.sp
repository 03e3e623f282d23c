* lithe-tile analog core: wiring of the blocks and the estimated routes between them

.subckt lt_core ref p3 p2 p1 p0 ext band3 band2 band1 band0 code3 code2 code1 code0 en cp_en frc_en
+ frc_sel1 frc_sel0 sel1 sel0 gate clr out ring16 guard_lo guard_hi edge_lo edge_hi slip vdd vss

xbias en frc_sel1 frc_sel0 ibias iref vlo vmid vhi v1 v2 frc_v vdd vss lt_bias
xring vctrl ibias band3 band2 band1 band0 en ring vdd vss lt_ring
xmmd ring p3 p2 p1 p0 ext fb vdd vss lt_mmd
xpresc ring ring16 vdd vss lt_presc16
xpostdiv ring sel1 sel0 clr pdiv vdd vss lt_postdiv
xclkbuf pdiv gate clr out vdd vss lt_clkbuf
xpfd ref fb up dn vdd vss lt_pfd
xcp up dn code3 code2 code1 code0 cp_en iref cpo vdd vss lt_cp
xlpf cpo vctrl frc_en frc_v vdd vss lt_lpf
xvwin vctrl vlo v1 v2 vhi guard_lo guard_hi edge_lo edge_hi vdd vss lt_vwin
xphwin ref up dn slip vdd vss lt_phwin

* routes between blocks
cw_ring ring vss 12f $ 60 um, ring to the three dividers
cw_fb fb vss 8f $ 40 um
cw_up up vss 4f $ 20 um
cw_dn dn vss 4f $ 20 um
cw_cpo cpo vss 6f $ 30 um
cw_vctrl vctrl vss 16f $ 80 um, filter to ring and window comparators
cw_ibias ibias vss 20f $ 100 um
cw_iref iref vss 20f $ 100 um
cw_v1 v1 vss 20f $ 100 um
cw_v2 v2 vss 20f $ 100 um
cw_vlo vlo vss 20f $ 100 um
cw_vhi vhi vss 20f $ 100 um
cw_frc frc_v vss 16f $ 80 um
cw_pdiv pdiv vss 6f $ 30 um
cw_ring16 ring16 vss 4f $ 20 um
.ends lt_core
