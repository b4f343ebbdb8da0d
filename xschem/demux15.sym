v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -440 80 -440 {}
L 4 -80 440 80 440 {}
L 4 -80 -440 -80 440 {}
L 4 80 -440 80 440 {}
B 5 -102.5 -412.5 -97.5 -407.5 {name=d_0 dir=in}
L 7 -100 -410 -80 -410 {}
T {d_0} -75 -416 0 0 0.2 0.2 {}
B 5 -102.5 -392.5 -97.5 -387.5 {name=d_1 dir=in}
L 7 -100 -390 -80 -390 {}
T {d_1} -75 -396 0 0 0.2 0.2 {}
B 5 -102.5 -372.5 -97.5 -367.5 {name=d_2 dir=in}
L 7 -100 -370 -80 -370 {}
T {d_2} -75 -376 0 0 0.2 0.2 {}
B 5 -102.5 -352.5 -97.5 -347.5 {name=d_3 dir=in}
L 7 -100 -350 -80 -350 {}
T {d_3} -75 -356 0 0 0.2 0.2 {}
B 5 -102.5 -332.5 -97.5 -327.5 {name=d_4 dir=in}
L 7 -100 -330 -80 -330 {}
T {d_4} -75 -336 0 0 0.2 0.2 {}
B 5 -102.5 -312.5 -97.5 -307.5 {name=d_5 dir=in}
L 7 -100 -310 -80 -310 {}
T {d_5} -75 -316 0 0 0.2 0.2 {}
B 5 -102.5 -292.5 -97.5 -287.5 {name=d_6 dir=in}
L 7 -100 -290 -80 -290 {}
T {d_6} -75 -296 0 0 0.2 0.2 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=d_7 dir=in}
L 7 -100 -270 -80 -270 {}
T {d_7} -75 -276 0 0 0.2 0.2 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=ck1g25 dir=in}
L 7 -100 -230 -80 -230 {}
T {ck1g25} -75 -236 0 0 0.2 0.2 {}
B 5 97.5 -412.5 102.5 -407.5 {name=q_0 dir=out}
L 7 80 -410 100 -410 {}
T {q_0} 75 -416 0 1 0.2 0.2 {}
B 5 97.5 -392.5 102.5 -387.5 {name=q_1 dir=out}
L 7 80 -390 100 -390 {}
T {q_1} 75 -396 0 1 0.2 0.2 {}
B 5 97.5 -372.5 102.5 -367.5 {name=q_2 dir=out}
L 7 80 -370 100 -370 {}
T {q_2} 75 -376 0 1 0.2 0.2 {}
B 5 97.5 -352.5 102.5 -347.5 {name=q_3 dir=out}
L 7 80 -350 100 -350 {}
T {q_3} 75 -356 0 1 0.2 0.2 {}
B 5 97.5 -332.5 102.5 -327.5 {name=q_4 dir=out}
L 7 80 -330 100 -330 {}
T {q_4} 75 -336 0 1 0.2 0.2 {}
B 5 97.5 -312.5 102.5 -307.5 {name=q_5 dir=out}
L 7 80 -310 100 -310 {}
T {q_5} 75 -316 0 1 0.2 0.2 {}
B 5 97.5 -292.5 102.5 -287.5 {name=q_6 dir=out}
L 7 80 -290 100 -290 {}
T {q_6} 75 -296 0 1 0.2 0.2 {}
B 5 97.5 -272.5 102.5 -267.5 {name=q_7 dir=out}
L 7 80 -270 100 -270 {}
T {q_7} 75 -276 0 1 0.2 0.2 {}
B 5 97.5 -252.5 102.5 -247.5 {name=q_8 dir=out}
L 7 80 -250 100 -250 {}
T {q_8} 75 -256 0 1 0.2 0.2 {}
B 5 97.5 -232.5 102.5 -227.5 {name=q_9 dir=out}
L 7 80 -230 100 -230 {}
T {q_9} 75 -236 0 1 0.2 0.2 {}
B 5 97.5 -212.5 102.5 -207.5 {name=q_10 dir=out}
L 7 80 -210 100 -210 {}
T {q_10} 75 -216 0 1 0.2 0.2 {}
B 5 97.5 -192.5 102.5 -187.5 {name=q_11 dir=out}
L 7 80 -190 100 -190 {}
T {q_11} 75 -196 0 1 0.2 0.2 {}
B 5 97.5 -172.5 102.5 -167.5 {name=q_12 dir=out}
L 7 80 -170 100 -170 {}
T {q_12} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=q_13 dir=out}
L 7 80 -150 100 -150 {}
T {q_13} 75 -156 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=q_14 dir=out}
L 7 80 -130 100 -130 {}
T {q_14} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=q_15 dir=out}
L 7 80 -110 100 -110 {}
T {q_15} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=q_16 dir=out}
L 7 80 -90 100 -90 {}
T {q_16} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=q_17 dir=out}
L 7 80 -70 100 -70 {}
T {q_17} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=q_18 dir=out}
L 7 80 -50 100 -50 {}
T {q_18} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=q_19 dir=out}
L 7 80 -30 100 -30 {}
T {q_19} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=q_20 dir=out}
L 7 80 -10 100 -10 {}
T {q_20} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=q_21 dir=out}
L 7 80 10 100 10 {}
T {q_21} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=q_22 dir=out}
L 7 80 30 100 30 {}
T {q_22} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=q_23 dir=out}
L 7 80 50 100 50 {}
T {q_23} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=q_24 dir=out}
L 7 80 70 100 70 {}
T {q_24} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=q_25 dir=out}
L 7 80 90 100 90 {}
T {q_25} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=q_26 dir=out}
L 7 80 110 100 110 {}
T {q_26} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=q_27 dir=out}
L 7 80 130 100 130 {}
T {q_27} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=q_28 dir=out}
L 7 80 150 100 150 {}
T {q_28} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=q_29 dir=out}
L 7 80 170 100 170 {}
T {q_29} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=q_30 dir=out}
L 7 80 190 100 190 {}
T {q_30} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=q_31 dir=out}
L 7 80 210 100 210 {}
T {q_31} 75 204 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=q_32 dir=out}
L 7 80 230 100 230 {}
T {q_32} 75 224 0 1 0.2 0.2 {}
B 5 97.5 247.5 102.5 252.5 {name=q_33 dir=out}
L 7 80 250 100 250 {}
T {q_33} 75 244 0 1 0.2 0.2 {}
B 5 97.5 267.5 102.5 272.5 {name=q_34 dir=out}
L 7 80 270 100 270 {}
T {q_34} 75 264 0 1 0.2 0.2 {}
B 5 97.5 287.5 102.5 292.5 {name=q_35 dir=out}
L 7 80 290 100 290 {}
T {q_35} 75 284 0 1 0.2 0.2 {}
B 5 97.5 307.5 102.5 312.5 {name=q_36 dir=out}
L 7 80 310 100 310 {}
T {q_36} 75 304 0 1 0.2 0.2 {}
B 5 97.5 327.5 102.5 332.5 {name=q_37 dir=out}
L 7 80 330 100 330 {}
T {q_37} 75 324 0 1 0.2 0.2 {}
B 5 97.5 347.5 102.5 352.5 {name=q_38 dir=out}
L 7 80 350 100 350 {}
T {q_38} 75 344 0 1 0.2 0.2 {}
B 5 97.5 367.5 102.5 372.5 {name=q_39 dir=out}
L 7 80 370 100 370 {}
T {q_39} 75 364 0 1 0.2 0.2 {}
B 5 97.5 407.5 102.5 412.5 {name=clk250 dir=out}
L 7 80 410 100 410 {}
T {clk250} 75 404 0 1 0.2 0.2 {}
B 5 -2.5 -462.5 2.5 -457.5 {name=vdd dir=inout}
L 7 0 -460 0 -440 {}
T {vdd} -10 -436 0 0 0.2 0.2 {}
B 5 -2.5 457.5 2.5 462.5 {name=vss dir=inout}
L 7 0 440 0 460 {}
T {vss} -10 424 0 0 0.2 0.2 {}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} 85 -460 0 0 0.2 0.2 {}
