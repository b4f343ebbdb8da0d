v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=inout}
L 7 -100 -80 -80 -80 {}
T {inp} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=inout}
L 7 -100 -60 -80 -60 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vcm dir=inout}
L 7 80 -80 100 -80 {}
T {vcm} 75 -86 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim_0 dir=in}
L 7 -100 0 -80 0 {}
T {trim_0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim_1 dir=in}
L 7 -100 20 -80 20 {}
T {trim_1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim_2 dir=in}
L 7 -100 40 -80 40 {}
T {trim_2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim_3 dir=in}
L 7 -100 60 -80 60 {}
T {trim_3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim_4 dir=in}
L 7 -100 80 -80 80 {}
T {trim_4} -75 74 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} -10 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} -10 84 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
