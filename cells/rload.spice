* rload: leakage load resistor

* Two equal rhigh segments in series. Finer segments put many stiff contact
* nodes in series and stall the transient at the first logic edge.
.subckt rload out vss
* 2 x 5580 um of 0.5 um rhigh, 27 Mohm at 150 degC (36 Mohm at 27 degC), which
* puts the typical trip at 150 degC near 9.5 units against VTH+ of 1.21 V
xr1 out mid vss rhigh w=0.5u l=5580u
xr2 mid vss vss rhigh w=0.5u l=5580u
.ends rload
