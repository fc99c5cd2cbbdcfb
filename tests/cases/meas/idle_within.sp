* idle outputs inside both windows
* expect offset_mv 29.0 0.01
* expect cm_mv 59.0 0.01
* expect offset_ok 1 0
* expect cm_ok 1 0
.param range_level=1
vreference vcm 0 1.65
voutp outp 0 {1.7225+range_level*0.001}
voutn outn 0 {1.6955-range_level*0.001}
.include benches/meas/idle.inc
.end
