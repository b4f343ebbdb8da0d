v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux15_dff: TSPC positive-edge flop of 9 transistors, private to demux15: qb = not d at the rising edge
of ck. Stage 1 (p-latch, open while ck is low): x = not d. Stage 2 (precharged high while ck is low,
evaluates while ck is high): y = not x. Stage 3 (n-latch, open while ck is high): qb = not y. While ck is
low qb holds on its node.
Sizes (all l = 0.13 um): stage 1 PMOS 0.5u (two in series, d and clock), NMOS 0.3u; stage 2 PMOS 0.5u,
NMOS 0.8u (a fast fall of the precharged node keeps the output stage's glitch small); output stage wp / wn,
0.5u / 0.5u by default, 1u PMOS over 0.4u NMOS on the load flops that drive a q port directly.} 100 -900 0 0 0.25 0.25 {}
T {stage 1: x = not d (ck low)} 150 -660 0 0 0.3 0.3 {}
T {stage 2: y (precharged)} 650 -660 0 0 0.3 0.3 {}
T {stage 3: qb = not y (ck high)} 1150 -660 0 0 0.3 0.3 {}
C {ipin.sym} -100 -600 0 0 {name=pin1 lab=d}
C {ipin.sym} -100 -570 0 0 {name=pin2 lab=ck}
C {opin.sym} -100 -520 0 0 {name=pin3 lab=qb}
C {iopin.sym} -100 -470 0 0 {name=pin4 lab=vdd}
C {iopin.sym} -100 -440 0 0 {name=pin5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=p1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 220 -590 220 -610 {}
C {lab_pin.sym} 220 -610 0 1 {name=p1_s lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=p1_g lab=d}
N 220 -530 220 -510 {}
C {lab_pin.sym} 220 -510 0 1 {name=p1_d lab=n1}
N 220 -560 290 -560 {}
C {lab_pin.sym} 290 -560 0 1 {name=p1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=p2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 220 -430 220 -450 {}
C {lab_pin.sym} 220 -450 0 1 {name=p2_s lab=n1}
C {lab_pin.sym} 180 -400 0 0 {name=p2_g lab=ck}
N 220 -370 220 -350 {}
C {lab_pin.sym} 220 -350 0 1 {name=p2_d lab=x}
N 220 -400 290 -400 {}
C {lab_pin.sym} 290 -400 0 1 {name=p2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=n1 w=0.3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 220 -270 220 -290 {}
C {lab_pin.sym} 220 -290 0 1 {name=n1_d lab=x}
C {lab_pin.sym} 180 -240 0 0 {name=n1_g lab=d}
N 220 -210 220 -190 {}
C {lab_pin.sym} 220 -190 0 1 {name=n1_s lab=vss}
N 220 -240 290 -240 {}
C {lab_pin.sym} 290 -240 0 1 {name=n1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=p3 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 720 -590 720 -610 {}
C {lab_pin.sym} 720 -610 0 1 {name=p3_s lab=vdd}
C {lab_pin.sym} 680 -560 0 0 {name=p3_g lab=ck}
N 720 -530 720 -510 {}
C {lab_pin.sym} 720 -510 0 1 {name=p3_d lab=y}
N 720 -560 790 -560 {}
C {lab_pin.sym} 790 -560 0 1 {name=p3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=n2 w=0.8e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 720 -430 720 -450 {}
C {lab_pin.sym} 720 -450 0 1 {name=n2_d lab=y}
C {lab_pin.sym} 680 -400 0 0 {name=n2_g lab=x}
N 720 -370 720 -350 {}
C {lab_pin.sym} 720 -350 0 1 {name=n2_s lab=n2}
N 720 -400 790 -400 {}
C {lab_pin.sym} 790 -400 0 1 {name=n2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=n3 w=0.8e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 720 -270 720 -290 {}
C {lab_pin.sym} 720 -290 0 1 {name=n3_d lab=n2}
C {lab_pin.sym} 680 -240 0 0 {name=n3_g lab=ck}
N 720 -210 720 -190 {}
C {lab_pin.sym} 720 -190 0 1 {name=n3_s lab=vss}
N 720 -240 790 -240 {}
C {lab_pin.sym} 790 -240 0 1 {name=n3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=p4 w=\{wp\} l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1220 -590 1220 -610 {}
C {lab_pin.sym} 1220 -610 0 1 {name=p4_s lab=vdd}
C {lab_pin.sym} 1180 -560 0 0 {name=p4_g lab=y}
N 1220 -530 1220 -510 {}
C {lab_pin.sym} 1220 -510 0 1 {name=p4_d lab=qb}
N 1220 -560 1290 -560 {}
C {lab_pin.sym} 1290 -560 0 1 {name=p4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=n4 w=\{wn\} l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=n4_d lab=qb}
C {lab_pin.sym} 1180 -400 0 0 {name=n4_g lab=ck}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=n4_s lab=n3}
N 1220 -400 1290 -400 {}
C {lab_pin.sym} 1290 -400 0 1 {name=n4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=n5 w=\{wn\} l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=n5_d lab=n3}
C {lab_pin.sym} 1180 -240 0 0 {name=n5_g lab=y}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=n5_s lab=vss}
N 1220 -240 1290 -240 {}
C {lab_pin.sym} 1290 -240 0 1 {name=n5_b lab=vss}
