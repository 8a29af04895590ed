Gunlek supply current with the flag low

.include "$ROOT/cells/gunlek.spice"

* supplies, vdd ramped in 10 us through 100 ohm
vsupply vdd_source 0 pwl(0 0 10u {vdd})
.include "$ROOT/benches/rails.cir"

* detector with the code that the logic gives with trim_en low (code_in 16).
* The logic's gates run in a deck of their own (idd_logic.cir), because at
* the 100 ns step below they alone took 4 minutes a millisecond in a test
* run. benches/idd.py adds their current to this one.
.param code=16
.include "$ROOT/benches/code_drive.cir"

* Schmitt replica at the input voltage of the detector's own, on a supply of
* its own, because the top cell has no pin for the Schmitt branch alone
bcopy copy_source 0 v = v(xdut.out)
rcopy copy_source copy_in 1k
vreplica vdd_source replica_feed 0
rreplica replica_feed replica_vdd 100
bblank copy_blank 0 v = v(xdut.blank)
xreplica copy_in replica_flag copy_blank 0 replica_vdd 0 schmitt
creplica replica_flag 0 1p

.control
* start from the power-up ramp, because the operating point does not
* converge at 27 degC. The 5 ms value is printed beside the 10 ms average
* to show how far the sense node has settled.
save flag vsupply#branch vcore#branch vreplica#branch xdut.out
* A largest step of 100 ns carries the transient past the blanking edge,
* where larger ones stop on a too-small time step at some temperatures.
* signoff voids a run after any ngspice error, so a retry cannot help.
tran 1u 10m 0 100n uic
let tend = time[length(time) - 1]
if tend lt 9.99m
  echo "ERROR: the transient stopped early at $&tend s"
  quit 1
end
let last = length(time) - 1
if v(flag)[last] gt 0.1
  echo "ERROR: the flag is not low at the end of the transient"
  quit 1
end

* average over the last 1 ms, with the current at 5 ms for the settling
meas tran supply_current avg vsupply#branch from=9m to=10m
meas tran core_current avg vcore#branch from=9m to=10m
meas tran schmitt_current avg vreplica#branch from=9m to=10m
meas tran supply_5ms find vsupply#branch at=5m
meas tran replica_5ms find vreplica#branch at=5m
let idd = -(supply_current + schmitt_current + core_current) * 1e9
let idd_5ms = -(supply_5ms + replica_5ms) * 1e9
echo "idd_5ms_na = $&idd_5ms"
let schmitt = schmitt_current * 1e9
let input = v(xdut.out)[last]
echo "analog_na = $&idd"
echo "schmitt_na = $&schmitt"
echo "schmitt_input_v = $&input"
.endc
.end
