* settled gain of a 100 mV and a 200 mV differential step
.control
save v(inp) v(inn) v(outp) v(outn)

* run the 100 mV step
tran 0.5p 1n
let in_diff = v(inp)-v(inn)
let out_diff = v(outp)-v(outn)
meas tran in_before avg in_diff from=20p to=90p
meas tran in_after avg in_diff from=700p to=1000p
meas tran out_before avg out_diff from=20p to=90p
meas tran out_after avg out_diff from=700p to=1000p
let gain_small_db = 20*log10((out_after-out_before)/(in_after-in_before))
set gain_small_db = "$&gain_small_db"

* run the 200 mV step
alterparam step_volts=0.2
reset
tran 0.5p 1n
let in_diff = v(inp)-v(inn)
let out_diff = v(outp)-v(outn)
meas tran in_before avg in_diff from=20p to=90p
meas tran in_after avg in_diff from=700p to=1000p
meas tran out_before avg out_diff from=20p to=90p
meas tran out_after avg out_diff from=700p to=1000p
let gain_large_db = 20*log10((out_after-out_before)/(in_after-in_before))

let gain_change_db = gain_large_db-$gain_small_db
echo gain_small_db = $gain_small_db
print gain_large_db gain_change_db
.endc
