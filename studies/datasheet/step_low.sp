* elmtaper step response, low range
.param range_level=0
.include netlist/elmtaper.spice
.include benches/fixture.inc
.include benches/nodeset.inc
vcc vcc 0 {vdd}

* 100 mV differential step at the pins, 15 ps edge
vsourcep srcp vcc pwl(0 0 100p 0 115p 0.1)
vsourcen srcn vcc pwl(0 0 100p 0 115p -0.1)

.control
save v(inp) v(inn) v(outp) v(outn)
tran 0.5p 3n
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)

* levels and gain with the windows of benches/meas/step.inc
meas tran out_before avg output from=20p to=90p
meas tran out_after avg output from=700p to=1000p
meas tran in_before avg input from=20p to=90p
meas tran in_after avg input from=700p to=1000p
meas tran out_peak max output from=100p to=1000p
meas tran out_end avg output from=2.8n to=3n
let gain_db = 20*log10((out_after-out_before)/(in_after-in_before))
let overshoot_pct = 100*(out_peak-out_after)/(out_after-out_before)
let drift_pct = 100*(out_end-out_after)/(out_after-out_before)
print gain_db overshoot_pct drift_pct

wrdata step.txt input output
.endc
.end
