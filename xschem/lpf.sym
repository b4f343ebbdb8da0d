v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vctl dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vctl} -55 -27 0 0 0.2 0.2 {}
T {vref} -55 13 0 0 0.2 0.2 {}
T {vss} -8 25 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
