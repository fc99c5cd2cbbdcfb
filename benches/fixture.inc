* elmtaper bench fixture

* references
vbench bench 0 {vdd}
iref bench iref 100u
vreference vcm 0 {vcm}

* range select through 1 kohm
vrange range 0 {range_level}
rrange range gain_high 1k

* 50 ohm sources at vcc
rsourcep srcp inp 50
rsourcen srcn inn 50

* device under test
xdut inp inn outp outn gain_high vcm iref vcc 0 elmtaper

* ADC samplers
xsamplep outp 0 cap_cmim w=8.13u l=8.13u m=1
xloadp outp vcm 0 rsil w=1u l=71.5u m=1 b=0
xsamplen outn 0 cap_cmim w=8.13u l=8.13u m=1
xloadn outn vcm 0 rsil w=1u l=71.5u m=1 b=0

