* core cut off before its end
.subckt core inp inn cp cn vcc rail vcb bias_f bias_ce cmfb_ctl gain_high gnd
X2 rail e1p e2p gnd npn13g2 nx=1
X3 rail e1n e2n gnd npn13g2 nx=1
