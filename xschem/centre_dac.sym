v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=code_0 dir=in}
L 7 -100 -80 -80 -80 {}
T {code_0} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=code_1 dir=in}
L 7 -100 -60 -80 -60 {}
T {code_1} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=code_2 dir=in}
L 7 -100 -40 -80 -40 {}
T {code_2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code_3 dir=in}
L 7 -100 -20 -80 -20 {}
T {code_3} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code_4 dir=in}
L 7 -100 0 -80 0 {}
T {code_4} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code_5 dir=in}
L 7 -100 20 -80 20 {}
T {code_5} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code_6 dir=in}
L 7 -100 40 -80 40 {}
T {code_6} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code_7 dir=in}
L 7 -100 60 -80 60 {}
T {code_7} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code_8 dir=in}
L 7 -100 80 -80 80 {}
T {code_8} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=icentre dir=inout}
L 7 80 0 100 0 {}
T {icentre} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 7 0 -140 0 -120 {}
T {vdd} -10 -116 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 120 0 140 {}
T {vss} -10 104 0 0 0.2 0.2 {}
T {@symname} -20 80 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
