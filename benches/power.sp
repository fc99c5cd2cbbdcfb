* elmtaper power
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

* inputs idle at vcc
vsourcep srcp vcc 0
vsourcen srcn vcc 0

.save i(vcc)
.tran 1n 100n
.meas tran supply_current avg i(vcc) from=50n to=100n
.meas tran power_mw param='-1000*vdd*supply_current'
.end
