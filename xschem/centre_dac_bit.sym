v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname n=@n"
template="name=x1 n=1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=c dir=in}
L 7 -80 -20 -60 -20 {}
T {c} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pg dir=in}
L 7 -80 20 -60 20 {}
T {pg} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 7 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 7 0 -70 0 -50 {}
T {vdd} -10 -46 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 7 0 50 0 70 {}
T {vss} -10 34 0 0 0.2 0.2 {}
T {bit} -15 -10 0 0 0.25 0.25 {}
T {n=@n} -20 10 0 0 0.2 0.2 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
