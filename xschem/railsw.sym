v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=idle dir=in}
L 7 -100 0 -80 0 {}
T {idle} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vsw dir=inout}
L 7 80 0 100 0 {}
T {vsw} 75 -6 0 1 0.2 0.2 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vcc dir=inout}
L 7 -40 -80 -40 -60 {}
T {vcc} -50 -56 0 0 0.2 0.2 {}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
L 7 40 -80 40 -60 {}
T {vdd} 30 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} -10 44 0 0 0.2 0.2 {}
T {@symname} -50 30 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
