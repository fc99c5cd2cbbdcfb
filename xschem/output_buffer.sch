v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -300 -240 0 0 0.5 0.5 {}
T {The follower units stay separate instances
so that each one draws its own mismatch.} 0 -160 0 0 0.2 0.2 {}
T {Six units at
0.83 mA each} -30 50 0 0 0.2 0.2 {}
T {5 mA sink,
50 x the bias_f
reference} -30 250 0 0 0.2 0.2 {}
T {Wire load} 130 150 0 0 0.2 0.2 {}
T {Six units at
0.83 mA each} 370 50 0 0 0.2 0.2 {}
T {5 mA sink,
50 x the bias_f
reference} 370 250 0 0 0.2 0.2 {}
T {Wire load} 530 150 0 0 0.2 0.2 {}
C {iopin.sym} -280 -180 0 1 {name=p1 lab=cp}
C {iopin.sym} -280 -150 0 1 {name=p2 lab=cn}
C {iopin.sym} -280 -120 0 1 {name=p3 lab=outp}
C {iopin.sym} -280 -90 0 1 {name=p4 lab=outn}
C {iopin.sym} -280 -60 0 1 {name=p5 lab=rail}
C {iopin.sym} -280 -30 0 1 {name=p6 lab=bias_f}
C {iopin.sym} -280 0 0 1 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QBFp[5:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MBFp
l=0.5u
w=50u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
as=11p ad=9.5p ps=64.4u pd=53.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=bias_f}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 160 100 0 0 {name=CW_outp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 70 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 160 130 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QBFn[5:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=rail}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=cn}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MBFn
l=0.5u
w=50u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
as=11p ad=9.5p ps=64.4u pd=53.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=bias_f}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 420 200 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 560 100 0 0 {name=CW_outn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 560 130 0 1 {name=l20 lab=gnd}
