v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier core} -1020 -1200 0 0 0.5 0.5 {}
T {Side p} -700 -1010 0 0 0.2 0.2 {}
T {36 units at 0.25 mA,
low density for offset} -620 -850 0 0 0.2 0.2 {}
T {9 mA sink,
90 x bias_f reference} -420 -790 0 0 0.2 0.2 {}
T {30 units, fewer than the
first follower, same density} -620 -630 0 0 0.2 0.2 {}
T {7.2 mA sink,
72 x bias_f reference} -420 -570 0 0 0.2 0.2 {}
T {32 units, 0.14 mA each
at 27 C, for offset
and self-heating} -620 -410 0 0 0.2 0.2 {}
T {Half of Ra, 12 ohm,
four stripes of l = 2 um
like Rb, so that the
heads track} -420 -380 0 0 0.2 0.2 {}
T {8 sinks, one per four
CE units, each with its
own emitter resistor} -620 -210 0 0 0.2 0.2 {}
T {270 ohm, 135 mV at 0.5 mA,
equal to the bias_ce
reference resistor} -420 -180 0 0 0.2 0.2 {}
T {6 units. At the fast_hot
step peak they keep 0.26 V,
in soft saturation.
The collector goes to cn
on purpose.} -620 10 0 0 0.2 0.2 {}
T {Bleed, 1 to 3 mA,
28 um2 against
Vth mismatch} -420 70 0 0 0.2 0.2 {}
T {150 ohm load as six
stripes, one over each
CB unit, 2.2 um wide
for the head contacts} -620 250 0 0 0.2 0.2 {}
T {Side n} 700 -1010 0 1 0.2 0.2 {}
T {36 units at 0.25 mA,
low density for offset} 620 -850 0 1 0.2 0.2 {}
T {9 mA sink,
90 x bias_f reference} 420 -790 0 1 0.2 0.2 {}
T {30 units, fewer than the
first follower, same density} 620 -630 0 1 0.2 0.2 {}
T {7.2 mA sink,
72 x bias_f reference} 420 -570 0 1 0.2 0.2 {}
T {32 units, 0.14 mA each
at 27 C, for offset
and self-heating} 620 -410 0 1 0.2 0.2 {}
T {Half of Ra, 12 ohm,
four stripes of l = 2 um
like Rb, so that the
heads track} 420 -380 0 1 0.2 0.2 {}
T {8 sinks, one per four
CE units, each with its
own emitter resistor} 620 -210 0 1 0.2 0.2 {}
T {270 ohm, 135 mV at 0.5 mA,
equal to the bias_ce
reference resistor} 420 -180 0 1 0.2 0.2 {}
T {6 units. At the fast_hot
step peak they keep 0.26 V,
in soft saturation.
The collector goes to cp
on purpose.} 620 10 0 1 0.2 0.2 {}
T {Bleed, 1 to 3 mA,
28 um2 against
Vth mismatch} 420 70 0 1 0.2 0.2 {}
T {150 ohm load as six
stripes, one over each
CB unit, 2.2 um wide
for the head contacts} 620 250 0 1 0.2 0.2 {}
T {Rb, about 71 ohm,
sets the low range} -140 -290 0 0 0.2 0.2 {}
T {Range switch, 400 um,
Ron about 5 ohm, wide
enough for the crossings} 40 -290 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -1100 0 1 {name=p1 lab=inp}
C {iopin.sym} -1000 -1070 0 1 {name=p2 lab=inn}
C {iopin.sym} -1000 -1040 0 1 {name=p3 lab=cp}
C {iopin.sym} -1000 -1010 0 1 {name=p4 lab=cn}
C {iopin.sym} -1000 -980 0 1 {name=p5 lab=vcc}
C {iopin.sym} -1000 -950 0 1 {name=p6 lab=rail}
C {iopin.sym} -1000 -920 0 1 {name=p7 lab=vcb}
C {iopin.sym} -1000 -890 0 1 {name=p8 lab=bias_f}
C {iopin.sym} -1000 -860 0 1 {name=p9 lab=bias_ce}
C {iopin.sym} -1000 -830 0 1 {name=p10 lab=cmfb_ctl}
C {iopin.sym} -1000 -800 0 1 {name=p11 lab=gain_high}
C {iopin.sym} -1000 -770 0 1 {name=p12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -900 0 0 {name=QEF1p[35:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -930 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -620 -900 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -580 -870 0 1 {name=l3 lab=e1p}
C {lab_pin.sym} -580 -900 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -840 0 0 {name=MEF1p
l=0.5u
w=90u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
as=18.45p ad=17.1p ps=107.2u pd=97.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 -870 0 1 {name=l5 lab=e1p}
C {lab_pin.sym} -420 -840 0 0 {name=l6 lab=bias_f}
C {lab_pin.sym} -380 -810 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} -380 -840 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -680 0 0 {name=QEF2p[29:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -710 0 1 {name=l9 lab=rail}
C {lab_pin.sym} -620 -680 0 0 {name=l10 lab=e1p}
C {lab_pin.sym} -580 -650 0 1 {name=l11 lab=e2p}
C {lab_pin.sym} -580 -680 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -620 0 0 {name=MEF2p
l=0.5u
w=72u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
as=15.03p ad=13.68p ps=87.68u pd=78.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 -650 0 1 {name=l13 lab=e2p}
C {lab_pin.sym} -420 -620 0 0 {name=l14 lab=bias_f}
C {lab_pin.sym} -380 -590 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} -380 -620 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -460 0 0 {name=QCEp[31:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -490 0 1 {name=l17 lab=xp}
C {lab_pin.sym} -620 -460 0 0 {name=l18 lab=e2p}
C {lab_pin.sym} -580 -430 0 1 {name=l19 lab=sp}
C {lab_pin.sym} -580 -460 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/rppd.sym} -400 -430 0 0 {name=RAp[3:0]
w=12.4u
l=2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -460 0 1 {name=l21 lab=sp}
C {lab_pin.sym} -400 -400 0 1 {name=l22 lab=mp}
C {sg13g2_pr/npn13G2.sym} -600 -260 0 0 {name=QSKp[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -290 0 1 {name=l23 lab=sp}
C {lab_pin.sym} -620 -260 0 0 {name=l24 lab=bias_ce}
C {lab_pin.sym} -580 -230 0 1 {name=l25 lab=tp[7:0]}
C {lab_pin.sym} -580 -260 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/rppd.sym} -400 -230 0 0 {name=RSKp[7:0]
w=4u
l=3.9u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -260 0 1 {name=l27 lab=tp[7:0]}
C {lab_pin.sym} -400 -200 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -600 -40 0 0 {name=QCBp[5:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -70 0 1 {name=l29 lab=cn}
C {lab_pin.sym} -620 -40 0 0 {name=l30 lab=vcb}
C {lab_pin.sym} -580 -10 0 1 {name=l31 lab=xp}
C {lab_pin.sym} -580 -40 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 20 0 0 {name=MBLp
l=1u
w=28u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
as=6.37p ad=5.32p ps=38.64u pd=31.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 -10 0 1 {name=l33 lab=xp}
C {lab_pin.sym} -420 20 0 0 {name=l34 lab=cmfb_ctl}
C {lab_pin.sym} -380 50 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} -380 20 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=RLp[5:0]
w=2.2u
l=7.35u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 170 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} -600 230 0 1 {name=l38 lab=cn}
C {sg13g2_pr/npn13G2.sym} 600 -900 0 1 {name=QEF1n[35:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 -930 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 620 -900 0 1 {name=l54 lab=inn}
C {lab_pin.sym} 580 -870 0 0 {name=l55 lab=e1n}
C {lab_pin.sym} 580 -900 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -840 0 1 {name=MEF1n
l=0.5u
w=90u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
as=18.45p ad=17.1p ps=107.2u pd=97.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 380 -870 0 0 {name=l57 lab=e1n}
C {lab_pin.sym} 420 -840 0 1 {name=l58 lab=bias_f}
C {lab_pin.sym} 380 -810 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 380 -840 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -680 0 1 {name=QEF2n[29:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 -710 0 0 {name=l61 lab=rail}
C {lab_pin.sym} 620 -680 0 1 {name=l62 lab=e1n}
C {lab_pin.sym} 580 -650 0 0 {name=l63 lab=e2n}
C {lab_pin.sym} 580 -680 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -620 0 1 {name=MEF2n
l=0.5u
w=72u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
as=15.03p ad=13.68p ps=87.68u pd=78.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 380 -650 0 0 {name=l65 lab=e2n}
C {lab_pin.sym} 420 -620 0 1 {name=l66 lab=bias_f}
C {lab_pin.sym} 380 -590 0 0 {name=l67 lab=gnd}
C {lab_pin.sym} 380 -620 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -460 0 1 {name=QCEn[31:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 -490 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 620 -460 0 1 {name=l70 lab=e2n}
C {lab_pin.sym} 580 -430 0 0 {name=l71 lab=sn}
C {lab_pin.sym} 580 -460 0 0 {name=l72 lab=gnd}
C {sg13g2_pr/rppd.sym} 400 -430 0 1 {name=RAn[3:0]
w=12.4u
l=2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -460 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 400 -400 0 1 {name=l74 lab=mn}
C {sg13g2_pr/npn13G2.sym} 600 -260 0 1 {name=QSKn[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 -290 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 620 -260 0 1 {name=l76 lab=bias_ce}
C {lab_pin.sym} 580 -230 0 0 {name=l77 lab=tn[7:0]}
C {lab_pin.sym} 580 -260 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/rppd.sym} 400 -230 0 1 {name=RSKn[7:0]
w=4u
l=3.9u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -260 0 1 {name=l79 lab=tn[7:0]}
C {lab_pin.sym} 400 -200 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -40 0 1 {name=QCBn[5:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 -70 0 0 {name=l81 lab=cp}
C {lab_pin.sym} 620 -40 0 1 {name=l82 lab=vcb}
C {lab_pin.sym} 580 -10 0 0 {name=l83 lab=xn}
C {lab_pin.sym} 580 -40 0 0 {name=l84 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 20 0 1 {name=MBLn
l=1u
w=28u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
as=6.37p ad=5.32p ps=38.64u pd=31.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 380 -10 0 0 {name=l85 lab=xn}
C {lab_pin.sym} 420 20 0 1 {name=l86 lab=cmfb_ctl}
C {lab_pin.sym} 380 50 0 0 {name=l87 lab=gnd}
C {lab_pin.sym} 380 20 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 200 0 1 {name=RLn[5:0]
w=2.2u
l=7.35u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 170 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 600 230 0 1 {name=l90 lab=cp}
C {sg13g2_pr/rppd.sym} -80 -340 0 0 {name=RB
w=8.19u
l=2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -80 -370 0 1 {name=l105 lab=mp}
C {lab_pin.sym} -80 -310 0 1 {name=l106 lab=mn}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -340 0 0 {name=MSW
l=0.45u
w=400u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
as=77.5p ad=76p ps=441u pd=430.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 80 -370 0 1 {name=l107 lab=mp}
C {lab_pin.sym} 40 -340 0 0 {name=l108 lab=gain_high}
C {lab_pin.sym} 80 -310 0 1 {name=l109 lab=mn}
C {lab_pin.sym} 80 -340 0 1 {name=l110 lab=gnd}
