* elmtaper noise figure curve, high range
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
* Hold the source resistors at 290 K as benches/noise.sp does. Their
* temperature reads right only after an op.
op
let source_shift = 16.85 - @rsourcep[temp]
alter @rsourcep[dtemp] = source_shift
alter @rsourcen[dtemp] = source_shift

* sweep 1 to 20 GHz in 0.5 GHz steps
noise v(outp,outn) vinput lin 39 1g 20g
setplot noise1
let source_noise = 4*boltz*290*100
let nf_db = 10*log10(inoise_spectrum^2/source_noise)
let nf_5ghz_db = nf_db[8]
print nf_5ghz_db
wrdata noise.txt nf_db
.endc
.end
