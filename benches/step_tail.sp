* elmtaper step_tail
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

* 100 mV differential step at the pins, 15 ps edge
vsourcep srcp vcc pwl(0 0 100p 0 115p 0.1)
vsourcen srcn vcc pwl(0 0 100p 0 115p -0.1)

* A 20 ps step limit keeps the 1 ns and 20 ns readings within 1 uV of a
* 0.5 ps one, at a twentieth of the run time.
.tran 1p 20n 0 20p
.include benches/meas/tail.inc
.end
