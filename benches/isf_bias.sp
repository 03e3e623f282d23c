lt_ring frequency against small currents into ibias, pbias and nbias
.param bit3=0 bit2=0 bit1=0 bit0=0 vc=0.85
.param tper=833p tsettle=6n dib=1u dpb=2u dnb=2u
.param sens=1
.param tstop={tsettle + 13*tper}
.param tmax={tper/50}
.options method=trap klu

vsup sup 0 {vdd}
vben bens 0 {vdd}
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vvc vcs 0 {vc}
rvc vcs vctrl 1k
vb3 b3s 0 {bit3*vdd}
vb2 b2s 0 {bit2*vdd}
vb1 b1s 0 {bit1*vdd}
vb0 b0s 0 {bit0*vdd}
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
ven ens 0 {vdd}
ren ens en 1k
xring vctrl ibias band3 band2 band1 band0 en out sup 0 lt_ring
cload out 0 30f

* bench currents into the bias nodes, zero except in their own runs
iib 0 ibias dc 0
ipb 0 xring.pbias dc 0
inb 0 xring.nbias dc 0
ikick 0 xring.n1 pulse(0 20u 0.1n 20p 20p 100p 1)

.tran {tmax} {tstop} 0 {tmax}
.csparam dib={dib}
.csparam dpb={dpb}
.csparam dnb={dnb}
.csparam tsettle={tsettle}
.csparam sens={sens}

.control
* nominal, then plus and minus each bench current unless sens is 0
let half = @vsup[dc] / 2
let fail = 0
let delta = vector(7)
let delta[1] = const.dib
let delta[2] = -const.dib
let delta[3] = const.dpb
let delta[4] = -const.dpb
let delta[5] = const.dnb
let delta[6] = -const.dnb
let tset = const.tsettle
let freqs = vector(7)
let vpb = vector(7)
let vnb = vector(7)
let runs = 1 + 6 * const.sens
* the currents are set by alter, so no reset is needed between runs. the loop's vectors must not share a
* name with a .csparam, because after destroy all they are written into the const plot
let run = 0
while run < runs
  let d = delta[run]
  let jib = 0
  let jpb = 0
  let jnb = 0
  if run = 1 or run = 2
    let jib = d
  end
  if run = 3 or run = 4
    let jpb = d
  end
  if run = 5 or run = 6
    let jnb = d
  end
  alter iib dc = $&jib
  alter ipb dc = $&jpb
  alter inb dc = $&jnb
  run
  let ta = 0
  let tb = 0
  meas tran ta when v(out)=$&half td=$&tset rise=1 > /dev/null
  meas tran tb when v(out)=$&half td=$&tset rise=11 > /dev/null
  if ta > tset and tb > ta
    let freqs[run] = 10 / (tb - ta)
    let mpb = 0
    let mnb = 0
    meas tran mpb avg v(xring.pbias) from=$&ta to=$&tb > /dev/null
    meas tran mnb avg v(xring.nbias) from=$&ta to=$&tb > /dev/null
    let vpb[run] = mpb
    let vnb[run] = mnb
  else
    let fail = fail + 1
  end
  destroy all
  let run = run + 1
end
echo "isf_bias_failed_runs = $&fail" >> figures.txt
let f0 = freqs[0]
let kib = (freqs[1] - freqs[2]) / (2 * const.dib)
let kpb = (freqs[3] - freqs[4]) / (2 * const.dpb)
let knb = (freqs[5] - freqs[6]) / (2 * const.dnb)
let pbib = (vpb[1] - vpb[2]) / (2 * const.dib)
let nbib = (vnb[1] - vnb[2]) / (2 * const.dib)
let pbpb = (vpb[3] - vpb[4]) / (2 * const.dpb)
let nbpb = (vnb[3] - vnb[4]) / (2 * const.dpb)
let nbnb = (vnb[5] - vnb[6]) / (2 * const.dnb)
echo "ring_freq_hz = $&f0" >> figures.txt
if runs = 7
  echo "dfdi_ibias_hz_per_a = $&kib" >> figures.txt
  echo "dfdi_pbias_hz_per_a = $&kpb" >> figures.txt
  echo "dfdi_nbias_hz_per_a = $&knb" >> figures.txt
  echo "dvpb_dibias_ohm = $&pbib" >> figures.txt
  echo "dvnb_dibias_ohm = $&nbib" >> figures.txt
  echo "dvpb_dipbias_ohm = $&pbpb" >> figures.txt
  echo "dvnb_dipbias_ohm = $&nbpb" >> figures.txt
  echo "dvnb_dinbias_ohm = $&nbnb" >> figures.txt
end
.endc
.end
