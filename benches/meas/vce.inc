* largest collector-emitter voltage of every npn13G2 group
* Written by scripts/vce_list.tcl; edit that script, not this file.

.meas tran vce_ef1p max par('v(vcc)-v(xdut.xcore.e1p)')
.meas tran vce_ef2p max par('v(xdut.rail)-v(xdut.xcore.e2p)')
.meas tran vce_cep max par('v(xdut.xcore.xp)-v(xdut.xcore.sp)')
.meas tran vce_cbp max par('v(xdut.cn)-v(xdut.xcore.xp)')
.meas tran vce_sinkp0 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[0])')
.meas tran vce_sinkp1 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[1])')
.meas tran vce_sinkp2 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[2])')
.meas tran vce_sinkp3 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[3])')
.meas tran vce_sinkp4 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[4])')
.meas tran vce_sinkp5 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[5])')
.meas tran vce_sinkp6 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[6])')
.meas tran vce_sinkp7 max par('v(xdut.xcore.sp)-v(xdut.xcore.tp[7])')
.meas tran vce_bufferp max par('v(xdut.rail)-v(outp)')
.meas tran vce_ef1n max par('v(vcc)-v(xdut.xcore.e1n)')
.meas tran vce_ef2n max par('v(xdut.rail)-v(xdut.xcore.e2n)')
.meas tran vce_cen max par('v(xdut.xcore.xn)-v(xdut.xcore.sn)')
.meas tran vce_cbn max par('v(xdut.cp)-v(xdut.xcore.xn)')
.meas tran vce_sinkn0 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[0])')
.meas tran vce_sinkn1 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[1])')
.meas tran vce_sinkn2 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[2])')
.meas tran vce_sinkn3 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[3])')
.meas tran vce_sinkn4 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[4])')
.meas tran vce_sinkn5 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[5])')
.meas tran vce_sinkn6 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[6])')
.meas tran vce_sinkn7 max par('v(xdut.xcore.sn)-v(xdut.xcore.tn[7])')
.meas tran vce_buffern max par('v(xdut.rail)-v(outn)')
.meas tran vce_rail max par('v(vcc)-v(xdut.rail)')
.meas tran vce_widlar_a max par('v(xdut.xbias.na)-0')
.meas tran vce_widlar_b max par('v(xdut.xbias.nc)-v(xdut.xbias.nw)')
.meas tran vce_reference max par('v(xdut.bias_ce)-v(xdut.xbias.nr)')

* Fold the groups pairwise with max(a, b) = (a + b + |a - b|)/2.
.meas tran vce_upto1 param='(vce_ef1p+vce_ef2p+abs(vce_ef1p-vce_ef2p))/2'
.meas tran vce_upto2 param='(vce_upto1+vce_cep+abs(vce_upto1-vce_cep))/2'
.meas tran vce_upto3 param='(vce_upto2+vce_cbp+abs(vce_upto2-vce_cbp))/2'
.meas tran vce_upto4 param='(vce_upto3+vce_sinkp0+abs(vce_upto3-vce_sinkp0))/2'
.meas tran vce_upto5 param='(vce_upto4+vce_sinkp1+abs(vce_upto4-vce_sinkp1))/2'
.meas tran vce_upto6 param='(vce_upto5+vce_sinkp2+abs(vce_upto5-vce_sinkp2))/2'
.meas tran vce_upto7 param='(vce_upto6+vce_sinkp3+abs(vce_upto6-vce_sinkp3))/2'
.meas tran vce_upto8 param='(vce_upto7+vce_sinkp4+abs(vce_upto7-vce_sinkp4))/2'
.meas tran vce_upto9 param='(vce_upto8+vce_sinkp5+abs(vce_upto8-vce_sinkp5))/2'
.meas tran vce_upto10 param='(vce_upto9+vce_sinkp6+abs(vce_upto9-vce_sinkp6))/2'
.meas tran vce_upto11 param='(vce_upto10+vce_sinkp7+abs(vce_upto10-vce_sinkp7))/2'
.meas tran vce_upto12 param='(vce_upto11+vce_bufferp+abs(vce_upto11-vce_bufferp))/2'
.meas tran vce_upto13 param='(vce_upto12+vce_ef1n+abs(vce_upto12-vce_ef1n))/2'
.meas tran vce_upto14 param='(vce_upto13+vce_ef2n+abs(vce_upto13-vce_ef2n))/2'
.meas tran vce_upto15 param='(vce_upto14+vce_cen+abs(vce_upto14-vce_cen))/2'
.meas tran vce_upto16 param='(vce_upto15+vce_cbn+abs(vce_upto15-vce_cbn))/2'
.meas tran vce_upto17 param='(vce_upto16+vce_sinkn0+abs(vce_upto16-vce_sinkn0))/2'
.meas tran vce_upto18 param='(vce_upto17+vce_sinkn1+abs(vce_upto17-vce_sinkn1))/2'
.meas tran vce_upto19 param='(vce_upto18+vce_sinkn2+abs(vce_upto18-vce_sinkn2))/2'
.meas tran vce_upto20 param='(vce_upto19+vce_sinkn3+abs(vce_upto19-vce_sinkn3))/2'
.meas tran vce_upto21 param='(vce_upto20+vce_sinkn4+abs(vce_upto20-vce_sinkn4))/2'
.meas tran vce_upto22 param='(vce_upto21+vce_sinkn5+abs(vce_upto21-vce_sinkn5))/2'
.meas tran vce_upto23 param='(vce_upto22+vce_sinkn6+abs(vce_upto22-vce_sinkn6))/2'
.meas tran vce_upto24 param='(vce_upto23+vce_sinkn7+abs(vce_upto23-vce_sinkn7))/2'
.meas tran vce_upto25 param='(vce_upto24+vce_buffern+abs(vce_upto24-vce_buffern))/2'
.meas tran vce_upto26 param='(vce_upto25+vce_rail+abs(vce_upto25-vce_rail))/2'
.meas tran vce_upto27 param='(vce_upto26+vce_widlar_a+abs(vce_upto26-vce_widlar_a))/2'
.meas tran vce_upto28 param='(vce_upto27+vce_widlar_b+abs(vce_upto27-vce_widlar_b))/2'
.meas tran vce_max_v param='(vce_upto28+vce_reference+abs(vce_upto28-vce_reference))/2'

* smallest collector-emitter voltage of the CE and CB pairs
.meas tran vce_least_cep min par('v(xdut.xcore.xp)-v(xdut.xcore.sp)')
.meas tran vce_least_cbp min par('v(xdut.cn)-v(xdut.xcore.xp)')
.meas tran vce_least_cen min par('v(xdut.xcore.xn)-v(xdut.xcore.sn)')
.meas tran vce_least_cbn min par('v(xdut.cp)-v(xdut.xcore.xn)')

.save v(vcc) v(xdut.xcore.e1p) v(xdut.rail) v(xdut.xcore.e2p) v(xdut.xcore.xp) v(xdut.xcore.sp) v(xdut.cn) v(xdut.xcore.tp[0]) v(xdut.xcore.tp[1]) v(xdut.xcore.tp[2]) v(xdut.xcore.tp[3]) v(xdut.xcore.tp[4]) v(xdut.xcore.tp[5]) v(xdut.xcore.tp[6]) v(xdut.xcore.tp[7]) v(outp) v(xdut.xcore.e1n) v(xdut.xcore.e2n) v(xdut.xcore.xn) v(xdut.xcore.sn) v(xdut.cp) v(xdut.xcore.tn[0]) v(xdut.xcore.tn[1]) v(xdut.xcore.tn[2]) v(xdut.xcore.tn[3]) v(xdut.xcore.tn[4]) v(xdut.xcore.tn[5]) v(xdut.xcore.tn[6]) v(xdut.xcore.tn[7]) v(outn) v(xdut.xbias.na) v(xdut.xbias.nc) v(xdut.xbias.nw) v(xdut.bias_ce) v(xdut.xbias.nr)
