* compression of a tanh stage, gain 20 dB small-signal
* expect gain_small_db 17.6345 0.01
* expect gain_large_db 13.6612 0.01
* expect gain_change_db -3.9733 0.01
.param step_volts=0.1
vinp inp 0 pwl(0 0 100p 0 115p {step_volts/2})
vinn inn 0 pwl(0 0 100p 0 115p {-step_volts/2})
boutp outp 0 v=0.5*tanh(10*(v(inp)-v(inn)))
boutn outn 0 v=-0.5*tanh(10*(v(inp)-v(inn)))
.include benches/meas/compression.inc
.end
