* Schmitt trigger on the load resistor

* Both currents that meet at node cmp are drawn from in, so the trip points
* follow vdd only through output conductance. The rhigh degeneration makes
* the reference current grow about linearly with in, while the input stack
* grows faster and wins above VTH+. Once tripped, the stack diode is shorted
* and the stack keeps winning down to VTH-.

.subckt schmitt in flag blank trial_rst vdd vss

* Reference branch
* 1/2 sets VTH- together with the degeneration and the mirror ratio
XNREF mir in deg vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1000 um (3.2 Mohm at 27 degC) limits the reference to about 0.2 uA at VTH+
XRDEG deg vss vss rhigh w=0.5u l=1000u
* 2/0.5 held off. Its leakage keeps the mirror ahead of the stack leakage with
* in at 0 V, without it cmp can settle low at 27 degC and raise flag.
XNLEAK mir vss vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Mirror, 4 to 1
* 2/2 diode, same length as the output device
XPDIO mir mir vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5/2 returns a quarter of the reference current into cmp
XPOUT cmp mir vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Input stack
* 0.3/10 keeps the input weak and its gate capacitance near 10 fF
XNIN cmp in stk vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2/2 diode lifts VTH+ to about 2.6 times VTH-
XNDIO stk stk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/0.5 shorts the diode once tripped, far stronger than the diode
XNBYP stk trip vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Decision inverter
* 0.3/2 limits the crossover current while cmp swings
XPDEC trip cmp vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/2 matches the pull-up
XNDEC trip cmp vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output buffer
* 0.6/0.5 drives the output stage
XPBUF tripn trip vdd vdd sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.3/0.5 drives the output stage
XNBUF tripn trip vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 4/0.5 raises flag across 1 pF in well under 1 us
XPOUTB flag tripn vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2/0.5 lowers flag as fast as the pull-up raises it
XNOUTB flag tripn vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input reset
* 0.3/5 holds in under 30 mV at 200 nA and leaks under 50 pA at 175 degC
XNRBL in blank vss vss sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/5, same sizing as the blanking reset
XNRTR in trial_rst vss vss sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Comparator reset
* While blank or trial_rst is high, cmp is pulled to vdd. At power-up cmp is
* otherwise held only by leakage, and a decision inverter left half on draws
* about 1 uA for seconds at 27 degC.
XPNOR1 norm blank vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPNOR2 rstn trial_rst norm vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNNOR1 rstn blank vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNNOR2 rstn trial_rst vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/0.5 pull-up, far stronger than the leakage that holds cmp
XPCMP cmp rstn vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Power-up state
* cmp and tripn follow a ramp of vdd through about 50 fF each, several times
* their other load, so the trigger comes up low even where leakage is too
* weak to set it and blank is short, as on a 1 ms ramp at -40 degC
XCUP1 vdd cmp cap_cmim w=5.8u l=5.8u
XCUP2 vdd tripn cap_cmim w=5.8u l=5.8u

* wire load estimates
cw_mir mir vss 5f
cw_cmp cmp vss 5f
cw_stk stk vss 5f
cw_trip trip vss 5f
cw_tripn tripn vss 5f
cw_rstn rstn vss 2f
cw_norm norm vss 1f
cw_deg deg vss 2f

.ends schmitt
