v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {centre_dac_bit: one bit of centre_dac. n unit sources (gate pg, w=0.3 u l=8 u), each steered by a pair
of PMOS switches (w=0.5 u l=0.13 u): sw to out while c = 1 (gate cb = not c, from a minimum-size static
inverter), sd to vss while c = 0 (gate c itself). The parameter n (1, 2, 4 ... 256) is the bit's weight, a
count of identical devices (m = n). The unit sources conduct in both states, so the gate node pg carries
no charge step when the bit changes. Five devices a bit: a second inverter for sd's gate (seven devices,
the first cut) cost 6 % more simulation time in the VCO's decks, for a static code.} 100 -900 0 0 0.25 0.25 {}
T {inverter: cb = not c} 150 -520 0 0 0.3 0.3 {}
T {n unit sources, steered to out or to vss} 700 -520 0 0 0.3 0.3 {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=c}
C {ipin.sym} -100 -370 0 0 {name=p2 lab=pg}
C {iopin.sym} -100 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -100 -290 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -260 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=i1p w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 220 -430 220 -450 {}
C {lab_pin.sym} 220 -450 0 1 {name=i1p_s lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=i1p_g lab=c}
N 220 -370 220 -350 {}
C {lab_pin.sym} 220 -350 0 1 {name=i1p_d lab=cb}
N 220 -400 290 -400 {}
C {lab_pin.sym} 290 -400 0 1 {name=i1p_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=i1n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 220 -280 220 -300 {}
C {lab_pin.sym} 220 -300 0 1 {name=i1n_d lab=cb}
C {lab_pin.sym} 180 -250 0 0 {name=i1n_g lab=c}
N 220 -220 220 -200 {}
C {lab_pin.sym} 220 -200 0 1 {name=i1n_s lab=vss}
N 220 -250 290 -250 {}
C {lab_pin.sym} 290 -250 0 1 {name=i1n_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=ms w=0.3u l=8u ng=1 m=\{n\} model=sg13_lv_pmos spiceprefix=x}
N 770 -430 770 -450 {}
C {lab_pin.sym} 770 -450 0 1 {name=ms_s lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=ms_g lab=pg}
N 770 -370 770 -350 {}
C {lab_pin.sym} 770 -350 0 1 {name=ms_d lab=ds}
N 770 -400 840 -400 {}
C {lab_pin.sym} 840 -400 0 1 {name=ms_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -250 0 0 {name=sw w=0.5u l=0.13u ng=1 m=\{n\} model=sg13_lv_pmos spiceprefix=x}
N 770 -280 770 -300 {}
C {lab_pin.sym} 770 -300 0 1 {name=sw_s lab=ds}
C {lab_pin.sym} 730 -250 0 0 {name=sw_g lab=cb}
N 770 -220 770 -200 {}
C {lab_pin.sym} 770 -200 0 1 {name=sw_d lab=out}
N 770 -250 840 -250 {}
C {lab_pin.sym} 840 -250 0 1 {name=sw_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=sd w=0.5u l=0.13u ng=1 m=\{n\} model=sg13_lv_pmos spiceprefix=x}
N 1020 -280 1020 -300 {}
C {lab_pin.sym} 1020 -300 0 1 {name=sd_s lab=ds}
C {lab_pin.sym} 980 -250 0 0 {name=sd_g lab=c}
N 1020 -220 1020 -200 {}
C {lab_pin.sym} 1020 -200 0 1 {name=sd_d lab=vss}
N 1020 -250 1090 -250 {}
C {lab_pin.sym} 1090 -250 0 1 {name=sd_b lab=vdd}
