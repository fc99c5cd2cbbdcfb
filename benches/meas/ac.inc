* gain, bandwidth and peaking
.control
save v(inp) v(inn) v(outp) v(outn)
ac dec 40 10meg 100g
let gain = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
meas ac gain_db find gain at=100meg
meas ac bandwidth when gain=gain_db-3 fall=last
let bw_ghz = bandwidth/1e9
let peaking_db = vecmax(gain) - gain_db
print bw_ghz peaking_db
.endc
