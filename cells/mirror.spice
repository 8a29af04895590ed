* mirror: self-biased cascoded leakage mirror

* Every PMOS here sits in one n-well on vdd. The lower device of each stack
* therefore sees body effect, and a stack drops about n(1 + n) V_T per e-fold
* of current (k near 4.4 at 150 degC) instead of 2n V_T.
.subckt mirror vdd s d out pre_n

* input stack, holds s
xi vdd m1 s mirror_diode_stack

* replica stack, holds d at the bias of s and is not mirrored
* d carries 31 - code units against 2 + code on s, so the replica is 2.3 times
* the input stack and matches the current density at code 8, next to the
* trimmed codes 6 to 9
xr vdd md d mirror_replica_stack

* precharge stack, an output stack 15 times the input stack that feeds s
* itself, so it takes 15/16 of the start-up current. Its upper node is held
* near vdd while the switches are off, which keeps the operating point
* defined.
* 7.5/2 gives 15 times the input W/L with a quarter of the gate load on s
xp1 p1 m1 vdd vdd sg13_hv_pmos w=7.5u l=2u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xp2 p2 s p1 vdd sg13_hv_pmos w=7.5u l=2u as=2.55p ad=2.55p ps=15.68u pd=15.68u
* two long switches in series keep the off leakage into s near 5 pA at 150 degC
xp3 p3 pre_n p2 vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 s pre_n p3 vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stacks, 32 copies of the input stack
xo0 vdd m1 s out mirror_out
xo1 vdd m1 s out mirror_out
xo2 vdd m1 s out mirror_out
xo3 vdd m1 s out mirror_out
xo4 vdd m1 s out mirror_out
xo5 vdd m1 s out mirror_out
xo6 vdd m1 s out mirror_out
xo7 vdd m1 s out mirror_out
xo8 vdd m1 s out mirror_out
xo9 vdd m1 s out mirror_out
xo10 vdd m1 s out mirror_out
xo11 vdd m1 s out mirror_out
xo12 vdd m1 s out mirror_out
xo13 vdd m1 s out mirror_out
xo14 vdd m1 s out mirror_out
xo15 vdd m1 s out mirror_out
xo16 vdd m1 s out mirror_out
xo17 vdd m1 s out mirror_out
xo18 vdd m1 s out mirror_out
xo19 vdd m1 s out mirror_out
xo20 vdd m1 s out mirror_out
xo21 vdd m1 s out mirror_out
xo22 vdd m1 s out mirror_out
xo23 vdd m1 s out mirror_out
xo24 vdd m1 s out mirror_out
xo25 vdd m1 s out mirror_out
xo26 vdd m1 s out mirror_out
xo27 vdd m1 s out mirror_out
xo28 vdd m1 s out mirror_out
xo29 vdd m1 s out mirror_out
xo30 vdd m1 s out mirror_out
xo31 vdd m1 s out mirror_out
.ends mirror

* two diodes in series
.subckt mirror_diode_stack vdd m n
* 4 um2 gates keep the mirror's share of the trip spread near 0.4 degC
x1 m m vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2 n n m vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror_diode_stack

* replica of the input stack for d
.subckt mirror_replica_stack vdd m n
* 2.3/4, the ratio of 23 units on d to 10 on s at code 8
x1 m m vdd vdd sg13_hv_pmos w=2.3u l=4u as=0.78p ad=0.78p ps=5.28u pd=5.28u
x2 n n m vdd sg13_hv_pmos w=2.3u l=4u as=0.78p ad=0.78p ps=5.28u pd=5.28u
.ends mirror_replica_stack

* one output stack
.subckt mirror_out vdd m c out
x1 o m vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2 out c o vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror_out
