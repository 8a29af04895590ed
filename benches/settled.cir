* start-up block settled, as power-up leaves it

* An operating point solved on its own can stop halfway round the loop of the
* bias watch, the timer and the precharge, with blank, pre and lost at mid
* levels and vb below its level. Holding the timer, its power-up mark and the
* watch at vss for the operating point starts the run from the state that a
* finished power-up leaves, and vb from its settled level. The restart latch
* is held idle for the same reason.
.ic v(xdut.xstartup.rc)=0 v(xdut.xstartup.pw)=0 v(xdut.lost)=0 v(xdut.xstartup.armed)=0
