* lithe-tile loop on behavioural blocks, N = 24, 1.2 GHz

.param nratio=24 fref=50e6 icp=40e-6 kf=0.35 f0=1.2e9 v0=0.85
.param vpre=0.85 tref=2e-9 tstop=3e-6
.param r2=16k c2=22p c1=0.73p r3=4k c3=1p

vdd vdd 0 {vdd}

* reference through its pad buffer's impedance
vref refs 0 pulse(0 {vdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
rref refs ref 200
cref ref 0 10f

* vco as a phase integrator, in cycles
bvco 0 phase i={f0*(1+kf*(v(vctrl)-v0))}
cphase phase 0 1
.ic v(phase)=0
bring ring 0 v={vdd/2*(1+tanh(8*sin(2*pi*v(phase))))}
bfb fb 0 v={vdd/2*(1+tanh(8*sin(2*pi*(v(phase)/nratio+0.25))))}

* tri-state detector with 200 ps reset delay
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup one dref nil rst dup nup dff
adn one dfb nil rst ddn ndn dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one pullup
.model pullup d_pullup(load=1e-15)
aand [dup ddn] rst and
.model and d_and(rise_delay=200p fall_delay=10p)
adac [dup ddn] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and third-order filter
bcp 0 cp i={icp*(v(up)-v(dn))/vdd}
rc1 cp 0 1e12
cc1 cp 0 {c1}
rr2 cp c2n {r2}
cc2 c2n 0 {c2}
rr3 cp vctrl {r3}
cc3 vctrl 0 {c3}
.ic v(cp)={vpre} v(c2n)={vpre} v(vctrl)={vpre}

.options method=trap
.tran 20p {tstop} uic
.control
run
wrdata loop_wave.txt v(ref) v(fb) v(ring) v(vctrl)
.endc
.end
