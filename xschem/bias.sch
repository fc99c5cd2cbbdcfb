v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -380 -300 0 0 0.5 0.5 {}
T {iref diode,
100 uA sets bias_f} -30 -65 0 0 0.2 0.2 {}
T {10 kohm, with CF
filters bias_f} 170 -65 0 0 0.2 0.2 {}
T {0.6 pF} 330 -65 0 0 0.2 0.2 {}
T {vcb divider,
0.757 vcc} -30 235 0 0 0.2 0.2 {}
T {vcb divider,
0.7 mA} -30 475 0 0 0.2 0.2 {}
T {1.35 pF
holds vcb} 170 475 0 0 0.2 0.2 {}
T {PMOS mirror
diode} 610 -65 0 0 0.2 0.2 {}
T {100 uA into QA} 850 -65 0 0 0.2 0.2 {}
T {100 uA into the
PMOS mirror} 610 175 0 0 0.2 0.2 {}
T {Widlar
reference unit} 850 175 0 0 0.2 0.2 {}
T {Cascode keeps
QB under 1.5 V} 1090 175 0 0 0.2 0.2 {}
T {Eight units,
Vt ln 8 across RW} 1090 415 0 0 0.2 0.2 {}
T {540 ohm, about
100 uA PTAT} 1090 655 0 0 0.2 0.2 {}
T {PTAT mirror
diode} 1090 -65 0 0 0.2 0.2 {}
T {4.8 x,
0.5 mA into QR} 1330 -65 0 0 0.2 0.2 {}
T {bias_ce reference
at the CE sink
density} 1330 175 0 0 0.2 0.2 {}
T {270 ohm, equal
to a CE sink
resistor} 1330 415 0 0 0.2 0.2 {}
T {0.6 pF} 1570 175 0 0 0.2 0.2 {}
T {Wire loads} 1570 655 0 0 0.2 0.2 {}
C {iopin.sym} -360 -240 0 1 {name=p1 lab=iref}
C {iopin.sym} -360 -210 0 1 {name=p2 lab=vcb}
C {iopin.sym} -360 -180 0 1 {name=p3 lab=bias_f}
C {iopin.sym} -360 -150 0 1 {name=p4 lab=bias_ce}
C {iopin.sym} -360 -120 0 1 {name=p5 lab=vcc}
C {iopin.sym} -360 -90 0 1 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MREF
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=RF
w=1u
l=38.4u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -150 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 200 -90 0 1 {name=l6 lab=bias_f}
C {sg13g2_pr/cap_cmim.sym} 360 -120 0 0 {name=CF
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 360 -150 0 1 {name=l7 lab=bias_f}
C {lab_pin.sym} 360 -90 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RV1
w=1u
l=4.36u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 150 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 0 210 0 1 {name=l10 lab=vcb}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RV2
w=1u
l=14.24u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 390 0 1 {name=l11 lab=vcb}
C {lab_pin.sym} 0 450 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=CVB
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 390 0 1 {name=l13 lab=vcb}
C {lab_pin.sym} 200 450 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -120 0 0 {name=MP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 660 -150 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 620 -120 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 660 -90 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 660 -120 0 1 {name=l18 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -120 0 0 {name=MP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 900 -150 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 860 -120 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 900 -90 0 1 {name=l21 lab=na}
C {lab_pin.sym} 900 -120 0 1 {name=l22 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 120 0 0 {name=MN1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 660 90 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 620 120 0 0 {name=l24 lab=bias_f}
C {lab_pin.sym} 660 150 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 660 120 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 120 0 0 {name=QA[0:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 90 0 1 {name=l27 lab=na}
C {lab_pin.sym} 860 120 0 0 {name=l28 lab=na}
C {lab_pin.sym} 900 150 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 900 120 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 120 0 0 {name=MCAS
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1140 90 0 1 {name=l31 lab=pc}
C {lab_pin.sym} 1100 120 0 0 {name=l32 lab=bias_f}
C {lab_pin.sym} 1140 150 0 1 {name=l33 lab=nc}
C {lab_pin.sym} 1140 120 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1120 360 0 0 {name=QB[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1140 330 0 1 {name=l35 lab=nc}
C {lab_pin.sym} 1100 360 0 0 {name=l36 lab=na}
C {lab_pin.sym} 1140 390 0 1 {name=l37 lab=nw}
C {lab_pin.sym} 1140 360 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/rppd.sym} 1120 600 0 0 {name=RW
w=1u
l=1.82u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 570 0 1 {name=l39 lab=nw}
C {lab_pin.sym} 1120 630 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -120 0 0 {name=MP3
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1140 -150 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 1100 -120 0 0 {name=l42 lab=pc}
C {lab_pin.sym} 1140 -90 0 1 {name=l43 lab=pc}
C {lab_pin.sym} 1140 -120 0 1 {name=l44 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -120 0 0 {name=MP4
l=0.5u
w=19.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
as=5.088p ad=3.648p ps=30.92u pd=20.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1380 -150 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 1340 -120 0 0 {name=l46 lab=pc}
C {lab_pin.sym} 1380 -90 0 1 {name=l47 lab=bias_ce}
C {lab_pin.sym} 1380 -120 0 1 {name=l48 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1360 120 0 0 {name=QR[0:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1380 90 0 1 {name=l49 lab=bias_ce}
C {lab_pin.sym} 1340 120 0 0 {name=l50 lab=bias_ce}
C {lab_pin.sym} 1380 150 0 1 {name=l51 lab=nr}
C {lab_pin.sym} 1380 120 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/rppd.sym} 1360 360 0 0 {name=RR
w=4u
l=3.9u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 330 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 1360 390 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1600 120 0 0 {name=CCE
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 90 0 1 {name=l55 lab=bias_ce}
C {lab_pin.sym} 1600 150 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CW_iref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 1600 630 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1720 600 0 0 {name=CW_pb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 1720 630 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1840 600 0 0 {name=CW_na model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l61 lab=na}
C {lab_pin.sym} 1840 630 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1960 600 0 0 {name=CW_nc model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1960 570 0 1 {name=l63 lab=nc}
C {lab_pin.sym} 1960 630 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2080 600 0 0 {name=CW_nw model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2080 570 0 1 {name=l65 lab=nw}
C {lab_pin.sym} 2080 630 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2200 600 0 0 {name=CW_pc model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 570 0 1 {name=l67 lab=pc}
C {lab_pin.sym} 2200 630 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2320 600 0 0 {name=CW_nr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l69 lab=nr}
C {lab_pin.sym} 2320 630 0 1 {name=l70 lab=gnd}
