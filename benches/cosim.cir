* trim search logic in Icarus, between the core pins of the detector

* The deck that includes this file gives the model trim_search, because only
* the deck's own text has $ROOT set to the project's folder. It also drives
* the digital clock d_clk, from an analog pin through a bridge or straight
* from a digital source.

* A single bridge threshold, because a band would pass 0, X, 1 to Icarus and
* count two clock edges.
.model core_in adc_bridge in_low={0.5 * vdd_core} in_high={0.5 * vdd_core}
* Edges of 20 ns: with 2 ns edges into the 10 kohm outputs below, the search
* at the fast corner stopped on a too-small time step at an edge that
* followed a 1 us step. The detector's own times are microseconds.
.model core_out dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5 * vdd_core}
+ t_rise=20n t_fall=20n
abridge_in [rst_n trim_en code_in4 code_in3 code_in2 code_in1 code_in0 flag_core]
+ [d_rst_n d_trim_en d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_flag]
+ core_in
asearch [d_clk d_rst_n d_trim_en d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_flag]
+ [d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_trial_rst
+  d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0 d_done d_alive]
+ trim_search
abridge_out [d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_trial_rst
+ d_code_out4 d_code_out3 d_code_out2 d_code_out1 d_code_out0 d_done d_alive]
+ [logic_code_n4 logic_code_n3 logic_code_n2 logic_code_n1 logic_code_n0 logic_trial_rst
+  code_out4 code_out3 code_out2 code_out1 code_out0 done alive]
+ core_out

* output resistance of the logic's drivers
rcode4 logic_code_n4 code_n4 10k
rcode3 logic_code_n3 code_n3 10k
rcode2 logic_code_n2 code_n2 10k
rcode1 logic_code_n1 code_n1 10k
rcode0 logic_code_n0 code_n0 10k
rtrial logic_trial_rst trial_rst 10k
ralive alive 0 1meg

