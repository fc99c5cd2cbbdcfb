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
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vcb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=bias_f dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=bias_ce dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {iref} -55 -5 0 0 0.2 0.2 {}
T {vcb} 55 -45 0 1 0.2 0.2 {}
T {bias_f} 55 -5 0 1 0.2 0.2 {}
T {bias_ce} 55 35 0 1 0.2 0.2 {}
T {vcc} 5 -55 0 0 0.2 0.2 {}
T {gnd} 5 45 0 0 0.2 0.2 {}
T {@symname} -25 12 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
