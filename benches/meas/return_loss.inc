* worst differential return loss to 8 GHz
.control
save v(inp) v(inn) v(srcp) v(srcn)
ac lin 800 10meg 8g
let gamma = 2*(v(inp)-v(inn))/(v(srcp)-v(srcn)) - 1
let loss = -db(gamma)
meas ac return_loss_db min loss from=10meg to=8g
.endc
