v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=code_0 dir=in}
L 7 -100 -50 -80 -50 {}
T {code_0} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=code_1 dir=in}
L 7 -100 -30 -80 -30 {}
T {code_1} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=code_2 dir=in}
L 7 -100 -10 -80 -10 {}
T {code_2} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=code_3 dir=in}
L 7 -100 10 -80 10 {}
T {code_3} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=code_4 dir=in}
L 7 -100 30 -80 30 {}
T {code_4} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=code_5 dir=in}
L 7 -100 50 -80 50 {}
T {code_5} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=icentre dir=inout}
L 7 80 0 100 0 {}
T {icentre} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} -10 64 0 0 0.2 0.2 {}
T {@symname} -20 60 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
