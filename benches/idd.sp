Gunlek supply current with the flag low

* analog top as written by idd.py into the run folder, with a 0 V ammeter
* on the vdd and vdd_core pins of every block and a .save of each
.include "idd_top.spice"

* steady supplies; idd.py sets die_c to the die temperature
vsupply vdd_source 0 dc {vdd}
.include "$ROOT/benches/rails.cir"
.csparam die = {die_c}

* detector with the code that the logic gives with trim_en low (code_in 16).
* The logic's gates run in a deck of their own (idd_logic.cir), and
* benches/idd.py adds their current to this one.
.param code=16
.include "$ROOT/benches/code_drive.cir"

.control
* Settled operating point, swept from 125 degC
* A transient had not settled at 27 degC after 10 ms. At 125 degC the
* operating point settles with flag and blank low, as power-up leaves them,
* and each point of the sweep starts from the last. A cold operating point
* solved on its own can settle with blank high. At 125 degC itself the sweep
* takes one step beyond, so that the results stay vectors.
save flag vsupply#branch vcore#branch xdut.out xdut.blank
let stop = die
let step = -1
let index = 0
if abs(die - 125) gt 1e-3
  let index = ceil(abs(die - 125) / 5)
  let step = (die - 125) / index
else
  let stop = 124
end
dc temp 125 $&stop $&step

* Write the sweep for idd.py, which reads the total and the shares at the die
* temperature once the checks below have passed
set filetype=ascii
write idd_sweep.raw

if length(v(flag)) lt index + 1
  echo "ERROR: the temperature sweep stopped before the die temperature"
  quit 1
end
if v(flag)[index] gt 0.1
  echo "ERROR: the flag is not low at the die temperature"
  quit 1
end
if v(xdut.blank)[index] gt 0.1
  echo "ERROR: blank is not low at the die temperature"
  quit 1
end
.endc
.end
