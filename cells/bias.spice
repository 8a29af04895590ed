* bias: cascode bias of the junction array, with its power-up precharge

* vb is the leakage of an off PMOS into a stack of four long NMOS diodes,
* held on 2 pF to vss. A supply step reaches it only through a few
* femtofarads, and its settled value follows vdd by 24 to 47 mV over 3.0 to
* 3.6 V, slowly. From vss it would take seconds to settle at 125 degC, so at
* power-up pre drives vb to the level of a short stack, at or above the
* settled vb up to 175 degC, and vb then creeps down to it at the leakage
* current over 2 pF.
*
* While blank is high, a wide follower from vdd lifts s about 0.1 V above
* the level that the sense cascode holds. The cascode is then off, and once
* blank falls the units pull s down to it, so out always starts from below.
.subckt bias vb s blank_n pre pre_n okv lost vdd vss

* Leakage source
* 20/0.5 held off, about 2 nA at 150 degC and still 1 pA at 27 degC, far above
* what gmin draws from the stack there
xsrc vb vdd vdd vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Bias stack
* 0.3/10 diodes, about 0.57 V each at the source's current. Four of them,
* not five smaller ones, because each diode adds its share of the source's
* rise with vdd: vb moves 32 mV over 3.0 to 3.6 V at tt and 150 degC.
xa1 vb vb a1 vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xa2 a1 a1 a2 vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xa3 a2 a2 a3 vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xa4 a3 a3 vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Loss of the bias
* A quarter copy of the source pulls lost up and a copy of the stack's bottom
* diode pulls it down. Settled, the stack carries the whole source current
* and lost sits at vss. Once vb lies more than about 0.26 V below its level,
* after a dip of vdd has drained it or a slow ramp has cut the precharge
* short, the stack carries less than a quarter and lost rises, which restarts the
* blanking with the precharge. vb would otherwise creep back up at the
* leakage current, and s with it, through the sense cascode.
xws lost vdd vdd vdd sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xwk lost a3 vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 8/2 gate, about 70 fF, holds lost at vss while the leakage is too small to
* set it. The source copy's drain couples a ramp of vdd into lost, and with
* less capacitance lost rose to half of vdd on a power-up at -40 degC and
* held the blanking.
xwc vss lost vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Hold capacitor
* Three NMOS gates of 20 x 8 um, about 2 pF once inverted
xcb1 vss vb vss vss sg13_hv_nmos w=20u l=8u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcb2 vss vb vss vss sg13_hv_nmos w=20u l=8u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcb3 vss vb vss vss sg13_hv_nmos w=20u l=8u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Precharge level
* 0.3/10 feeds 1 to 3 uA while pre_n is low, into three 1/1 diodes whose
* level lies at the settled vb at 175 degC and above it when cooler, so that
* vb then creeps down, which delays a flag rather than raising one. Above
* about 185 degC the settled vb passes the level by more than the bias watch
* allows, and a power-up there blanks until the die has cooled.
xpq q pre_n vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xq1 q q q1 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2 q1 q1 q2 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq3 q2 q2 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Supply level
* While pre is high, a second short stack gives r, which follows vdd until
* vdd passes the stack's own level of 1.4 to 1.8 V. okv stays low until vdd
* leads r by a PMOS threshold, about 1.9 to 2.7 V over temperature and
* process, and the start-up timer is held until then. After the precharge
* okv sits at vdd and nothing conducts.
* 0.3/10 feeds about 1 uA into two 4/1 diodes
xpr r pre_n vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xr1 r r r1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2 r1 r1 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2/0.5 outdrives the pull-down ten times over once in range
xok okv r vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3/50 sinks about 3 uA at most
xokn okv pre vss vss sg13_hv_nmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Precharge switch
* A transmission gate, so that it conducts from the first volt of a ramp
xjqn q pre vb vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjqp q pre_n vb vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Sense node lift
* Two long PMOS in series keep the off leakage from vdd into s near 1 pA at
* 175 degC. The follower's 10/1 is forty times the sense cascode's W/L.
xlp1 l1 blank_n vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2 l2 blank_n l1 vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlf l2 vb s vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends bias
