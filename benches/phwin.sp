lt_phwin behind lt_pfd: no flag near lock, width threshold, a 1 % slip
.options method=trap klu
.param fboff=0 tfb=20n

vsup vdd 0 {vdd}
vcell cvdd 0 {vdd}

* ref at 50 MHz and fb with its own offset and period, 100 ps edges through 200 ohm
vref refs 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vfb fbs 0 pulse(0 {vdd} {10n + fboff} 100p 100p {tfb/2 - 0.1n} {tfb})
rref refs ref 200
rfb fbs fb 200

xpfd ref fb up dn vdd 0 lt_pfd

* the pump's input gates as the detector's other load
xlun upl up 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlup upl up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xldn dnl dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldp dnl dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cupl upl 0 5f
cdnl dnl 0 5f

xwin ref up dn slip cvdd 0 lt_phwin
cslip slip 0 5f

.control
let half = @vsup[dc] / 2
let tref = 20n

* loop variables live in the constant plot, so that they outlast each run's plot
let r = 0
let k = 0
let off = 0
let ta = 0
let tb = 0
let t0 = 0
let tw = 0
let ts = 0
let tstop = 0
let side = 0
let first = 0
let early = 0
let gaps = 0
let thr = vector(2)
let ncyc = 28
let slip_cycles = 0
let first_err = -1
let missed = 0
save v(up) v(dn) v(slip) i(vcell)

* near lock: aligned, fb 200 ps late, fb 200 ps early, 12 cycles each
let false_flags = 0
let unstable = 0
let icell_avg = 0
let offsets = vector(3)
let offsets[0] = 0
let offsets[1] = 200p
let offsets[2] = -200p
let r = 0
while r < 3
  let off = offsets[r]
  alterparam fboff = $&off
  alterparam tfb = 20n
  reset
  tran 100p 270n 0 100p
  let k = 3
  while k < 12
    let ta = 10n + k * tref + 2n
    let tb = 10n + (k + 1) * tref - 0.1n
    meas tran sa find v(slip) at=$&ta
    meas tran sb find v(slip) at=$&tb
    if sa > half
      let false_flags = false_flags + 1
    end
    if (sa > half) ne (sb > half)
      let unstable = unstable + 1
    end
    let k = k + 1
  end
  if r = 0
    meas tran icell avg i(vcell) from=70n to=250n
    let icell_avg = icell
  end
  let r = r + 1
end
let power_uw = -1e6 * icell_avg * @vcell[dc]
echo "phwin_false_flags = $&false_flags" >> figures.txt
echo "phwin_power_uw = $&power_uw" >> figures.txt

* width sweeps, fb walking 80 ps a cycle from alignment, late (up) or early (dn), judged from cycle 3
* on to skip the detector's start; a sweep whose first judged width already flags reports -1
while side < 2
  if side = 0
    alterparam fboff = 0
    alterparam tfb = 20.08n
  else
    alterparam fboff = 0
    alterparam tfb = 19.92n
  end
  reset
  let tstop = 10n + (ncyc + 2) * tref
  tran 50p $&tstop 0 50p
  let first = -1
  let early = 0
  let k = 3
  while k < ncyc
    let t0 = 10n + k * tref
    let tw = t0 - 5n
    if side = 0
      meas tran wk trig v(up) val=$&half rise=1 td=$&tw targ v(up) val=$&half fall=1 td=$&tw
      let ts = t0 + tref + 5n
    else
      meas tran wk trig v(dn) val=$&half rise=1 td=$&tw targ v(dn) val=$&half fall=1 td=$&tw
      let ts = t0 + 5n
    end
    meas tran sk find v(slip) at=$&ts
    if sk > half
      if first < 0
        let first = wk
      end
      if k = 3
        let early = 1
      end
    else
      if first > 0
        let gaps = gaps + 1
      end
    end
    let k = k + 1
  end
  if early = 1
    let first = -1
  end
  let thr[side] = first
  let side = side + 1
end
let thr_up_ns = 1e9 * thr[0]
let thr_dn_ns = 1e9 * thr[1]
let thr_ns = 1e9 * vecmax(thr)
if vecmin(thr) < 0
  let thr_ns = -1
end
echo "phwin_threshold_ns = $&thr_ns" >> figures.txt
echo "phwin_threshold_up_ns = $&thr_up_ns" >> figures.txt
echo "phwin_threshold_dn_ns = $&thr_dn_ns" >> figures.txt
echo "phwin_sweep_gaps = $&gaps" >> figures.txt

* fb 1 % slow from alignment, 16 cycles, to about 3 ns of error
* the sample after ref edge k reflects the phase error of cycle k - 1, (k - 1) x 0.2 ns
alterparam fboff = 0
alterparam tfb = 20.2n
reset
tran 100p 350n 0 100p
let k = 2
while k < 17
  let ta = 10n + k * tref + 2n
  let tb = 10n + (k + 1) * tref - 0.1n
  meas tran sa find v(slip) at=$&ta
  meas tran sb find v(slip) at=$&tb
  if (sa > half) ne (sb > half)
    let unstable = unstable + 1
  end
  if sa > half
    let slip_cycles = slip_cycles + 1
    if first_err < 0
      let first_err = (k - 1) * 0.2
    end
  else
    if (k - 1) * 0.2 ge 1.6
      let missed = missed + 1
    end
  end
  let k = k + 1
end

echo "phwin_slip_cycles = $&slip_cycles" >> figures.txt
echo "phwin_slip_missed = $&missed" >> figures.txt
echo "phwin_slip_first_ns = $&first_err" >> figures.txt
echo "phwin_unstable = $&unstable" >> figures.txt
.endc
.end
