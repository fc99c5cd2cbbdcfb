* elmtaper eye, high range
.param range_level={vdd}
.include netlist/elmtaper.spice
.include benches/fixture.inc
vcc vcc 0 {vdd}

* PRBS7 sources and run length, written by studies/eye/eye.tcl
.include build/eye/prbs7.inc

.control
save v(outp) v(outn)
run
let eye_out = v(outp) - v(outn)
wrdata eye.txt eye_out
.endc
.end
