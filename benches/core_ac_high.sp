* elmtaper core ac_high
.param range_level={vdd}
.include build/xschem/input_termination.spice
.include build/xschem/output_buffer.spice
.include build/xschem/cmfb.spice
.include build/xschem/bias.spice
.include build/xschem/diode_rail.spice
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5

.include benches/meas/ac.inc
.end
