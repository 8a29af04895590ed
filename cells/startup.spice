* Power-on blanking

* The timing capacitor hangs from vdd, so node rc follows the supply ramp
* and blank is asserted as soon as the gates can switch. The rhigh resistor
* then pulls rc to vss, and blank is released when rc falls through the
* lower threshold of the Schmitt stage. Settled, rc sits at vss and no
* branch conducts. When vdd drops, rc is pushed below vss and returns
* through the same resistor, which re-arms the block. A rise of vdd within
* 3.0 to 3.6 V lifts rc by less than the upper threshold, so only power-up
* and a collapse of the supply start the blanking.
*
* A low pulse on edge_n, from a change of the code, sets a latch that pulls
* rc to vdd and restarts the timer. The latch is cleared only once rc is
* near vdd, so rc crosses the stage's threshold while it is still driven.
* pre, the bias precharge, follows blank only at power-up and when the bias
* cell reports its bias lost: node pw rises with the supply or is set by
* lost, and is cleared when the blanking ends, so a restart on a code change
* blanks without disturbing the settled bias.

.subckt startup blank blank_n pre pre_n edge_n okv lost vdd vss

* Timing resistor
* 2400 um of 0.5 um rhigh, about 7.8 Mohm at 27 degC, sets T_b with the capacitor
XRTIM rc rb vss rhigh w=0.5u l=2400u
* The switch opens the resistor while okv is low, so on a slow ramp rc follows
* vdd through the capacitor and the timing starts only once vdd is in range.
* 1/0.5 has far less resistance than the rhigh.
XNRT rb okv vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* 0.3/2 keeps the gate load on rc small and the crossover current near 5 uA,
* which the solver follows through the stage's regenerative edges
XPTOP ptap rc vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/2, same as the upper device
XPBOT sense rc ptap vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/2, same as the PMOS stack
XNBOT ntap rc vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/2, same as the lower device
XNTOP sense rc ntap vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/2 feedback, as strong as the stack, puts the lower threshold near 1 V
XPFB vss sense ptap vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3/2 feedback, as strong as the stack
XNFB vdd sense ntap vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Blank driver
* 1/0.5 charges two reset gates within nanoseconds
XPBLK blank sense vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5/0.5 matches the pull-up
XNBLK blank sense vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Complement of blank
* 1/0.5 charges the lift switches' gates in a few ns
XPBN blank_n blank vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5/0.5 matches the pull-up
XNBN blank_n blank vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Timer restart latch, set by edge_n and cleared by a full rc
xset armed edge_n hold_n vdd vss startup_nand
xclr hold_n full_n armed vdd vss startup_nand
* 2/2 gates hold armed to vss and hold_n to vdd, several times the latch's own
* load, so that it comes up idle and a regenerative edge elsewhere cannot tip it
XCARM vss armed vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCHLD vdd hold_n vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2/0.5 against 0.3/4 puts the threshold about 0.8 V below vdd
XPFULL full_n rc vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNFULL full_n rc vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5/2 lifts the 12 pF of rc to vdd within about 2 us
XMSET rc hold_n vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Restart on a lost bias
* While lost is high, rc is held at vdd and pw is set, so the blanking and
* the precharge last until the bias is back at its level, and the timer then
* runs T_b. Holding rc, rather than pulsing the restart latch, keeps a long
* dip of vdd from cycling the timer. 0.3/10 devices keep the inverter's
* current small while lost moves slowly.
XPLI lost_n lost vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNLI lost_n lost vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5/2, as strong as the restart pull-up
XPLOST rc lost_n vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPW pw lost_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Power-up mark
* 100 fF from vdd carries pw up with a ramp, 1.6 nA on a 1 ms ramp against
* the off current of the 0.3/4 clear. The clear holds pw at vss whenever the
* stage is not blanking, so a supply step in range cannot set it.
XCPW vdd pw cap_cmim w=8.2u l=8.2u
XNPW pw sense vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Precharge driver, blank and pw
XPPA pre_n blank vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPB pre_n pw vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNPA pre_n blank pm vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNPB pm pw vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1/0.5 drives the precharge gate
XPPRE pre pre_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5/0.5 matches the pull-up
XNPRE pre pre_n vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimates
* They also keep the regenerative edge of the stage within what the
* transient solver can follow.
cw_sense sense vss 50f
cw_ptap ptap vss 20f
cw_ntap ntap vss 20f
cw_pm pm vss 2f
cw_full full_n vss 2f
cw_rb rb vss 2f
cw_lost_n lost_n vss 2f

.ends startup

* two-input NAND
.subckt startup_nand out a b vdd vss
xpa out a vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb out b vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna out a m vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb m b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_m m vss 1f
.ends startup_nand
