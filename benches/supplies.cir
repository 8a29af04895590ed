* steady supplies through their source resistance

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 100
vcore core_source 0 {vdd_core}
rcore core_source vdd_core 100

