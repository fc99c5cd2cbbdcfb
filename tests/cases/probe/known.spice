* two EF2 units a side among the other core devices
.subckt core inp inn cp cn vcc rail vcb bias_f bias_ce cmfb_ctl gain_high gnd
X1 vcc inp e1p gnd npn13g2 nx=1
X2 rail e1p e2p gnd npn13g2 nx=1
X3 rail e1n e2n gnd npn13G2 Nx=1
X4 e1p bias_f gnd gnd sg13_hv_nmos w=4.5u l=0.5u
X5 rail e1p e2p gnd npn13g2 nx=1
X6 xp e2p sp gnd npn13g2 nx=1
X7 rail e1n e2n gnd npn13g2 nx=1
Cw1 e1p gnd 1e-15
.ends core
