* elmtaper cmfb_loop
.param range_level={vdd}

* elmtaper with the common-mode loop opened at cmfb_ctl
.subckt elmtaper_open inp inn outp outn gain_high vcm iref vcc gnd ctl_core ctl_amp
xterm inp inn vcc gnd input_termination
xcore inp inn cp cn vcc rail vcb bias_f bias_ce ctl_core gain_high gnd core
xbuf cp cn outp outn rail bias_f gnd output_buffer
xcmfb outp outn vcm ctl_amp vcc bias_f gnd cmfb
xbias iref vcb bias_f bias_ce vcc gnd bias
xrail rail vcc gnd diode_rail
.ends elmtaper_open

* supplies and references
vcc vcc 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 100u
vreference vcm 0 {vcm}
vrange range 0 {range_level}
rrange range gain_high 1k

* inputs idle at vcc through 50 ohm
rsourcep vcc inp 50
rsourcen vcc inn 50

xdut inp inn outp outn gain_high vcm iref vcc 0 ctl_core ctl_amp elmtaper_open

* operating-point start, as for the other benches
.include benches/nodeset.inc

* Close the loop at DC through 1 TH and inject at the bleed gates through 1 TF.
lbreak ctl_amp ctl_core 1T
cinject inject ctl_core 1T
vinject inject 0 dc 0 ac 1

* ADC samplers
xsamplep outp 0 cap_cmim w=8.13u l=8.13u m=1
xloadp outp vcm 0 rsil w=1u l=71.5u m=1 b=0
xsamplen outn 0 cap_cmim w=8.13u l=8.13u m=1
xloadn outn vcm 0 rsil w=1u l=71.5u m=1 b=0

.control
save v(ctl_amp) v(ctl_core)
ac dec 20 1k 100g
let loop = -v(ctl_amp)/v(ctl_core)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_phase when loop_db=0
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg
.endc
.end
