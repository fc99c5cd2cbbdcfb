* step with swapped outputs
* expect failure
vinp inp 0 pwl(0 0 100p 0 115p 0.05)
vinn inn 0 pwl(0 0 100p 0 115p -0.05)
voutp outp 0 pwl(0 0 100p 0 150p -0.36 250p -0.3)
voutn outn 0 pwl(0 0 100p 0 150p 0.36 250p 0.3)
.tran 1p 1n
.include benches/meas/step.inc
.end
