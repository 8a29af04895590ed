* trim search transient, body of the trim bench

.include "$ROOT/benches/supplies.cir"

* detector, flag loaded as specified
xdut vdd vdd_core 0 code_n4 code_n3 code_n2 code_n1 code_n0 trial_rst flag flag_core gunlek
cflag flag 0 1p

* tester: reset, trim enable, a clock of 1736 cycles (clock.txt), then trim enable low
vrst rst_source 0 pwl(0 0 20u 0 20.02u {vdd_core})
rrst rst_source rst_n 1k
vtrim trim_source 0 pwl(0 0 40u 0 40.02u {vdd_core} 17.42m {vdd_core} 17.42002m 0)
rtrim trim_source trim_en 1k
.model clock_file d_source input_file="clock.txt"
aclk [d_clk] clock_file

* tester stores code_out and writes it back to code_in
bstore4 store4 0 v = v(code_out4)
bstore3 store3 0 v = v(code_out3)
bstore2 store2 0 v = v(code_out2)
bstore1 store1 0 v = v(code_out1)
bstore0 store0 0 v = v(code_out0)
rstore4 store4 code_in4 10k
rstore3 store3 code_in3 10k
rstore2 store2 code_in2 10k
rstore1 store1 code_in1 10k
rstore0 store0 code_in0 10k

.include "$ROOT/benches/cosim.cir"
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar_cosim.vvp"]

.control
* gear with trtol=1 holds the truncation error seven times tighter than the
* default trapezoidal step; the trapezoidal step stopped the solver at a code
* change of the search (see the design notes, Design failures)
option method=gear trtol=1
save flag done alive code_out4 code_out3 code_out2 code_out1 code_out0 trial_rst
+ vdd_source core_source xdut.out xdut.s xdut.sel4 xdut.sel3 xdut.sel2 xdut.sel1 xdut.sel0
tran 200n 17.5m 0 1u
let last = length(time) - 1
if time[last] lt 17.49m
  echo "ERROR: the transient stopped early"
  quit 1
end
let core = v(core_source)[last]
let half_core = 0.5 * core
if v(alive)[last] lt half_core
  echo "ERROR: trim_sar_cosim is not running in d_cosim (see the ivlng or vvp message above)"
  quit 1
end

* done, and the flag as done rises
let done_time = -1
meas tran done_time when v(done)=$&half_core rise=1
if done_time lt 0
  echo "ERROR: done never rose"
  quit 1
end
meas tran flag_at_done find v(flag) when v(done)=$&half_core rise=1
let done_us = done_time * 1e6
echo "done_us = $&done_us"
echo "flag_at_done_v = $&flag_at_done"

* flag once trim_en has fallen with code_out written back to code_in
meas tran flag_exit max v(flag) from=17.421m to=17.5m
echo "flag_exit_v = $&flag_exit"

* code_out as stored by the tester
let bits = vector(5)
let bits[0] = v(code_out0)[last]
let bits[1] = v(code_out1)[last]
let bits[2] = v(code_out2)[last]
let bits[3] = v(code_out3)[last]
let bits[4] = v(code_out4)[last]
let settled = (bits lt 0.2 * core) + (bits gt 0.8 * core)
if mean(settled) lt 1
  echo "ERROR: code_out is not settled at a logic level"
  quit 1
end
let code_out = (bits[0] gt half_core) + 2 * (bits[1] gt half_core) + 4 * (bits[2] gt half_core)
+ + 8 * (bits[3] gt half_core) + 16 * (bits[4] gt half_core)
echo "code_out = $&code_out"

* select lines with trim enable low and code_in written back
let level = v(xdut.sel0)[last]
echo "sel0_v = $&level"
let level = v(xdut.sel1)[last]
echo "sel1_v = $&level"
let level = v(xdut.sel2)[last]
echo "sel2_v = $&level"
let level = v(xdut.sel3)[last]
echo "sel3_v = $&level"
let level = v(xdut.sel4)[last]
echo "sel4_v = $&level"
let level = v(vdd_source)[last]
echo "vdd_v = $&level"

* out and flag over the search, for the record
wrdata search.dat v(xdut.out) v(flag) v(trial_rst) v(xdut.s)
quit 0
.endc
