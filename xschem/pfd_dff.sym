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
B 5 -102.5 -42.5 -97.5 -37.5 {name=ck dir=in}
L 7 -100 -40 -80 -40 {}
T {ck} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rst dir=in}
L 7 -100 0 -80 0 {}
T {rst} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rstb dir=in}
L 7 -100 20 -80 20 {}
T {rstb} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
L 7 80 -40 100 -40 {}
T {q} 75 -46 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} -10 44 0 0 0.2 0.2 {}
T {@symname} -40 30 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
