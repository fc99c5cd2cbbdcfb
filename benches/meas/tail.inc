* thermal tail of the step

.save v(outp) v(outn)

* Read the output at 1 ns, when the electrical settling is over, so that the
* later drift to 20 ns comes from self-heating.
.meas tran tail_before avg par('v(outp)-v(outn)') from=20p to=90p
.meas tran tail_early find par('v(outp)-v(outn)') at=1n
.meas tran tail_late find par('v(outp)-v(outn)') at=20n
.meas tran tail_pct param='100*(tail_late-tail_early)/(tail_early-tail_before)'
