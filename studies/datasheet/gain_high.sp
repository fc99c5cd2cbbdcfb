* elmtaper gain curve, high range
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5

.include benches/meas/ac.inc

.control
wrdata gain.txt gain
.endc
.end
