* step with one output missing
* expect failure
voutp outp 0 pwl(0 0 100p 0 150p 0.3 1n 0.3 20n 0.306)
.tran 10p 20n
.include benches/meas/tail.inc
.end
