* elmtaper noise
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
vcc vcc 0 {vdd}

* one input source split into a balanced pair
vinput input 0 dc 0 ac 1
esourcep srcp vcc input 0 0.5
esourcen srcn vcc input 0 -0.5

.control
noise v(outp,outn) vinput lin 1 5g 5g
setplot noise1
let source_noise = 4*boltz*(@rsourcep[temp]+273.15)*100
let nf_db = 10*log10(inoise_spectrum^2/source_noise)
print inoise_spectrum onoise_spectrum source_noise nf_db
.endc
.end
