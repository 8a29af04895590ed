Gunlek power-up with rst_n never pulsed

.include "$ROOT/cells/gunlek.spice"
.include "$ROOT/benches/powerup.cir"
.include "$ROOT/benches/cosim.cir"
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar_cosim.vvp"]

* rst_n held high from the start, so trim_sar never sees a reset
rrst core_source rst_n 1k

.control
save flag alive core_source vdd
* trtol=1 holds the truncation error seven times tighter than the default.
* With the default, the end of the blanking stopped the solver at 125 degC.
option trtol=1
tran 100n 400u uic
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
.endc
.end
