* gunlek: over-temperature detector, analog top

* The leaf blocks come from their own files, which a testbench includes ahead
* of this one. Capacitors named cw are wire load estimates of the nets
* between blocks. Nets inside the drawn leak_dac, mirror and bias get their
* wiring from the extraction instead.
.subckt gunlek vdd vdd_core vss code_n4 code_n3 code_n2 code_n1 code_n0
+ trial_rst flag flag_core

* sense chain
xdac s d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss leak_dac
xmirror vdd vss s d out vb mirror
xbias vb s blank_n pre pre_n okv lost vdd vss bias
xload out vss rload
xschmitt out flag blank reset vdd vss schmitt
xstartup blank blank_n pre pre_n edge_n okv lost vdd vss startup

* code change watch, restarts the blanking
xwatch sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 edge_n vdd vss code_watch

* code shifters
* They take the inverted code, so that their default state with vdd_core
* absent steers every group to s (code 31).
xshift4 code_n4 selb4 sel4 vdd vdd_core vss lvl_up
xshift3 code_n3 selb3 sel3 vdd vdd_core vss lvl_up
xshift2 code_n2 selb2 sel2 vdd vdd_core vss lvl_up
xshift1 code_n1 selb1 sel1 vdd vdd_core vss lvl_up
xshift0 code_n0 selb0 sel0 vdd vdd_core vss lvl_up

* trial reset shifter, default state releases the reset
xshift_reset trial_rst reset reset_n vdd vdd_core vss lvl_up

* flag to the core domain
xshift_flag flag flag_core vdd_core vss lvl_down

* wire load estimates
cw_out out vss 20f
cw_vb vb vss 20f
cw_blank blank vss 50f
cw_blank_n blank_n vss 30f
cw_pre pre vss 20f
cw_pre_n pre_n vss 20f
cw_edge edge_n vss 20f
cw_reset reset vss 10f
cw_flag flag vss 20f
cw_sel4 sel4 vss 15f
cw_sel3 sel3 vss 15f
cw_sel2 sel2 vss 15f
cw_sel1 sel1 vss 15f
cw_sel0 sel0 vss 15f
cw_selb4 selb4 vss 15f
cw_selb3 selb3 vss 15f
cw_selb2 selb2 vss 15f
cw_selb1 selb1 vss 15f
cw_selb0 selb0 vss 15f
.ends gunlek
