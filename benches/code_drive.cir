* detector driven at its core pins as the logic drives it with trim_en low
* (code = code_in, trial_rst = 0)

* detector, flag loaded as specified
xdut vdd vdd_core 0 code_n4 code_n3 code_n2 code_n1 code_n0 trial_rst flag flag_core gunlek
cflag flag 0 1p

* inverted code and a released trial reset through the logic's output resistance
.param bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vcode4 drive4 0 {vdd_core*(1-bit4)}
vcode3 drive3 0 {vdd_core*(1-bit3)}
vcode2 drive2 0 {vdd_core*(1-bit2)}
vcode1 drive1 0 {vdd_core*(1-bit1)}
vcode0 drive0 0 {vdd_core*(1-bit0)}
rcode4 drive4 code_n4 10k
rcode3 drive3 code_n3 10k
rcode2 drive2 code_n2 10k
rcode1 drive1 code_n1 10k
rcode0 drive0 code_n0 10k
rtrial trial_rst 0 10k

* start-up block settled for the operating points of DC sweeps, which take
* no initial conditions: the same state as benches/settled.cir gives a
* transient
.nodeset v(xdut.xstartup.rc)=0 v(xdut.xstartup.pw)=0 v(xdut.lost)=0 v(xdut.xstartup.armed)=0
