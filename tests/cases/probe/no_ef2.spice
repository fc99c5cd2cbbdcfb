* EF1 alone
.subckt core inp inn cp cn vcc rail vcb bias_f bias_ce cmfb_ctl gain_high gnd
X1 vcc inp e1p gnd npn13g2 nx=1
X2 vcc inn e1n gnd npn13g2 nx=1
.ends core
