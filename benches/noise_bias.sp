lt_bias noise current at its ibias output, held at the ring's diode voltage
.param vib=0.69

vsup sup 0 {vdd}
vben bens 0 dc {vdd} ac 1
rben bens ben 1k
xbias ben 0 0 ibias iref vlo vmid vhi v1 v2 frc_v sup 0 lt_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhib ibias 0 {vib}
hsib snib 0 vhib 1

.control
set wr_singlescale
option numdgt=7
op
let ib = -i(vhib)
echo "noise_bias_ibias_a = $&ib" >> figures.txt
noise v(snib) vben dec 4 1k 1g
setplot previous
wrdata noise_bias.txt onoise_spectrum
.endc
.end
