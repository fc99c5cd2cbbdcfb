* elmtaper operating-point start

* Start the operating point near the bias. Never include this in a run with
* uic, where ngspice takes the values as initial conditions.

* Outputs, cascode bases and rail
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.vcb)={0.757*vdd} v(xdut.rail)={vdd-0.8}
+ v(xdut.cp)={vcm+0.8} v(xdut.cn)={vcm+0.8}

* Reference and bias cell
* Hold these too. Left at 0 V, the 100 uA reference sees only the off
* diode-connected NMOS, and the first Newton step puts iref and bias_f near
* 1 MV, while QA and QB start at Vbe = 0 and their thermal nodes swing below
* absolute zero. Either ends in NaN and can defeat gmin stepping as well.
.nodeset v(iref)=1.5 v(xdut.bias_f)=1.5
+ v(xdut.xbias.pb)={vdd-1.5} v(xdut.xbias.pc)={vdd-1.5} v(xdut.xbias.na)=0.75
+ v(xdut.xbias.nc)=0.4 v(xdut.xbias.nw)=0.05 v(xdut.xbias.nr)=0.13 v(xdut.bias_ce)=0.9
