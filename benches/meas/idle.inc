* idle offset and common mode in both ranges
.control
save v(outp) v(outn) v(vcm)
tran 2n 2u uic
meas tran high_p avg v(outp) from=1.8u to=2u
meas tran high_n avg v(outn) from=1.8u to=2u
meas tran reference avg v(vcm) from=1.8u to=2u
let offset_high = 1000*(high_p-high_n)
let cm_high = 1000*((high_p+high_n)/2-reference)
set offset_high = "$&offset_high"
set cm_high = "$&cm_high"

alterparam range_level=0
reset
tran 2n 2u uic
meas tran low_p avg v(outp) from=1.8u to=2u
meas tran low_n avg v(outn) from=1.8u to=2u
meas tran reference avg v(vcm) from=1.8u to=2u
let offset_low = 1000*(low_p-low_n)
let cm_low = 1000*((low_p+low_n)/2-reference)

* Keep the worse range of each figure, with the sign of neither.
let offset_a = abs($offset_high)
let offset_b = abs(offset_low)
let cm_a = abs($cm_high)
let cm_b = abs(cm_low)
let offset_mv = (offset_a+offset_b+abs(offset_a-offset_b))/2
let cm_mv = (cm_a+cm_b+abs(cm_a-cm_b))/2
let offset_ok = offset_mv le 30
let cm_ok = cm_mv le 60
echo offset_high = $offset_high
echo cm_high = $cm_high
print offset_low cm_low
print offset_mv cm_mv offset_ok cm_ok
.endc
