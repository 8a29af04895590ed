* rload: leakage load resistor

* Two equal rhigh segments in series. Finer segments put many stiff contact
* nodes in series and stall the transient at the first logic edge.
.subckt rload out vss
* 2 x 8350 um of 0.5 um rhigh, about 40 Mohm at 150 degC, which centres the
* code rows between the crossings of the passives and the transistors
xr1 out mid vss rhigh w=0.5u l=8350u
xr2 mid vss vss rhigh w=0.5u l=8350u
.ends rload
