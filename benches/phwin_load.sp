lt_phwin input capacitance of up, dn and ref, each input low and high
.param lvl=0
vcell cvdd 0 {vdd}
vup up 0 dc {lvl*vdd} ac 1
vdn dn 0 dc {lvl*vdd}
vref ref 0 dc {lvl*vdd}
xwin ref up dn slip cvdd 0 lt_phwin
cslip slip 0 5f

.control
let cin = vector(6)
let j = 0
while j < 2
  alterparam lvl = $&j
  reset
  alter vup ac = 1
  alter vdn ac = 0
  alter vref ac = 0
  ac lin 1 1meg 1meg
  let cin[j] = -imag(i(vup)) / (2 * pi * 1e6)
  alter vup ac = 0
  alter vdn ac = 1
  ac lin 1 1meg 1meg
  let cin[2 + j] = -imag(i(vdn)) / (2 * pi * 1e6)
  alter vdn ac = 0
  alter vref ac = 1
  ac lin 1 1meg 1meg
  let cin[4 + j] = -imag(i(vref)) / (2 * pi * 1e6)
  let j = j + 1
end
let up_ff = 1e15 * vecmax(cin[0, 1])
let dn_ff = 1e15 * vecmax(cin[2, 3])
let ref_ff = 1e15 * vecmax(cin[4, 5])
echo "phwin_up_cin_ff = $&up_ff" >> figures.txt
echo "phwin_dn_cin_ff = $&dn_ff" >> figures.txt
echo "phwin_ref_cin_ff = $&ref_ff" >> figures.txt
.endc
.end
