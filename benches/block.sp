Gunlek block measurements: unit leakage, load, sense node

* code drive from vdd through 10 kohm, as a shifter output would
.param code=8
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vsup vdd 0 {vdd}
vs4 s4 0 {vdd*b4}
vs3 s3 0 {vdd*b3}
vs2 s2 0 {vdd*b2}
vs1 s1 0 {vdd*b1}
vs0 s0 0 {vdd*b0}
vb4 sb4 0 {vdd*(1-b4)}
vb3 sb3 0 {vdd*(1-b3)}
vb2 sb2 0 {vdd*(1-b2)}
vb1 sb1 0 {vdd*(1-b1)}
vb0 sb0 0 {vdd*(1-b0)}
rs4 s4 sel4 10k
rs3 s3 sel3 10k
rs2 s2 sel2 10k
rs1 s1 sel1 10k
rs0 s0 sel0 10k
rb4 sb4 selb4 10k
rb3 sb3 selb3 10k
rb2 sb2 selb2 10k
rb1 sb1 selb1 10k
rb0 sb0 selb0 10k
* bias settled, precharge and lift off
vblank_n blank_n vdd 0
vpre pre 0 0
vpre_n pre_n vdd 0

* sense chain, with ammeters between the blocks
xdac dac_s dac_d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd 0 leak_dac
vis s dac_s 0
vid d dac_d 0
xmir vdd 0 s d mir_out vb mirror
xbias vb s blank_n pre pre_n okv lost vdd 0 bias
vio mir_out out 0
xload out 0 rload

* small-signal probe of s, open at DC
iprobe 0 s dc 0 ac 1

.control
set num_threads=1

* unit current at 27 degC, then with gmin and rshunt cut tenfold
set temp = 27
op
let iu = vis#branch / 10
set iu_27 = $&iu
option gmin = 1e-18 rshunt = 1e16
op
let iu = vis#branch / 10
set iu_27_low = $&iu
let value = $iu_27 * 1e15
echo "unit_current_27_fa = $&value"
option gmin = 1e-17 rshunt = 1e15
let value = 100 * abs($iu_27 - $iu_27_low) / $iu_27_low
echo "gmin_shift_pct = $&value"

* slope of ln(I_u R_L) from 140 and 160 degC
set temp = 140
op
let product = vis#branch * v(out) / vio#branch
set product_140 = $&product
set temp = 160
op
let product = vis#branch * v(out) / vio#branch
let value = ln(product / $product_140) / 20
echo "slope_per_k = $&value"

* load, mirror gain and bias at 150 degC
set temp = 150
op
let value = v(out) / vio#branch / 1e6
echo "rl_150_mohm = $&value"
let value = vis#branch / 10 * 1e12
echo "unit_current_150_pa = $&value"
let value = vio#branch / vis#branch
echo "mirror_gain = $&value"
echo "s_150_v = $&v(s)"
echo "d_150_v = $&v(d)"
echo "vb_150_v = $&v(vb)"

* C and G of s from the probe admittance at 10 Hz
ac lin 1 10 10
let y = 1 / v(s)
let cs = imag(y) / (2 * pi * 10)
let ydac = vis#branch / v(dac_s)
let cdac = imag(ydac) / (2 * pi * 10)
let value = cs * 1e12
echo "cs_150_pf = $&value"
let value = cdac * 1e12
echo "cs_dac_150_pf = $&value"
let value = cs / real(y) * 1e6
echo "tau_s_150_us = $&value"

* dump bias and off-switch current at the codes that bound the search, and
* tau_s at code 0, the slowest code that the search applies
* The off-switch current is what s passes to the dump side beyond its own
* units' share, with the unit current taken from all 33 units.
foreach number 0 8 16 31
  alterparam code = $number
  reset
  set temp = 150
  op
  let offset = (v(s) - v(d)) * 1e3
  echo "s_minus_d_code{$number}_mv = $&offset"
  let units_on_s = 2 + $number
  let share = (vis#branch + vid#branch) * units_on_s / 33
  let value = (vis#branch - share) * 1e12
  echo "off_current_code{$number}_pa = $&value"
  if $number eq 8
    let value = abs(offset)
    echo "dump_offset_code8_mv = $&value"
  end
  if $number eq 0
    ac lin 1 10 10
    let y = 1 / v(s)
    let value = imag(y) / (2 * pi * 10) / real(y) * 1e6
    echo "tau_s_code0_us = $&value"
  end
end
.endc
.end
