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
B 5 -102.5 -82.5 -97.5 -77.5 {name=ap dir=in}
L 7 -100 -80 -80 -80 {}
T {ap} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=an dir=in}
L 7 -100 -60 -80 -60 {}
T {an} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bp dir=in}
L 7 -100 -20 -80 -20 {}
T {bp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bn dir=in}
L 7 -100 0 -80 0 {}
T {bn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sel dir=in}
L 7 -100 60 -80 60 {}
T {sel} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=yp dir=out}
L 7 80 -60 100 -60 {}
T {yp} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=yn dir=out}
L 7 80 -40 100 -40 {}
T {yn} 75 -46 0 1 0.2 0.2 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vcc dir=inout}
L 7 -20 -120 -20 -100 {}
T {vcc} -30 -96 0 0 0.2 0.2 {}
B 5 17.5 -122.5 22.5 -117.5 {name=vdd dir=inout}
L 7 20 -120 20 -100 {}
T {vdd} 10 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} -10 84 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
