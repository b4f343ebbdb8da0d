v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=0.5e-6 wn=0.5e-6"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
L 7 -80 -20 -60 -20 {}
T {d} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ck dir=in}
L 7 -80 20 -60 20 {}
T {ck} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=qb dir=out}
L 7 60 0 80 0 {}
T {qb} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 7 0 -70 0 -50 {}
T {vdd} -10 -46 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 7 0 50 0 70 {}
T {vss} -10 34 0 0 0.2 0.2 {}
T {dff} -15 -12 0 0 0.25 0.25 {}
T {@wp / @wn} -45 12 0 0 0.15 0.15 {}
T {@name} 5 -68 0 0 0.2 0.2 {}
