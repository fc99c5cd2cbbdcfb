* compression with an input that never steps
* expect failure
.param step_volts=0.1
vinp inp 0 0
vinn inn 0 0
boutp outp 0 v=0.5*tanh(10*(v(inp)-v(inn)))
boutn outn 0 v=-0.5*tanh(10*(v(inp)-v(inn)))
.include benches/meas/compression.inc
.end
