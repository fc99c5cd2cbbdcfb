* expanding stage, so the larger step has the higher gain
* expect gain_small_db 15.8478 0.01
* expect gain_large_db 16.6502 0.01
* expect gain_change_db 0.8023 0.01
.param step_volts=0.1
vinp inp 0 pwl(0 0 100p 0 115p {step_volts/2})
vinn inn 0 pwl(0 0 100p 0 115p {-step_volts/2})
boutp outp 0 v=3*(v(inp)-v(inn))+10*(v(inp)-v(inn))**3
boutn outn 0 v=-3*(v(inp)-v(inn))-10*(v(inp)-v(inn))**3
.include benches/meas/compression.inc
.end
