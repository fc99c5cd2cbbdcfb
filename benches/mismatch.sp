* elmtaper mismatch
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc

* Ramp vcc from zero, because the kit's mismatch draws can stall the operating point.
vcc vcc 0 pwl(0 0 1u {vdd})

* inputs idle at vcc
vsourcep srcp vcc 0
vsourcen srcn vcc 0

.include benches/meas/idle.inc
.end
