v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {centre_dac_bit: one bit of centre_dac. n unit sources (gate pg, w=4u l=2u) in series with n unit
switches (w=2u l=0.13u), on while c = 1 (switch gate cb = not c, from a minimum-size static inverter).
The parameter n (1, 2, 4 ... 32) is the bit's weight, a count of identical devices (m = n).} 100 -700 0 0 0.25 0.25 {}
T {inverter: cb = not c} 150 -480 0 0 0.3 0.3 {}
T {n unit sources and switches} 600 -480 0 0 0.3 0.3 {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=c}
C {ipin.sym} -100 -370 0 0 {name=p2 lab=pg}
C {iopin.sym} -100 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -100 -290 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -260 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=invp w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 220 -410 220 -430 {}
C {lab_pin.sym} 220 -430 0 1 {name=invp_s lab=vdd}
C {lab_pin.sym} 180 -380 0 0 {name=invp_g lab=c}
N 220 -350 220 -330 {}
C {lab_pin.sym} 220 -330 0 1 {name=invp_d lab=cb}
N 220 -380 290 -380 {}
C {lab_pin.sym} 290 -380 0 1 {name=invp_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=invn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 220 -250 220 -270 {}
C {lab_pin.sym} 220 -270 0 1 {name=invn_d lab=cb}
C {lab_pin.sym} 180 -220 0 0 {name=invn_g lab=c}
N 220 -190 220 -170 {}
C {lab_pin.sym} 220 -170 0 1 {name=invn_s lab=vss}
N 220 -220 290 -220 {}
C {lab_pin.sym} 290 -220 0 1 {name=invn_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -380 0 0 {name=ms w=4u l=2u ng=1 m=\{n\} model=sg13_lv_pmos spiceprefix=x}
N 670 -410 670 -430 {}
C {lab_pin.sym} 670 -430 0 1 {name=ms_s lab=vdd}
C {lab_pin.sym} 630 -380 0 0 {name=ms_g lab=pg}
N 670 -350 670 -330 {}
C {lab_pin.sym} 670 -330 0 1 {name=ms_d lab=ds}
N 670 -380 740 -380 {}
C {lab_pin.sym} 740 -380 0 1 {name=ms_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -220 0 0 {name=sw w=2u l=0.13u ng=1 m=\{n\} model=sg13_lv_pmos spiceprefix=x}
N 670 -250 670 -270 {}
C {lab_pin.sym} 670 -270 0 1 {name=sw_s lab=ds}
C {lab_pin.sym} 630 -220 0 0 {name=sw_g lab=cb}
N 670 -190 670 -170 {}
C {lab_pin.sym} 670 -170 0 1 {name=sw_d lab=out}
N 670 -220 740 -220 {}
C {lab_pin.sym} 740 -220 0 1 {name=sw_b lab=vdd}
