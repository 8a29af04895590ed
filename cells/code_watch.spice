* code_watch: restarts the blanking on any change of the applied code

* Each select line and a slow inverted copy of it meet in a series pair on
* edge_n, so for a few nanoseconds after either edge of a bit one pair pulls
* edge_n low, which restarts the start-up timer. Nothing conducts between
* changes but leakage.
.subckt code_watch sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 edge_n vdd vss
* bit 4
xw4 sel4 selb4 edge_n vdd vss code_watch_bit
* bit 3
xw3 sel3 selb3 edge_n vdd vss code_watch_bit
* bit 2
xw2 sel2 selb2 edge_n vdd vss code_watch_bit
* bit 1
xw1 sel1 selb1 edge_n vdd vss code_watch_bit
* bit 0
xw0 sel0 selb0 edge_n vdd vss code_watch_bit
* Pull-up of edge_n
* 0.3/4 always on, far weaker than a pair, so it only conducts during an edge
xpu edge_n vss vdd vdd sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load estimate
cw_edge edge_n vss 10f
.ends code_watch

* edge pairs of one bit
.subckt code_watch_bit sel selb edge_n vdd vss
* 0.3/20 inverters delay each line by a few ns into the pair's gate
xpa late_b sel vdd vdd sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna late_b sel vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb late selb vdd vdd sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb late selb vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* rising sel, while late_b is still high
xr1 edge_n sel r vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2 r late_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* falling sel, while late is still high
xf1 edge_n selb f vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf2 f late vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimates
cw_late late vss 2f
cw_late_b late_b vss 2f
cw_r r vss 1f
cw_f f vss 1f
.ends code_watch_bit
