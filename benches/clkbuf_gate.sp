lt_clkbuf gating at every phase, edges, duty, power and power-up

.param pdiv=1
.param tck={pdiv/1.2e9}
.param tstep={(4 + 1/32) * tck}
.param tramp=100n
.param tclr=130.3n
.param tgate0=20n

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* sources follow the supply ramp so that nothing drives above it
vunit ckunit 0 pulse(0 1 0 60p 60p {tck/2 - 60p} {tck})
bck cks 0 v = v(vdd) * v(ckunit)
rck cks in 100

* gate toggles every 4 + 1/32 cycles, so the rising and the falling toggles each visit 16 phases
vgu gunit 0 pulse(0 1 {tgate0} 100p 100p {tstep - 100p} {2 * tstep})
vgm gmode 0 0
bg gs 0 v = v(vdd) * (v(gmode) > 0.5 ? 1 : v(gunit))
rg gs gate 200

vcu cunit 0 pwl(0 1 {tclr} 1 {tclr + 100p} 0)
vcm cmode 0 0
bc cs 0 v = v(vdd) * (v(cmode) > 0.5 ? v(cunit) : 0)
rc cs clr 1k

xbuf in gate clr out vdd vss lt_clkbuf
cload out vss 200f

.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* power-up with clr held, then 40 cycles at P = 1 with the gate open
alterparam pdiv=1
reset
alter vgm dc=1
alter vcm dc=1
tran 2p 200n 0 10p
meas tran ivdd avg i(vsup) from=166.7n to=200n
meas tran vmax_clr max v(out) from=0 to=130n
meas tran vsupply avg v(vdd) from=166.7n to=200n
let power_mw = -1e3 * ivdd * vsupply
echo "clkbuf_power_mw = $&power_mw" >> figures.txt
echo "clkbuf_out_during_clr_v = $&vmax_clr" >> figures.txt
wrdata clkbuf_p0 v(out) v(vdd)

alterparam tramp=2n
foreach p 1 2 4
  alterparam pdiv=$p
  reset
  alter vgm dc=0
  alter vcm dc=0
  let tck = $p / 1.2e9
  let tmax = tck / 100
  let tstop = 20n + 33 * (4 + 1 / 32) * tck
  tran 2p $&tstop 0 $&tmax
  wrdata clkbuf_p$p v(out) v(vdd)
end
shell python3 $ROOT/benches/clkbuf_check.py . figures.txt
.endc
.end
