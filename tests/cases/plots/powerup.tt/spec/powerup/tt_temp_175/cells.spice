* The cells of bench powerup
* leak_dac, extracted by the project
* leak_dac
.subckt leak_dac s d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss
.ends leak_dac

* mirror, extracted by the project
* mirror
.subckt mirror vdd s d out pre_n
.ends mirror
