* compression with one output missing
* expect failure
.param step_volts=0.1
vinp inp 0 pwl(0 0 100p 0 115p {step_volts/2})
vinn inn 0 pwl(0 0 100p 0 115p {-step_volts/2})
boutp outp 0 v=0.5*tanh(10*(v(inp)-v(inn)))
.include benches/meas/compression.inc
.end
