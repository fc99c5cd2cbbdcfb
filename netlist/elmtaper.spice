* elmtaper top level

.subckt elmtaper inp inn outp outn gain_high vcm iref vcc gnd
xterm inp inn vcc gnd input_termination
xcore inp inn cp cn vcc rail vcb bias_f bias_ce cmfb_ctl gain_high gnd core
xbuf cp cn outp outn rail bias_f gnd output_buffer
xcmfb outp outn vcm cmfb_ctl vcc bias_f gnd cmfb
xbias iref vcb bias_f bias_ce vcc gnd bias
xrail rail vcc gnd diode_rail
.ends elmtaper
