* leak_dac: leakage unit array

* Each unit is an sg13_hv_nmos held off (gate and body on vss) with source and
* drain joined, so only its n+ junctions leak. The mirror's dump cascode holds
* d at the bias of s at code 8, within a few mV. Away from it d drifts, by
* about 80 mV at code 0 and -40 mV at code 16 at 150 degC, and a group that
* moves between s and d is recharged through the sense cascode.
.subckt leak_dac s d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss

* fixed base, two units on s
xf0 s vss leak_dac_unit
xf1 s vss leak_dac_unit

* group 0, one unit
xu0_0 g0 vss leak_dac_unit
xs0 g0 sel0 selb0 s vdd vss leak_dac_switch
xd0 g0 selb0 sel0 d vdd vss leak_dac_switch

* group 1, two units
xu1_0 g1 vss leak_dac_unit
xu1_1 g1 vss leak_dac_unit
xs1 g1 sel1 selb1 s vdd vss leak_dac_switch
xd1 g1 selb1 sel1 d vdd vss leak_dac_switch

* group 2, four units
xu2_0 g2 vss leak_dac_unit
xu2_1 g2 vss leak_dac_unit
xu2_2 g2 vss leak_dac_unit
xu2_3 g2 vss leak_dac_unit
xs2 g2 sel2 selb2 s vdd vss leak_dac_switch
xd2 g2 selb2 sel2 d vdd vss leak_dac_switch

* group 3, eight units
xu3_0 g3 vss leak_dac_unit
xu3_1 g3 vss leak_dac_unit
xu3_2 g3 vss leak_dac_unit
xu3_3 g3 vss leak_dac_unit
xu3_4 g3 vss leak_dac_unit
xu3_5 g3 vss leak_dac_unit
xu3_6 g3 vss leak_dac_unit
xu3_7 g3 vss leak_dac_unit
xs3 g3 sel3 selb3 s vdd vss leak_dac_switch
xd3 g3 selb3 sel3 d vdd vss leak_dac_switch

* group 4, sixteen units
xu4_0 g4 vss leak_dac_unit
xu4_1 g4 vss leak_dac_unit
xu4_2 g4 vss leak_dac_unit
xu4_3 g4 vss leak_dac_unit
xu4_4 g4 vss leak_dac_unit
xu4_5 g4 vss leak_dac_unit
xu4_6 g4 vss leak_dac_unit
xu4_7 g4 vss leak_dac_unit
xu4_8 g4 vss leak_dac_unit
xu4_9 g4 vss leak_dac_unit
xu4_10 g4 vss leak_dac_unit
xu4_11 g4 vss leak_dac_unit
xu4_12 g4 vss leak_dac_unit
xu4_13 g4 vss leak_dac_unit
xu4_14 g4 vss leak_dac_unit
xu4_15 g4 vss leak_dac_unit
xs4 g4 sel4 selb4 s vdd vss leak_dac_switch
xd4 g4 selb4 sel4 d vdd vss leak_dac_switch
.ends leak_dac

* one leakage unit
.subckt leak_dac_unit n vss
* 10/0.5 with a combed source and drain, each 61.8 um2 with 540 um of edge
* (a 1 um spine and nineteen 0.2 x 13.64 um teeth). The edge junction leaks
* with a lower activation energy than the area, which flattens the slope of
* ln(I_u R_L) to 0.066 /K at 150 degC, and widens the trim span to 41 degC
* with s held near 1.7 V. The unit leaks about 93 pA at 150 degC.
xm n vss n vss sg13_hv_nmos w=10u l=0.5u as=61.8p ad=61.8p ps=540u pd=540u
.ends leak_dac_unit

* one group switch
* A transmission gate, because at the slow corner and -40 degC a PMOS alone,
* with its well on vdd, barely conducts while s is still low after power-up,
* and the groups then charge through the mirror input for milliseconds.
.subckt leak_dac_switch g on on_b n vdd vss
* PMOS carries the switch when s and d sit near vdd at hot; minimum junctions,
* since their p+ leaks into the group against the units
xp g on_b n vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NMOS carries it while s is low; its n+ adds 0.2 um2 of unit area
xn g on n vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends leak_dac_switch
