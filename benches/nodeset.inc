* elmtaper operating-point start

* Start the operating point near the bias, because the solver can stall on the
* drawn core's shorted dummy units. Never include this in a run with uic, where
* ngspice takes the values as initial conditions.
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.vcb)={0.757*vdd} v(xdut.rail)={vdd-0.8}
+ v(xdut.cp)={vcm+0.8} v(xdut.cn)={vcm+0.8}
