* elmtaper compression_high
.param range_level={vdd}
.param step_volts=0.1
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

* differential step at the pins, 15 ps edge, from 50 ohm sources
vsourcep srcp vcc pwl(0 0 100p 0 115p {step_volts})
vsourcen srcn vcc pwl(0 0 100p 0 115p {-step_volts})

.include benches/meas/compression.inc
.end
