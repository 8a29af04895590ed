* the detector's rails: vdd from the including deck's vsupply (node
* vdd_source) and a steady vdd_core, each through 100 ohm

rsupply vdd_source vdd 100
* rail decoupling of the host chip, 10 ns with the source resistance
crail vdd 0 100p
vcore core_source 0 {vdd_core}
rcore core_source vdd_core 100
crail_core vdd_core 0 10p
