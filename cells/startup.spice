* Power-on blanking

* The timing capacitor hangs from vdd, so node rc follows the supply ramp
* and blank is asserted as soon as the gates can switch. The rhigh resistor
* then pulls rc to vss, and the timer ends when rc falls through the lower
* threshold of the Schmitt stage. Settled, rc sits at vss and no branch
* conducts.
*
* Two detectors restart the timer. The rise detector sees vdd through a
* gate capacitor on hp, and the fall detector through a capacitor from hf to
* vss. At rest each trips against a reference made from the leakage of an
* off device, so a few tens of mV of supply movement assert blank. Once the
* timer runs, the rise detector trips against about 0.3 uA from XRBL
* instead, so it holds blank only while vdd rises faster than about 2 V/ms,
* and the blanking time counts from the end of a slow ramp. Both detector
* nodes are cleared once the timer runs and neither detector holds it.
*
* pre_n and rebias follow blank, gated by the held flag from the Schmitt
* trigger. A low flag gets the precharge stack, a high flag the re-bias
* switch on s.

.subckt startup blank pre_n rebias held_n vdd vss

* Timing resistor
* 1200 um of 0.5 um rhigh, about 3.9 Mohm at 27 degC
XRTIM rc vss vss rhigh w=0.5u l=1200u

* Timing capacitor
* Four PMOS gates of 70 x 10 um make about 12 pF once inverted, 3 times denser than MIM.
XCTIM1 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
XCTIM2 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
XCTIM3 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
XCTIM4 vdd rc vdd vdd sg13_hv_pmos w=70u l=10u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u

* Schmitt stage, sense low while rc is high
* 0.3/1 keeps the gate load on rc small and the crossover current low
XPTOP ptap rc vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPBOT sense rc ptap vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNBOT ntap rc vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNTOP sense rc ntap vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/1 feedback, as strong as the stack, puts the lower threshold near 1 V
XPFB vss sense ptap vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNFB vdd sense ntap vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Timer running
XPTMG timing sense vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNTMG timing sense vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Blank driver, high while the timer runs or a detector trips
* A detection asserts blank at once, before the timer has lifted rc, so the
* held flag is latched within the first tens of mV of a supply step.
XPBLK blank sense vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBLKD blank det_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBLK blank sense nblk vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBLKD nblk det_n vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBLN blank_n blank vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNBLN blank_n blank vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Precharge driver, low while blank holds a low flag
XPPRE pre_n blank vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPREH pre_n held_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPRE pre_n blank npre vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPREH npre held_n vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Re-bias driver, high while blank holds a high flag
XPRB rbp blank_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPRBH rebias held_n rbp vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRB rebias blank_n vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNRBH rebias held_n vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Rise detector
* 20/12 gate, about 1 pF once inverted
XCH vdd hp vdd vdd sg13_hv_pmos w=20u l=12u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 0.3/12 diode bleeds hp. XMT mirrors it about 200 times, which sets the
* slope that holds blank against XRBL.
XMK hp hp vss vss sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT trig hp vss vss sg13_hv_nmos w=15u l=1u as=5.1p ad=5.1p ps=30.68u pd=30.68u

* Rest reference of the rise detector
* 7.5/1 held off, so its leakage is half that of XMT at rest
XMR ref vss vss vss sg13_hv_nmos w=7.5u l=1u as=2.55p ad=2.55p ps=15.68u pd=15.68u
XPD ref ref vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8/1 holds trig up with four times the rest leakage of XMT
XPU trig ref vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Trip current while the timer runs
* 1200 um of rhigh sits on the vdd side of the switch, so that its body
* capacitance does not load trig at rest.
XRBL vdd tbl vss rhigh w=0.5u l=1200u
XPBL trig sense tbl vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Fall detector
* 20/12 gate to vss. hf rests at vdd and is left above it by a fall.
XCF vss hf vss vss sg13_hv_nmos w=20u l=12u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMKF vdd vdd hf vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTF trigf vdd hf vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 16/1 diode from vdd holds hf up against the rest current of XMTF, which
* would otherwise leave hf up to 0.1 V below vdd
XMHF hf hf vdd vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Rest reference of the fall detector
XMRF refn vdd vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNDF refn refn vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNUF trigf refn vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Fall detector release while the timer runs
XNBLF trigf timing vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNFT trig trigf vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Detection, high while trig is about a volt below vdd
XPDET det trig vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDET det vdd vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDETN det_n det vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNDETN det_n det vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Detector clear while the timer runs and no detector trips
XPCL clp sense vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCLD clr det clp vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNCL clr sense vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCLD clr det vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCLN clr_n clr vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNCLN clr_n clr vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/20 and 0.3/10 clear over a microsecond or so. Faster clears close the
* loop through trig and det within nanoseconds, and the transient then stops
* with "timestep too small" on vdd.
XNCLR hp clr vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPFC hf clr_n vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Timer restart
* 0.3/6 lifts rc to vdd within about 10 us against XRTIM. A stronger device
* snaps the Schmitt stage so fast that the transient stalls at that edge.
XMSET rc det_n vdd vdd sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load estimates
* They also keep the regenerative edges within what the transient solver can
* follow, and give the inner nodes of the stacks a capacitance of their own.
cw_sense sense vss 50f
cw_ptap ptap vss 20f
cw_ntap ntap vss 20f
cw_trig trig vss 5f
cw_trigf trigf vss 5f
cw_tbl tbl vss 2f
cw_det det vss 50f
cw_det_n det_n vss 50f
cw_clr clr vss 10f
cw_clr_n clr_n vss 2f
cw_blank_n blank_n vss 2f
cw_timing timing vss 2f
cw_clp clp vss 2f
cw_nblk nblk vss 2f
cw_npre npre vss 2f
cw_rbp rbp vss 2f
cw_ref ref vss 2f
cw_refn refn vss 2f

.ends startup
