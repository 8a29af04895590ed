Gunlek power-up

.include "$ROOT/cells/gunlek.spice"
.include "$ROOT/benches/powerup.cir"
.include "$ROOT/benches/cosim.cir"
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar_cosim.vvp"]

* reset pulsed as the supply comes up
vrst rst_source 0 pwl(0 0 20u 0 20.02u {vdd_core})
rrst rst_source rst_n 1k

.control
save flag alive core_source vdd xdut.vb xdut.blank
* trtol=1 holds the truncation error seven times tighter than the default.
* With the default, the end of the blanking stopped the solver at 125 degC.
option trtol=1
tran 100n 400u uic
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd) v(flag)
let last = length(time) - 1
if v(core_source)[last] gt 0.5
  if v(alive)[last] lt 0.5 * v(core_source)[last]
    echo "ERROR: trim_sar_cosim is not running in d_cosim (see the ivlng or vvp message above)"
    quit 1
  end
end

* highest flag voltage, and the first rise through half the supply
meas tran flag_max max v(flag)
echo "flag_max_v = $&flag_max"
let half = 0.5 * v(vdd)[last]
let flag_rise = -1
meas tran flag_rise when v(flag)=$&half rise=1
if flag_rise gt 0
  let rise_us = flag_rise * 1e6
  echo "flag_rise_us = $&rise_us"
end

* the bias as the blanking ends and at the end of the run, for the record
let blank_half = 0.5 * v(vdd)[last]
let blank_end = -1
meas tran blank_end when v(xdut.blank)=$&blank_half fall=last
if blank_end gt 0
  let value = blank_end * 1e6
  echo "blank_end_us = $&value"
  meas tran vb_blank_end find v(xdut.vb) at=$&blank_end
  echo "vb_blank_end_v = $&vb_blank_end"
end
let value = v(xdut.vb)[last]
echo "vb_end_v = $&value"
.endc
.end
