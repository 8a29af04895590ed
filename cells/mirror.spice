* mirror: cascoded leakage mirror with the array's cascodes

* The units hang from two NMOS cascodes whose gates sit on vb, a bias held
* against vss. s and d therefore stay at vb less one gate voltage whatever
* vdd does, and a supply step moves no junction charge through the mirror.
* Only the gate capacitance of the PMOS stacks, nearly all of it to vdd,
* follows the supply.
*
* Every PMOS here sits in one n-well on vdd. The lower device of each stack
* therefore sees body effect.
.subckt mirror vdd vss s d out vb

* input stack, between vdd and the sense cascode
xi vdd m1 in mirror_diode_stack

* sense cascode, holds s
* 4/4 keeps the drain's pull on s below 0.5 mV for a 0.3 V step of in
xcs in vb s vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dump cascode, holds d at the bias of s
* d carries 31 - code units against 2 + code on s, so 9.2/4 matches the
* current density at code 8, next to the trimmed codes
xcd vdd vb d vss sg13_hv_nmos w=9.2u l=4u as=3.13p ad=3.13p ps=18.28u pd=18.28u

* output stacks, 32 copies of the input stack
xo0 vdd m1 in out mirror_out
xo1 vdd m1 in out mirror_out
xo2 vdd m1 in out mirror_out
xo3 vdd m1 in out mirror_out
xo4 vdd m1 in out mirror_out
xo5 vdd m1 in out mirror_out
xo6 vdd m1 in out mirror_out
xo7 vdd m1 in out mirror_out
xo8 vdd m1 in out mirror_out
xo9 vdd m1 in out mirror_out
xo10 vdd m1 in out mirror_out
xo11 vdd m1 in out mirror_out
xo12 vdd m1 in out mirror_out
xo13 vdd m1 in out mirror_out
xo14 vdd m1 in out mirror_out
xo15 vdd m1 in out mirror_out
xo16 vdd m1 in out mirror_out
xo17 vdd m1 in out mirror_out
xo18 vdd m1 in out mirror_out
xo19 vdd m1 in out mirror_out
xo20 vdd m1 in out mirror_out
xo21 vdd m1 in out mirror_out
xo22 vdd m1 in out mirror_out
xo23 vdd m1 in out mirror_out
xo24 vdd m1 in out mirror_out
xo25 vdd m1 in out mirror_out
xo26 vdd m1 in out mirror_out
xo27 vdd m1 in out mirror_out
xo28 vdd m1 in out mirror_out
xo29 vdd m1 in out mirror_out
xo30 vdd m1 in out mirror_out
xo31 vdd m1 in out mirror_out
.ends mirror

* two diodes in series
.subckt mirror_diode_stack vdd m n
* 4 um2 gates keep the mirror's share of the trip spread near 0.4 degC
x1 m m vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2 n n m vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror_diode_stack

* one output stack
.subckt mirror_out vdd m c out
x1 o m vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2 out c o vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror_out
