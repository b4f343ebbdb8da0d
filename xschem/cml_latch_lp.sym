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
B 5 -102.5 -62.5 -97.5 -57.5 {name=dp dir=in}
L 7 -100 -60 -80 -60 {}
T {dp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dn dir=in}
L 7 -100 -40 -80 -40 {}
T {dn} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ckp dir=in}
L 7 -100 20 -80 20 {}
T {ckp} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ckn dir=in}
L 7 -100 40 -80 40 {}
T {ckn} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=qp dir=out}
L 7 80 -60 100 -60 {}
T {qp} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=qn dir=out}
L 7 80 -40 100 -40 {}
T {qn} 75 -46 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
L 7 0 -100 0 -80 {}
T {vcc} -10 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} -10 64 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
