* Vdd to core level shifter

.subckt lvl_down in out vdd_core vss

* Input inverter
* The gate takes the full vdd swing, which the thick oxide tolerates. Twice
* the NMOS width to balance the weaker hole mobility.
xmp1 mid in vdd_core vdd_core sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Small, it only drives the output inverter
xmn1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output inverter
* Twice the NMOS width, for a few ns into 20 fF at 1.08 V
xmp2 out mid vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* For a few ns into 20 fF at 1.08 V
xmn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lvl_down
