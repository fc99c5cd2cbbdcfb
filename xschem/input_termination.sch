v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input termination} -300 -240 0 0 0.5 0.5 {}
T {Each side is 50.0 ohm at typical with
both contact heads. The 10 um width keeps
the heads near 7 ohm and the current
density low, and l was trimmed in ngspice.} -20 -130 0 0 0.2 0.2 {}
T {The resistor body (bn) sits on
the substrate, so the cell
carries a gnd port for it.} -20 60 0 0 0.2 0.2 {}
T {Pad-to-input run,
about 40 um of
lower metal} 300 60 0 0 0.2 0.2 {}
T {Centre tap strap
to the supply} 580 60 0 0 0.2 0.2 {}
C {iopin.sym} -280 -180 0 1 {name=p1 lab=inp}
C {iopin.sym} -280 -150 0 1 {name=p2 lab=inn}
C {iopin.sym} -280 -120 0 1 {name=p3 lab=vcc}
C {iopin.sym} -280 -90 0 1 {name=p4 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=10e-6
l=1.655e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcc}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R2
w=10e-6
l=1.655e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 160 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 160 30 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 320 0 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 460 0 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 460 30 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=gnd}
