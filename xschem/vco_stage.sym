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
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 7 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 7 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 7 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=ti dir=inout}
L 7 -40 60 -40 80 {}
T {ti} -46 44 0 0 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=tl dir=inout}
L 7 40 60 40 80 {}
T {tl} 34 44 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
L 7 0 -80 0 -60 {}
T {vcc} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} -10 44 0 0 0.2 0.2 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
