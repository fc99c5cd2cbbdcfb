* elmtaper powerup
.param range_level={vdd}
.include netlist/elmtaper.spice

* Ramp vcc from zero in 1 us while iref is already on, as the pin table requires.
vcc vcc 0 pwl(0 0 1u {vdd})
vbench bench 0 {vdd}
iref bench iref 100u
vreference vcm 0 {vcm}
rrange vcc gain_high 1k

* inputs idle at vcc through 50 ohm
rsourcep vcc inp 50
rsourcen vcc inn 50

xdut inp inn outp outn gain_high vcm iref vcc 0 elmtaper

* ADC samplers
xsamplep outp 0 cap_cmim w=8.13u l=8.13u m=1
xloadp outp vcm 0 rsil w=1u l=71.5u m=1 b=0
xsamplen outn 0 cap_cmim w=8.13u l=8.13u m=1
xloadn outn vcm 0 rsil w=1u l=71.5u m=1 b=0

.save v(outp) v(outn)
.tran 1n 3u uic
.meas tran common_mode avg par('(v(outp)+v(outn))/2') from=2.5u to=3u
.meas tran cm_error_mv param='1000*abs(common_mode-vcm)'
.include benches/meas/vce.inc
.end
