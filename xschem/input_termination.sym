v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {inp} -35 -25 0 0 0.2 0.2 {}
T {inn} -35 15 0 0 0.2 0.2 {}
T {vcc} 5 -35 0 0 0.2 0.2 {}
T {gnd} 5 25 0 0 0.2 0.2 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
