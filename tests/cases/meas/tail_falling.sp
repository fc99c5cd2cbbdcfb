* step with a falling tail
* expect tail_pct -1.5 0.01
voutp outp 0 pwl(0 0 100p 0 150p 0.3 1n 0.3 20n 0.2955)
voutn outn 0 pwl(0 0 100p 0 150p -0.3 1n -0.3 20n -0.2955)
.tran 10p 20n
.include benches/meas/tail.inc
.end
