* settled step gain and overshoot

.save v(inp) v(inn) v(outp) v(outn)

* Take levels before the edge at 100 ps and after 700 ps, when the step has settled.
.meas tran out_before avg par('v(outp)-v(outn)') from=20p to=90p
.meas tran out_after avg par('v(outp)-v(outn)') from=700p to=1000p
.meas tran in_before avg par('v(inp)-v(inn)') from=20p to=90p
.meas tran in_after avg par('v(inp)-v(inn)') from=700p to=1000p
.meas tran out_peak max par('v(outp)-v(outn)') from=100p to=1000p
.meas tran gain_db param='20*log10((out_after-out_before)/(in_after-in_before))'
.meas tran overshoot_pct param='100*(out_peak-out_after)/(out_after-out_before)'
