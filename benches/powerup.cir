* power-up: vdd ramps in 10 us through 100 ohm, vdd_core present, code_in 16

* supplies
vsupply vdd_source 0 pwl(0 0 10u {vdd})
.include "$ROOT/benches/rails.cir"

* detector, flag loaded as specified
xdut vdd vdd_core 0 code_n4 code_n3 code_n2 code_n1 code_n0 trial_rst flag flag_core gunlek
cflag flag 0 1p

* tester: trim enable low, no clock, code_in at 16
rtrim trim_en 0 1k
rclk clk 0 1k
abridge_clk [clk] [d_clk] core_in
rcode_in4 core_source code_in4 10k
rcode_in3 code_in3 0 10k
rcode_in2 code_in2 0 10k
rcode_in1 code_in1 0 10k
rcode_in0 code_in0 0 10k
