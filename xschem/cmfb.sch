v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback} -580 -300 0 0 0.5 0.5 {}
T {20 kohm sense,
loads the output
by 4 %} -290 -65 0 0 0.2 0.2 {}
T {20 kohm sense} -290 175 0 0 0.2 0.2 {}
T {Mirror load, long L
against Vds offset} -30 -65 0 0 0.2 0.2 {}
T {Mirror load} 230 -65 0 0 0.2 0.2 {}
T {Sense side of the
pair, L = 1 um
for gain} -30 175 0 0 0.2 0.2 {}
T {Reference side
of the pair} 230 175 0 0 0.2 0.2 {}
T {100 uA tail} 100 415 0 0 0.2 0.2 {}
T {1.35 pF, dominant
pole of the
common-mode loop} 490 -65 0 0 0.2 0.2 {}
T {Wire loads} 490 175 0 0 0.2 0.2 {}
C {iopin.sym} -560 -240 0 1 {name=p1 lab=outp}
C {iopin.sym} -560 -210 0 1 {name=p2 lab=outn}
C {iopin.sym} -560 -180 0 1 {name=p3 lab=vcm}
C {iopin.sym} -560 -150 0 1 {name=p4 lab=cmfb_ctl}
C {iopin.sym} -560 -120 0 1 {name=p5 lab=vcc}
C {iopin.sym} -560 -90 0 1 {name=p6 lab=bias_f}
C {iopin.sym} -560 -60 0 1 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} -260 -120 0 0 {name=RSP
w=1u
l=77.1u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -260 -150 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -260 -90 0 1 {name=l2 lab=vs}
C {sg13g2_pr/rppd.sym} -260 120 0 0 {name=RSN
w=1u
l=77.1u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -260 90 0 1 {name=l3 lab=outn}
C {lab_pin.sym} -260 150 0 1 {name=l4 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M3
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -120 0 0 {name=M4
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 280 -150 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 240 -120 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 280 -90 0 1 {name=l11 lab=cmfb_ctl}
C {lab_pin.sym} 280 -120 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=d1}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=vs}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 120 0 0 {name=M2
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 280 90 0 1 {name=l17 lab=cmfb_ctl}
C {lab_pin.sym} 240 120 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 280 150 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 280 120 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 360 0 0 {name=MT
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 150 330 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 110 360 0 0 {name=l22 lab=bias_f}
C {lab_pin.sym} 150 390 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 150 360 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 -120 0 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l25 lab=cmfb_ctl}
C {lab_pin.sym} 520 -90 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 520 120 0 0 {name=CW_vs model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l27 lab=vs}
C {lab_pin.sym} 520 150 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 640 120 0 0 {name=CW_d1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 640 150 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 760 120 0 0 {name=CW_tail model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 90 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 760 150 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 880 120 0 0 {name=CW_cmfb_ctl model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 880 90 0 1 {name=l33 lab=cmfb_ctl}
C {lab_pin.sym} 880 150 0 1 {name=l34 lab=gnd}
