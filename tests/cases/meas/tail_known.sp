* step with a known rising tail
* expect tail_pct 2.0 0.01
voutp outp 0 pwl(0 0.05 100p 0.05 150p 0.35 1n 0.35 20n 0.356)
voutn outn 0 pwl(0 -0.05 100p -0.05 150p -0.35 1n -0.35 20n -0.356)
.tran 10p 20n
.include benches/meas/tail.inc
.end
