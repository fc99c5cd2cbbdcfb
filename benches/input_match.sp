* elmtaper input_match
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5

.include benches/meas/return_loss.inc
.end
