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

* Follower ladder and cascode
* At the start of every operating point ngspice puts each npn13G2 at the
* same junction state (Vbe at its critical voltage, no heating) whatever
* the node voltages are, and the next Newton iterate of the thermal node
* can leave the range of the temperature limiter (it reports NaN). A unit
* of EF1 alone or of the CE pair alone does it when its nodes start far
* from the bias. Holding every stage node near its bias keeps the first
* iterates small.
.nodeset v(xdut.xcore.e1p)={vdd-0.82} v(xdut.xcore.e1n)={vdd-0.82}
+ v(xdut.xcore.e2p)={vdd-1.64} v(xdut.xcore.e2n)={vdd-1.64}
+ v(xdut.xcore.sp)={vdd-2.44} v(xdut.xcore.sn)={vdd-2.44}
+ v(xdut.xcore.mp)={vdd-2.44} v(xdut.xcore.mn)={vdd-2.44}
+ v(xdut.xcore.xp)={0.757*vdd-0.88} v(xdut.xcore.xn)={0.757*vdd-0.88}

* Skip the plain Newton attempt and start from gmin stepping. When the plain
* attempt meets the NaN above it can leave a state from which every later
* stepping method fails (the noise bench at typical did, with the drawn
* core of the lower-density ladder); gmin stepping from the start does not.
.option noopiter
