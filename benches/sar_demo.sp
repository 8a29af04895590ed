trim_sar search through d_cosim with level shifters and a behavioural die

* Run from build/ or benches/, next to the kit's .spiceinit, because the
* Icarus image path below is relative to the working directory.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../cells/lvl_up.spice
.include ../cells/lvl_down.spice

.param vdd=3.3
.param vdd_core=1.2
.param die_code=9
.param trim_start=32u
.option temp=150

* Supplies
vvdd vdd 0 {vdd}
vvdd_core vdd_core 0 {vdd_core}

* Tester stimulus on vdd_core
vclk clk_source 0 pulse(0 {vdd_core} 0 20n 20n 4.98u 10u)
rclk clk_source clk 1k
vrst_n rst_n 0 pwl(0 0 10u 0 10.02u {vdd_core})
vtrim_en trim_en 0 pwl(0 0 {trim_start} 0 {trim_start + 20n} {vdd_core})
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 {vdd_core}
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 {vdd_core}

* Bridges to the event-driven side
* One threshold, with no unknown band, because a 0 to X to 1 input gives
* Icarus two rising clock edges
.model core_in adc_bridge in_low={0.5 * vdd_core} in_high={0.5 * vdd_core}
.model core_out dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5 * vdd_core}
+ t_rise=5n t_fall=5n
ain [clk rst_n trim_en code_in4 code_in3 code_in2 code_in1 code_in0 flag_core]
+ [d_clk d_rst_n d_trim_en d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_flag]
+ core_in

* Trim search in Icarus
.model trim_search d_cosim simulation="ivlng" sim_args=["../build/trim_sar_cosim.vvp"]
asearch [d_clk d_rst_n d_trim_en d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_flag]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_trial_rst
+  d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0 d_done d_alive]
+ trim_search

aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_trial_rst
+     d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0 d_done d_alive]
+ [code4 code3 code2 code1 code0 trial_rst
+  code_out4 code_out3 code_out2 code_out1 code_out0 done alive]
+ core_out
ralive alive 0 1meg

* Source impedance of the core outputs
rcode4 code4 code_drive4 10k
rcode3 code3 code_drive3 10k
rcode2 code2 code_drive2 10k
rcode1 code1 code_drive1 10k
rcode0 code0 code_drive0 10k
rtrial_rst trial_rst trial_rst_drive 10k
rcode_out4 code_out4 code_out_drive4 10k
rcode_out3 code_out3 code_out_drive3 10k
rcode_out2 code_out2 code_out_drive2 10k
rcode_out1 code_out1 code_out_drive1 10k
rcode_out0 code_out0 code_out_drive0 10k
rdone done done_drive 10k

* Level shifters to vdd
xup_code4 code_drive4 code_hv4 code_hv4_b vdd vdd_core 0 lvl_up
xup_code3 code_drive3 code_hv3 code_hv3_b vdd vdd_core 0 lvl_up
xup_code2 code_drive2 code_hv2 code_hv2_b vdd vdd_core 0 lvl_up
xup_code1 code_drive1 code_hv1 code_hv1_b vdd vdd_core 0 lvl_up
xup_code0 code_drive0 code_hv0 code_hv0_b vdd vdd_core 0 lvl_up
xup_trial_rst trial_rst_drive trial_rst_hv trial_rst_hv_b vdd vdd_core 0 lvl_up
xup_code_out4 code_out_drive4 code_out_hv4 code_out_hv4_b vdd vdd_core 0 lvl_up
xup_code_out3 code_out_drive3 code_out_hv3 code_out_hv3_b vdd vdd_core 0 lvl_up
xup_code_out2 code_out_drive2 code_out_hv2 code_out_hv2_b vdd vdd_core 0 lvl_up
xup_code_out1 code_out_drive1 code_out_hv1 code_out_hv1_b vdd vdd_core 0 lvl_up
xup_code_out0 code_out_drive0 code_out_hv0 code_out_hv0_b vdd vdd_core 0 lvl_up
xup_done done_drive done_hv done_hv_b vdd vdd_core 0 lvl_up

* Shifter loads
ccode_hv4 code_hv4 0 50f
ccode_hv3 code_hv3 0 50f
ccode_hv2 code_hv2 0 50f
ccode_hv1 code_hv1 0 50f
ccode_hv0 code_hv0 0 50f
ctrial_rst_hv trial_rst_hv 0 50f
ccode_out_hv4 code_out_hv4 0 50f
ccode_out_hv3 code_out_hv3 0 50f
ccode_out_hv2 code_out_hv2 0 50f
ccode_out_hv1 code_out_hv1 0 50f
ccode_out_hv0 code_out_hv0 0 50f
cdone_hv done_hv 0 50f

* Behavioural die
* The flag rises for every code above die_code and is held low while the
* reset switch is closed. Smooth steps keep Newton away from a hard edge.
.func level(x) {0.5 * (1 + tanh(20 * (x - 0.5 * vdd)))}
bdie flag_die 0 v = {vdd} * (1 - level(v(trial_rst_hv)))
+ * 0.5 * (1 + tanh(10 * (16 * level(v(code_hv4)) + 8 * level(v(code_hv3))
+ + 4 * level(v(code_hv2)) + 2 * level(v(code_hv1)) + level(v(code_hv0))
+ - {die_code} - 0.5)))
rdie flag_die flag 1k

* Flag back to vdd_core
xdown flag flag_core vdd_core 0 lvl_down
cflag_core flag_core 0 20f

.options method=gear reltol=1e-4

.control
set num_threads=1
set noinit
save vdd vdd_core alive done_hv trial_rst_hv code_hv4 code_hv3 code_hv2 code_hv1 code_hv0
+ code_out_hv4 code_out_hv3 code_out_hv2 code_out_hv1 code_out_hv0 flag_core

* Run the search first, because libvvp runs once per ngspice process
echo "sar_demo: transient search at tt, 150 degC"
tran 100n 7.75m
let n = length(time) - 1
let supply = v(vdd)[n]
let high = 0.5 * supply

* Stop if the co-simulation is not running
if v(alive)[n] lt 0.5 * v(vdd_core)[n]
  echo "sar_demo: ERROR trim_sar_cosim is not running in d_cosim (see the ivlng or vvp message above)"
  quit 1
end

* Time the first window and done
let t_window = -1
let t_done = -1
meas tran t_window when v(trial_rst_hv)=$&high fall=1
meas tran t_done when v(done_hv)=$&high rise=1
if t_done lt 0
  echo "sar_demo: ERROR done never rose"
  quit 1
end
if t_window lt 0
  echo "sar_demo: ERROR trial_rst never fell"
  quit 1
end

* Decode code_out, rejecting a level between the rails
let bits = vector(5)
let bits[4] = v(code_out_hv4)[n]
let bits[3] = v(code_out_hv3)[n]
let bits[2] = v(code_out_hv2)[n]
let bits[1] = v(code_out_hv1)[n]
let bits[0] = v(code_out_hv0)[n]
let clean = (bits lt 0.1 * supply) + (bits gt 0.9 * supply)
if mean(clean) lt 1
  echo "sar_demo: ERROR code_out levels are not settled"
  quit 1
end
let result = 16 * (bits[4] gt high) + 8 * (bits[3] gt high)
+ + 4 * (bits[2] gt high) + 2 * (bits[1] gt high) + (bits[0] gt high)
let done_level = v(done_hv)[n]
echo "sar_demo: first window ends at $&t_window s"
echo "sar_demo: done rises at $&t_done s"
echo "sar_demo: done level $&done_level V"
echo "sar_demo: code_out = $&result"

* Try a dc temperature sweep with trim_en low and code_in = 5
echo "sar_demo: dc temp 100 200 1 with d_cosim present"
dc temp 100 200 1
let high = 0.5 * v(vdd)[0]
let code_dc = 16 * (v(code_hv4) gt high) + 8 * (v(code_hv3) gt high)
+ + 4 * (v(code_hv2) gt high) + 2 * (v(code_hv1) gt high) + (v(code_hv0) gt high)
let code_dc_min = vecmin(code_dc)
let code_dc_max = vecmax(code_dc)
let trial_rst_dc = vecmax(v(trial_rst_hv))
let alive_dc = vecmax(v(alive))
echo "sar_demo: dc code from $&code_dc_min to $&code_dc_max (code_in is 5), trial_rst up to $&trial_rst_dc V, alive up to $&alive_dc V"
if code_dc_min = 5
  echo "sar_demo: dc follows code_in"
else
  echo "sar_demo: dc does not follow code_in, because d_cosim gives no output outside tran"
end
quit 0
.endc

.end
