v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=cmfb_ctl dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_f dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {outp} -55 -45 0 0 0.2 0.2 {}
T {outn} -55 -25 0 0 0.2 0.2 {}
T {vcm} -55 -5 0 0 0.2 0.2 {}
T {cmfb_ctl} 55 -5 0 1 0.2 0.2 {}
T {vcc} 5 -55 0 0 0.2 0.2 {}
T {bias_f} -55 35 0 0 0.2 0.2 {}
T {gnd} 5 45 0 0 0.2 0.2 {}
T {@symname} -25 12 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
