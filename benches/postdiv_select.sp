post-divider select: sel stepped in 2 ps steps across the closing edge of lt_postdiv's first latches, into lt_clkbuf and 200 ff

.param fck=1.2e9
.param tramp=120p
vdd vdd 0 {vdd}
vss vss 0 0

vck ckin 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
rck ckin ck 100

* each select pin ramps over tramp (about 100 ps 10-90 %) from word a to word b, centred on te (in ns).
* the control block sets the dc values
va1 a1 0 0
vb1 b1 0 0
va0 a0 0 0
vb0 b0 0 0
vte te 0 1e6
bramp ramp 0 v = min(max((time*1e9 - v(te))/{tramp*1e9} + 0.5, 0), 1)
bsel1 sel1s 0 v = {vdd} * (v(a1) + (v(b1) - v(a1)) * v(ramp))
bsel0 sel0s 0 v = {vdd} * (v(a0) + (v(b0) - v(a0)) * v(ramp))
rsel1 sel1s sel1 1k
rsel0 sel0s sel0 1k
rclr clr 0 1k
rgate gate vdd 200

xdut ck sel1 sel0 clr pdiv vdd vss lt_postdiv
cpdiv pdiv 0 6f $ 30 um
xbuf pdiv gate clr out vdd vss lt_clkbuf
cload out 0 200f

* no klu: with it gmin and source stepping fail on the static latches
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save out vdd xdut.sample xdut.first1b xdut.first0b
let tck = 1/1.2e9
let tper = 4*tck
let vd = @vdd[dc]
let vh = vd/2
let tmx = tck/50
let pitch = 2e-12

* words as (sel1, sel0), as the logic sets them: /1 (0, 0), /2 (0, 1), /4 (1, 1). the sweep steps /1
* to /4 (both pins rising, direction 0) and back (direction 1) on every other closing edge. each
* direction first halves its bracket eight times (probes under 2 ps apart at the end), then steps 2 ps
* apart over 12 ps around the change of capture edge. eight single-pin steps at 2 ps on either side of
* it follow: /1 and /2, /2 and /4
let nprobe = 8
let nfine = 7
let lo = vector(2)*0 - 320e-12
let hi = vector(2)*0 + 32e-12
let mid = vector(2)*0
compose xw1 values 0 1 0 0 0 1 0 0
compose xw0 values 1 1 1 0 1 1 1 0
compose xdir values 0 0 1 1 0 0 1 1
compose xside values -1 -1 -1 -1 1 1 1 1
let nsteps = 2*nprobe + 2*nfine + 8

* settle at /1, then take a closing edge (sample falling) of the first latches
let tset = 12n
stop when time = $&tset
tran 2p 10u 0 $&tmx
let nv = length(time)
let nf = mean(((v(xdut.sample)[0,nv-2] gt vh) - (v(xdut.sample)[1,nv-1] gt vh)) gt 0.5)*(nv-1)
let nf = floor(nf + 0.5)
let tclose = 0
meas tran tclose when v(xdut.sample)=$&vh fall=$&nf
echo "# closing edge at $&tclose s"

let cur1 = 0
let cur0 = 0
let step = 0
let tc = tclose + 2*tper
let tprev = 0
let dprev = 0
let kprev = 2
shell rm -f steps.txt
while step < nsteps
  let tload = tc - tper
  delete all
  stop when time = $&tload
  resume

  * the previous probe's capture edge, read from the first latch one ring period after it closed
  if kprev = 0
    let tchk = tprev + tck
    let vchk = 0
    meas tran vchk find v(xdut.first1b) at=$&tchk
    let early = vchk lt vh
    if dprev = 1
      let early = vchk gt vh
    end
    if early = 1
      let lo[dprev] = mid[dprev]
    else
      let hi[dprev] = mid[dprev]
    end
  end

  * probes alternate direction, then the fine steps, then the single-pin steps
  if step < 2*(nprobe + nfine)
    let dir = step - 2*floor(step/2)
    let new1 = 1 - dir
    let new0 = 1 - dir
    if step < 2*nprobe
      let kind = 0
      let off = (lo[dir] + hi[dir])/2
      let mid[dir] = off
    else
      let kind = 1
      let centre = pitch*floor((lo[dir] + hi[dir])/(2*pitch) + 0.5)
      let off = centre + (floor((step - 2*nprobe)/2) - (nfine - 1)/2)*pitch
    end
  else
    let kind = 2
    let x = step - 2*(nprobe + nfine)
    let new1 = xw1[x]
    let new0 = xw0[x]
    let dir = xdir[x]
    let centre = pitch*floor((lo[dir] + hi[dir])/(2*pitch) + 0.5)
    let off = centre + xside[x]*pitch
  end

  let te = (tc + off)*1e9
  alter va1 dc = $&cur1
  alter va0 dc = $&cur0
  alter vb1 dc = $&new1
  alter vb0 dc = $&new0
  alter vte dc = $&te
  echo "$&tc $&off $&cur1 $&cur0 $&new1 $&new0 $&kind" >> steps.txt
  let cur1 = new1
  let cur0 = new0
  let tprev = tc
  let dprev = dir
  let kprev = kind
  let tc = tc + 2*tper
  let step = step + 1
end

* the last step's new ratio over a whole /4 period
let tend = tc + tper
delete all
stop when time = $&tend
resume
wrdata select_out v(out) v(vdd) v(xdut.first1b) v(xdut.first0b)
shell python3 $ROOT/benches/postdiv_check.py . figures.txt
.endc
.end
