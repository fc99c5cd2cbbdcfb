v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diode rail} -300 -240 0 0 0.5 0.5 {}
T {Twelve single-emitter units at about 2 mA each
carry the 23 mA rail current. They stay separate
instances so that each one draws its own mismatch.
Never set m on them.} -120 -120 0 0 0.2 0.2 {}
T {36.5 um square, about 2.0 pF
at 1.5 fF/um2, holds the rail
against the load current steps} 140 60 0 0 0.2 0.2 {}
T {Emitter straps of the
twelve units and the
MIM top plate} 340 60 0 0 0.2 0.2 {}
T {Collector and base
straps of the twelve
units} 500 60 0 0 0.2 0.2 {}
C {iopin.sym} -280 -180 0 1 {name=p1 lab=rail}
C {iopin.sym} -280 -150 0 1 {name=p2 lab=vcc}
C {iopin.sym} -280 -120 0 1 {name=p3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[11:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=rail}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 0 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=rail}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=gnd}
