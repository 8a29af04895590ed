* routed trim search as the kit's gates on vdd_core, held as in operation:
* clock stopped low, trim_en low, code_in 16 and the flag low, each through
* 10k. rst_n is pulsed at power-up as the host does, so code_out is defined.
.include "$ROOT/build/logic/trim_sar_routed.spice"
xsearch clk rst_n trim_en code_in0 code_in1 code_in2 code_in3 code_in4 flag_core
+ code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4
+ trial_rst code_out0 code_out1 code_out2 code_out3 code_out4 done vdd_core 0 trim_sar_routed

* core rail, ramped over 100 us, because a step from 0 V stops the solver at
* the first point and a 10 us ramp stops it at 2 us at -40 and 0 degC
vcore core_source 0 pwl(0 0 100u {vdd_core})
rcore core_source vdd_core 100
crail_core vdd_core 0 10p

* tester and detector side
vhigh high_source 0 pwl(0 0 100u {vdd_core})
* rst_n rises in 10 ns, as a host's output does. A 1 us ramp into the routed
* netlist's input buffer stopped the transient at 150.36 us (timestep too small).
vreset reset_source 0 pwl(0 0 150u 0 150.01u {vdd_core})
rreset reset_source rst_n 10k
rclk clk 0 10k
rtrim trim_en 0 10k
rflag flag_core 0 10k
rcode4 high_source code_in4 10k
rcode3 code_in3 0 10k
rcode2 code_in2 0 10k
rcode1 code_in1 0 10k
rcode0 code_in0 0 10k

* shifter inputs and host pins
cload_n4 code_n4 0 15f
cload_n3 code_n3 0 15f
cload_n2 code_n2 0 15f
cload_n1 code_n1 0 15f
cload_n0 code_n0 0 15f
cload_trial trial_rst 0 15f
cload_done done 0 10f

* Gear integration, because trapezoidal steps stop on a too-small time step
* while the rail ramps through the flip-flops' switching point
.option method=gear

.control
save vcore#branch vdd_core code_n4 code_n3 code_n2 code_n1 code_n0 trial_rst done code_out4 code_out0
tran 1u 2m 0 1u uic
let tend = time[length(time) - 1]
if tend lt 1.99m
  echo "ERROR: the logic transient stopped early at $&tend s"
  quit 1
end

* check the held state: code 16 on the DAC, no reset, no search result
let last = length(time) - 1
let half = v(vdd_core)[last] / 2
let wrong = 0
if code_n4[last] gt half
  let wrong = wrong + 1
end
if code_n3[last] lt half
  let wrong = wrong + 1
end
if code_n0[last] lt half
  let wrong = wrong + 1
end
if trial_rst[last] gt half
  let wrong = wrong + 1
end
if done[last] gt half
  let wrong = wrong + 1
end
if code_out4[last] gt half
  let wrong = wrong + 1
end
if wrong gt 0
  echo "ERROR: the logic does not hold code 16 with trim_en low ($&wrong outputs wrong)"
  quit 1
end

* average over the last 0.1 ms, with the current at 1 ms for the settling
meas tran logic_current avg vcore#branch from=1.9m to=2m
meas tran logic_1ms find vcore#branch at=1m
let logic = -logic_current * 1e9
let logic_early = -logic_1ms * 1e9
echo "logic_na = $&logic"
echo "logic_1ms_na = $&logic_early"
.endc
