v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 0 100 0 120 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=cp dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=cn dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vcc dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=rail dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vcb dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=bias_f dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=bias_ce dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=cmfb_ctl dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=gain_high dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=gnd dir=inout}
T {inp} -115 -85 0 0 0.2 0.2 {}
T {inn} -115 -65 0 0 0.2 0.2 {}
T {cp} 115 -25 0 1 0.2 0.2 {}
T {cn} 115 15 0 1 0.2 0.2 {}
T {vcc} -35 -95 0 0 0.2 0.2 {}
T {rail} 45 -95 0 0 0.2 0.2 {}
T {vcb} -115 -25 0 0 0.2 0.2 {}
T {bias_f} -115 -5 0 0 0.2 0.2 {}
T {bias_ce} -115 15 0 0 0.2 0.2 {}
T {cmfb_ctl} -115 35 0 0 0.2 0.2 {}
T {gain_high} -115 55 0 0 0.2 0.2 {}
T {gnd} 5 85 0 0 0.2 0.2 {}
T {@symname} 5 -15 0 0 0.2 0.2 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
