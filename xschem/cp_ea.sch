v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_ea: error amplifier private to cp. Two symmetrical (three-mirror) OTAs in parallel, one with an
NMOS input pair (works for inputs above about 0.45 V) and one with a PMOS input pair (below about
0.65 V at the slow corner), so the inputs may sit anywhere in 0.3 to 0.9 V; every input drain goes
into a mirror, so the output swings from about 0.15 V to vdd - 0.15 V whatever the input common mode.
out = +gm (inp - inn). Tails w=0.3u l=8u (NMOS, from nb) and w=1u l=4u (PMOS, from pb): about 0.4 uA
each, weak inversion, gm about 10 uS in the overlap; with the 0.3 pF Miller capacitor the loop's unity
gain sits near 5 MHz. Input pairs w=1u / 2u l=0.5u: a few fF each on vctl; mirrors l=1u.} 100 -1100 0 0 0.25 0.25 {}
T {NMOS-input OTA} 450 -820 0 0 0.3 0.3 {}
T {PMOS-input OTA} 1850 -820 0 0 0.3 0.3 {}
C {ipin.sym} -100 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 -670 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -620 0 0 {name=p3 lab=out}
C {ipin.sym} -100 -570 0 0 {name=p4 lab=nb}
C {ipin.sym} -100 -540 0 0 {name=p5 lab=pb}
C {iopin.sym} -100 -490 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 -460 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=PA1O w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -730 220 -750 {}
C {lab_pin.sym} 220 -750 0 1 {name=PA1O_s lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=PA1O_g lab=da1}
N 220 -670 220 -650 {}
C {lab_pin.sym} 220 -650 0 1 {name=PA1O_d lab=out}
N 220 -700 290 -700 {}
C {lab_pin.sym} 290 -700 0 1 {name=PA1O_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -700 0 0 {name=PA1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 -730 470 -750 {}
C {lab_pin.sym} 470 -750 0 1 {name=PA1_s lab=vdd}
C {lab_pin.sym} 430 -700 0 0 {name=PA1_g lab=da1}
N 470 -670 470 -650 {}
C {lab_pin.sym} 470 -650 0 1 {name=PA1_d lab=da1}
N 470 -700 540 -700 {}
C {lab_pin.sym} 540 -700 0 1 {name=PA1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=PA2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -730 720 -750 {}
C {lab_pin.sym} 720 -750 0 1 {name=PA2_s lab=vdd}
C {lab_pin.sym} 680 -700 0 0 {name=PA2_g lab=da2}
N 720 -670 720 -650 {}
C {lab_pin.sym} 720 -650 0 1 {name=PA2_d lab=da2}
N 720 -700 790 -700 {}
C {lab_pin.sym} 790 -700 0 1 {name=PA2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -700 0 0 {name=PA2O w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 970 -730 970 -750 {}
C {lab_pin.sym} 970 -750 0 1 {name=PA2O_s lab=vdd}
C {lab_pin.sym} 930 -700 0 0 {name=PA2O_g lab=da2}
N 970 -670 970 -650 {}
C {lab_pin.sym} 970 -650 0 1 {name=PA2O_d lab=dc}
N 970 -700 1040 -700 {}
C {lab_pin.sym} 1040 -700 0 1 {name=PA2O_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=NCO w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -550 220 -570 {}
C {lab_pin.sym} 220 -570 0 1 {name=NCO_d lab=out}
C {lab_pin.sym} 180 -520 0 0 {name=NCO_g lab=dc}
N 220 -490 220 -470 {}
C {lab_pin.sym} 220 -470 0 1 {name=NCO_s lab=vss}
N 220 -520 290 -520 {}
C {lab_pin.sym} 290 -520 0 1 {name=NCO_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -520 0 0 {name=N1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -550 470 -570 {}
C {lab_pin.sym} 470 -570 0 1 {name=N1_d lab=da1}
C {lab_pin.sym} 430 -520 0 0 {name=N1_g lab=inp}
N 470 -490 470 -470 {}
C {lab_pin.sym} 470 -470 0 1 {name=N1_s lab=tn}
N 470 -520 540 -520 {}
C {lab_pin.sym} 540 -520 0 1 {name=N1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=N2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -550 720 -570 {}
C {lab_pin.sym} 720 -570 0 1 {name=N2_d lab=da2}
C {lab_pin.sym} 680 -520 0 0 {name=N2_g lab=inn}
N 720 -490 720 -470 {}
C {lab_pin.sym} 720 -470 0 1 {name=N2_s lab=tn}
N 720 -520 790 -520 {}
C {lab_pin.sym} 790 -520 0 1 {name=N2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -520 0 0 {name=NC w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 -550 970 -570 {}
C {lab_pin.sym} 970 -570 0 1 {name=NC_d lab=dc}
C {lab_pin.sym} 930 -520 0 0 {name=NC_g lab=dc}
N 970 -490 970 -470 {}
C {lab_pin.sym} 970 -470 0 1 {name=NC_s lab=vss}
N 970 -520 1040 -520 {}
C {lab_pin.sym} 1040 -520 0 1 {name=NC_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 575 -360 0 0 {name=NT w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 595 -390 595 -410 {}
C {lab_pin.sym} 595 -410 0 1 {name=NT_d lab=tn}
C {lab_pin.sym} 555 -360 0 0 {name=NT_g lab=nb}
N 595 -330 595 -310 {}
C {lab_pin.sym} 595 -310 0 1 {name=NT_s lab=vss}
N 595 -360 665 -360 {}
C {lab_pin.sym} 665 -360 0 1 {name=NT_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=PEO w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -730 1620 -750 {}
C {lab_pin.sym} 1620 -750 0 1 {name=PEO_s lab=vdd}
C {lab_pin.sym} 1580 -700 0 0 {name=PEO_g lab=de}
N 1620 -670 1620 -650 {}
C {lab_pin.sym} 1620 -650 0 1 {name=PEO_d lab=out}
N 1620 -700 1690 -700 {}
C {lab_pin.sym} 1690 -700 0 1 {name=PEO_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1975 -700 0 0 {name=PT w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1995 -730 1995 -750 {}
C {lab_pin.sym} 1995 -750 0 1 {name=PT_s lab=vdd}
C {lab_pin.sym} 1955 -700 0 0 {name=PT_g lab=pb}
N 1995 -670 1995 -650 {}
C {lab_pin.sym} 1995 -650 0 1 {name=PT_d lab=tp}
N 1995 -700 2065 -700 {}
C {lab_pin.sym} 2065 -700 0 1 {name=PT_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -700 0 0 {name=PE w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2370 -730 2370 -750 {}
C {lab_pin.sym} 2370 -750 0 1 {name=PE_s lab=vdd}
C {lab_pin.sym} 2330 -700 0 0 {name=PE_g lab=de}
N 2370 -670 2370 -650 {}
C {lab_pin.sym} 2370 -650 0 1 {name=PE_d lab=de}
N 2370 -700 2440 -700 {}
C {lab_pin.sym} 2440 -700 0 1 {name=PE_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -540 0 0 {name=P1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1870 -570 1870 -590 {}
C {lab_pin.sym} 1870 -590 0 1 {name=P1_s lab=tp}
C {lab_pin.sym} 1830 -540 0 0 {name=P1_g lab=inp}
N 1870 -510 1870 -490 {}
C {lab_pin.sym} 1870 -490 0 1 {name=P1_d lab=dd1}
N 1870 -540 1940 -540 {}
C {lab_pin.sym} 1940 -540 0 1 {name=P1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -540 0 0 {name=P2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -570 2120 -590 {}
C {lab_pin.sym} 2120 -590 0 1 {name=P2_s lab=tp}
C {lab_pin.sym} 2080 -540 0 0 {name=P2_g lab=inn}
N 2120 -510 2120 -490 {}
C {lab_pin.sym} 2120 -490 0 1 {name=P2_d lab=dd2}
N 2120 -540 2190 -540 {}
C {lab_pin.sym} 2190 -540 0 1 {name=P2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -360 0 0 {name=ND1O w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -390 1620 -410 {}
C {lab_pin.sym} 1620 -410 0 1 {name=ND1O_d lab=out}
C {lab_pin.sym} 1580 -360 0 0 {name=ND1O_g lab=dd1}
N 1620 -330 1620 -310 {}
C {lab_pin.sym} 1620 -310 0 1 {name=ND1O_s lab=vss}
N 1620 -360 1690 -360 {}
C {lab_pin.sym} 1690 -360 0 1 {name=ND1O_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -360 0 0 {name=ND1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1870 -390 1870 -410 {}
C {lab_pin.sym} 1870 -410 0 1 {name=ND1_d lab=dd1}
C {lab_pin.sym} 1830 -360 0 0 {name=ND1_g lab=dd1}
N 1870 -330 1870 -310 {}
C {lab_pin.sym} 1870 -310 0 1 {name=ND1_s lab=vss}
N 1870 -360 1940 -360 {}
C {lab_pin.sym} 1940 -360 0 1 {name=ND1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -360 0 0 {name=ND2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -390 2120 -410 {}
C {lab_pin.sym} 2120 -410 0 1 {name=ND2_d lab=dd2}
C {lab_pin.sym} 2080 -360 0 0 {name=ND2_g lab=dd2}
N 2120 -330 2120 -310 {}
C {lab_pin.sym} 2120 -310 0 1 {name=ND2_s lab=vss}
N 2120 -360 2190 -360 {}
C {lab_pin.sym} 2190 -360 0 1 {name=ND2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -360 0 0 {name=ND2O w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 -390 2370 -410 {}
C {lab_pin.sym} 2370 -410 0 1 {name=ND2O_d lab=de}
C {lab_pin.sym} 2330 -360 0 0 {name=ND2O_g lab=dd2}
N 2370 -330 2370 -310 {}
C {lab_pin.sym} 2370 -310 0 1 {name=ND2O_s lab=vss}
N 2370 -360 2440 -360 {}
C {lab_pin.sym} 2440 -360 0 1 {name=ND2O_b lab=vss}
