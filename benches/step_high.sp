* elmtaper step_high
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

* 100 mV differential step at the pins, 15 ps edge
vsourcep srcp vcc pwl(0 0 100p 0 115p 0.1)
vsourcen srcn vcc pwl(0 0 100p 0 115p -0.1)

.tran 0.5p 1n
.include benches/meas/step.inc
.include benches/meas/vce.inc
.end
