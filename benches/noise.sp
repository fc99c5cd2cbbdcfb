* elmtaper noise
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

* one input source split into a balanced pair
vinput input 0 dc 0 ac 1
esourcep srcp vcc input 0 0.5
esourcen srcn vcc input 0 -0.5

.control
* Hold the source resistors at 290 K, the reference temperature of a noise
* figure, whatever the corner's temperature is. The resistors report their
* temperature only once the circuit has been set up, so an op comes first.
op
let source_shift = 16.85 - @rsourcep[temp]
alter @rsourcep[dtemp] = source_shift
alter @rsourcen[dtemp] = source_shift

noise v(outp,outn) vinput lin 1 5g 5g
setplot noise1
let source_noise = 4*boltz*290*100
let nf_db = 10*log10(inoise_spectrum^2/source_noise)
print inoise_spectrum onoise_spectrum source_noise nf_db
.endc
.end
