* idle outputs with the larger offset in the high range
* expect offset_mv 40.0 0.01
* expect cm_mv 10.0 0.01
* expect offset_ok 0 0
* expect cm_ok 1 0
.param range_level=1
vreference vcm 0 1.65
voutp outp 0 {1.665-range_level*0.045}
voutn outn 0 {1.645+range_level*0.015}
.include benches/meas/idle.inc
.end
