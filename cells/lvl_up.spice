* Core to vdd level shifter

.subckt lvl_up in out outb vdd vdd_core vss

* Input inverter on vdd_core
* Twice the NMOS width to balance the weaker hole mobility
xmpi inb in vdd_core vdd_core sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Small, it only drives the gate of xmn2
xmni inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Latch pull-downs
* Wide, so 1.08 V of gate drive at ss and -40 degC beats xmp1 by several times
xmn1 x1 in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Same as xmn1, against the weaker xmp2
xmn2 x2 inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cross-coupled loads
* Narrow and long, so the pull-downs win at ff and 3.6 V
xmp1 x1 x2 vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* Half the width of xmp1, so x1 wins the race at power-up
xmp2 x2 x1 vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Keeper on x2
* Long and weak, it only has to beat leakage on x2 while both pull-downs are
* off. Without it x2 floats up to about 0.5 V at 175 degC and the outb
* inverter draws about 0.5 uA.
xmk2 x2 x1 vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Power-up bias
* x1 follows the vdd ramp and x2 stays at vss while both pull-downs are off,
* so the latch settles with out low when vdd_core is absent. About 100 fF
* each, several times the node capacitance of the latch.
* Couples x1 to vdd
xc1 vdd x1 cap_cmim w=8.2u l=8.2u
* Holds x2 to vss
xc2 x2 vss cap_cmim w=8.2u l=8.2u

* Output inverters
* Twice the NMOS width, for a few ns into 50 fF
xmpo out x1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* For a few ns into 50 fF
xmno out x1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Matches xmpo, so x1 and x2 carry the same load
xmpob outb x2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Matches xmno
xmnob outb x2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lvl_up
