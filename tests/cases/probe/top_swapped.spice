* core inputs swapped
.subckt elmtaper inp inn outp outn gain_high vcm iref vcc gnd
xterm inp inn vcc gnd input_termination
xcore inn inp cp cn vcc rail vcb bias_f bias_ce cmfb_ctl gain_high gnd core
.ends elmtaper
