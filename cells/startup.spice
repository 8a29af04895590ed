* Power-on blanking

* The timing capacitor hangs from vdd, so node rc follows the supply ramp
* and blank is asserted as soon as the gates can switch. The rhigh resistor
* then pulls rc to vss, and blank is released when rc falls through the
* lower threshold of the Schmitt stage. Settled, rc sits at vss and no
* branch conducts. When vdd drops, rc is pushed below vss and returns
* through the same resistor, which re-arms the block.
*
* A later rise of vdd recharges node s of the mirror, and that charge reaches
* the load 32 times over. The rise detector therefore pulls rc back to vdd
* after a rise of about 0.1 V, so blank and pre_n are asserted for another
* T_b. Its reference is the leakage of an off NMOS, so it draws no more than
* a few times the leakage of its own devices.

.subckt startup blank pre_n vdd vss

* Timing resistor
* 2400 um of 0.5 um rhigh, about 7.8 Mohm at 27 degC, sets T_b with the capacitor
XRTIM rc vss vss rhigh w=0.5u l=2400u

* Timing capacitor
* Four PMOS gates of 70 x 10 um make about 12 pF once inverted, 3 times denser than MIM.
XCTIM1 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
* 70/10, one quarter of the capacitor
XCTIM2 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
* 70/10, one quarter of the capacitor
XCTIM3 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
* 70/10, one quarter of the capacitor
XCTIM4 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u

* Schmitt stage, sense low while rc is high
* 0.3/1 keeps the gate load on rc small and the crossover current low
XPTOP ptap rc vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1, same as the upper device
XPBOT sense rc ptap vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1, same as the PMOS stack
XNBOT ntap rc vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1, same as the lower device
XNTOP sense rc ntap vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1 feedback, as strong as the stack, puts the lower threshold near 1 V
XPFB vss sense ptap vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1 feedback, as strong as the stack
XNFB vdd sense ntap vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Blank driver
* 1/0.5 charges two reset gates within nanoseconds
XPBLK blank sense vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5/0.5 matches the pull-up
XNBLK blank sense vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Precharge driver
* 1/0.5 charges the 50 fF switch gate in a few ns
XPPRE pre_n blank vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5/0.5 matches the pull-up
XNPRE pre_n blank vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Rise detector
* 10/12 gate, about 0.5 pF, ten times the other load on hp
XCH vdd hp vdd vdd sg13_hv_pmos w=10u l=12u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1/1 diode bleeds hp slowly, so a slow rise still adds up
XMK hp hp vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 16/1 sinks nanoamperes once hp is 0.2 V up
XMT trig hp vss vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Trip reference
* 8/1 held off, so its leakage is half that of XMT at rest
XMR ref vss vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1/1 diode of the reference mirror
XPD ref ref vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8/1 holds trig up with four times the rest leakage of XMT, which puts the
* trip about 0.08 V above vss on hp
XPU trig ref vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Detector reset while blank is asserted
* 0.3/1 restores trig against XMT, so the blanking time runs from here
XPRST trig pre_n vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1 empties hp, so the detector starts from zero after each blanking
XNCLR hp blank vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Timer restart
* 0.5/2 lifts rc past the upper threshold of the Schmitt stage within about
* 2 us against XRTIM, and adds little leakage into rc at rest
XMSET rc trig vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimates
* They also keep the regenerative edge of the stage within what the
* transient solver can follow.
cw_sense sense vss 5f
cw_ptap ptap vss 5f
cw_ntap ntap vss 5f

.ends startup
