v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_dff (ck rst rstb q): static transmission-gate master-slave flop with D = vdd, private to pfd.
  Master (transparent while ck = 0): TG from vdd into node a; b = NAND(a, rstb); feedback INV(b)
  through a TG that conducts while ck = 1. Slave (transparent while ck = 1): TG from b into node c;
  q = NOR(c, rst); feedback INV(q) through a TG that conducts while ck = 0. rst forces b = 1 and
  q = 0, so the flop holds 0 until the next rising edge of ck whatever the phase of ck when rst
  falls. Static: no node decays while an input stops (a divider that stalls during acquisition).
Sizes: all l = 0.13u. Inverters n 0.5u / p 1u; NAND2 n 1u (stacked) / p 1u; NOR2 n 0.5u / p 2u
  (stacked); transmission gates n 0.5u / p 1u.} 100 -900 0 0 0.25 0.25 {}
T {clock: ckb, ckd} 150 -560 0 0 0.3 0.3 {}
T {TG vdd -> a} 650 -560 0 0 0.3 0.3 {}
T {b = NAND(a, rstb)} 900 -640 0 0 0.3 0.3 {}
T {INV(b) -> TG -> a} 1400 -560 0 0 0.3 0.3 {}
T {slave TG b -> c} 1900 -560 0 0 0.3 0.3 {}
T {q = NOR(c, rst)} 2150 -720 0 0 0.3 0.3 {}
T {INV(q) -> TG -> c} 2650 -560 0 0 0.3 0.3 {}
C {ipin.sym} -100 -500 0 0 {name=p1 lab=ck}
C {ipin.sym} -100 -470 0 0 {name=p2 lab=rst}
C {ipin.sym} -100 -440 0 0 {name=p3 lab=rstb}
C {opin.sym} -100 -390 0 0 {name=p4 lab=q}
C {iopin.sym} -100 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -310 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=C1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -470 220 -490 {}
C {lab_pin.sym} 220 -490 0 1 {name=C1P_s lab=vdd}
C {lab_pin.sym} 180 -440 0 0 {name=C1P_g lab=ck}
N 220 -410 220 -390 {}
C {lab_pin.sym} 220 -390 0 1 {name=C1P_d lab=ckb}
N 220 -440 290 -440 {}
C {lab_pin.sym} 290 -440 0 1 {name=C1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=C1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -310 220 -330 {}
C {lab_pin.sym} 220 -330 0 1 {name=C1N_d lab=ckb}
C {lab_pin.sym} 180 -280 0 0 {name=C1N_g lab=ck}
N 220 -250 220 -230 {}
C {lab_pin.sym} 220 -230 0 1 {name=C1N_s lab=vss}
N 220 -280 290 -280 {}
C {lab_pin.sym} 290 -280 0 1 {name=C1N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -440 0 0 {name=C2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 -470 470 -490 {}
C {lab_pin.sym} 470 -490 0 1 {name=C2P_s lab=vdd}
C {lab_pin.sym} 430 -440 0 0 {name=C2P_g lab=ckb}
N 470 -410 470 -390 {}
C {lab_pin.sym} 470 -390 0 1 {name=C2P_d lab=ckd}
N 470 -440 540 -440 {}
C {lab_pin.sym} 540 -440 0 1 {name=C2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -280 0 0 {name=C2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -310 470 -330 {}
C {lab_pin.sym} 470 -330 0 1 {name=C2N_d lab=ckd}
C {lab_pin.sym} 430 -280 0 0 {name=C2N_g lab=ckb}
N 470 -250 470 -230 {}
C {lab_pin.sym} 470 -230 0 1 {name=C2N_s lab=vss}
N 470 -280 540 -280 {}
C {lab_pin.sym} 540 -280 0 1 {name=C2N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=TAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -470 720 -490 {}
C {lab_pin.sym} 720 -490 0 1 {name=TAP_s lab=vdd}
C {lab_pin.sym} 680 -440 0 0 {name=TAP_g lab=ckd}
N 720 -410 720 -390 {}
C {lab_pin.sym} 720 -390 0 1 {name=TAP_d lab=a}
N 720 -440 790 -440 {}
C {lab_pin.sym} 790 -440 0 1 {name=TAP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -280 0 0 {name=TAN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -310 720 -330 {}
C {lab_pin.sym} 720 -330 0 1 {name=TAN_d lab=a}
C {lab_pin.sym} 680 -280 0 0 {name=TAN_g lab=ckb}
N 720 -250 720 -230 {}
C {lab_pin.sym} 720 -230 0 1 {name=TAN_s lab=vdd}
N 720 -280 790 -280 {}
C {lab_pin.sym} 790 -280 0 1 {name=TAN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -440 0 0 {name=MAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 970 -470 970 -490 {}
C {lab_pin.sym} 970 -490 0 1 {name=MAP_s lab=vdd}
C {lab_pin.sym} 930 -440 0 0 {name=MAP_g lab=a}
N 970 -410 970 -390 {}
C {lab_pin.sym} 970 -390 0 1 {name=MAP_d lab=b}
N 970 -440 1040 -440 {}
C {lab_pin.sym} 1040 -440 0 1 {name=MAP_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -470 1220 -490 {}
C {lab_pin.sym} 1220 -490 0 1 {name=MBP_s lab=vdd}
C {lab_pin.sym} 1180 -440 0 0 {name=MBP_g lab=rstb}
N 1220 -410 1220 -390 {}
C {lab_pin.sym} 1220 -390 0 1 {name=MBP_d lab=b}
N 1220 -440 1290 -440 {}
C {lab_pin.sym} 1290 -440 0 1 {name=MBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -280 0 0 {name=MAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 -310 970 -330 {}
C {lab_pin.sym} 970 -330 0 1 {name=MAN_d lab=b}
C {lab_pin.sym} 930 -280 0 0 {name=MAN_g lab=a}
N 970 -250 970 -230 {}
C {lab_pin.sym} 970 -230 0 1 {name=MAN_s lab=bm}
N 970 -280 1040 -280 {}
C {lab_pin.sym} 1040 -280 0 1 {name=MAN_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -120 0 0 {name=MBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 -150 970 -170 {}
C {lab_pin.sym} 970 -170 0 1 {name=MBN_d lab=bm}
C {lab_pin.sym} 930 -120 0 0 {name=MBN_g lab=rstb}
N 970 -90 970 -70 {}
C {lab_pin.sym} 970 -70 0 1 {name=MBN_s lab=vss}
N 970 -120 1040 -120 {}
C {lab_pin.sym} 1040 -120 0 1 {name=MBN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -440 0 0 {name=FBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 -470 1470 -490 {}
C {lab_pin.sym} 1470 -490 0 1 {name=FBP_s lab=vdd}
C {lab_pin.sym} 1430 -440 0 0 {name=FBP_g lab=b}
N 1470 -410 1470 -390 {}
C {lab_pin.sym} 1470 -390 0 1 {name=FBP_d lab=bi}
N 1470 -440 1540 -440 {}
C {lab_pin.sym} 1540 -440 0 1 {name=FBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -280 0 0 {name=FBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -310 1470 -330 {}
C {lab_pin.sym} 1470 -330 0 1 {name=FBN_d lab=bi}
C {lab_pin.sym} 1430 -280 0 0 {name=FBN_g lab=b}
N 1470 -250 1470 -230 {}
C {lab_pin.sym} 1470 -230 0 1 {name=FBN_s lab=vss}
N 1470 -280 1540 -280 {}
C {lab_pin.sym} 1540 -280 0 1 {name=FBN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -440 0 0 {name=TBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -470 1720 -490 {}
C {lab_pin.sym} 1720 -490 0 1 {name=TBP_s lab=bi}
C {lab_pin.sym} 1680 -440 0 0 {name=TBP_g lab=ckb}
N 1720 -410 1720 -390 {}
C {lab_pin.sym} 1720 -390 0 1 {name=TBP_d lab=a}
N 1720 -440 1790 -440 {}
C {lab_pin.sym} 1790 -440 0 1 {name=TBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -280 0 0 {name=TBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -310 1720 -330 {}
C {lab_pin.sym} 1720 -330 0 1 {name=TBN_d lab=a}
C {lab_pin.sym} 1680 -280 0 0 {name=TBN_g lab=ckd}
N 1720 -250 1720 -230 {}
C {lab_pin.sym} 1720 -230 0 1 {name=TBN_s lab=bi}
N 1720 -280 1790 -280 {}
C {lab_pin.sym} 1790 -280 0 1 {name=TBN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -440 0 0 {name=TCP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 -470 1970 -490 {}
C {lab_pin.sym} 1970 -490 0 1 {name=TCP_s lab=b}
C {lab_pin.sym} 1930 -440 0 0 {name=TCP_g lab=ckb}
N 1970 -410 1970 -390 {}
C {lab_pin.sym} 1970 -390 0 1 {name=TCP_d lab=c}
N 1970 -440 2040 -440 {}
C {lab_pin.sym} 2040 -440 0 1 {name=TCP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -280 0 0 {name=TCN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 -310 1970 -330 {}
C {lab_pin.sym} 1970 -330 0 1 {name=TCN_d lab=c}
C {lab_pin.sym} 1930 -280 0 0 {name=TCN_g lab=ckd}
N 1970 -250 1970 -230 {}
C {lab_pin.sym} 1970 -230 0 1 {name=TCN_s lab=b}
N 1970 -280 2040 -280 {}
C {lab_pin.sym} 2040 -280 0 1 {name=TCN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=SAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -630 2220 -650 {}
C {lab_pin.sym} 2220 -650 0 1 {name=SAP_s lab=vdd}
C {lab_pin.sym} 2180 -600 0 0 {name=SAP_g lab=c}
N 2220 -570 2220 -550 {}
C {lab_pin.sym} 2220 -550 0 1 {name=SAP_d lab=qm}
N 2220 -600 2290 -600 {}
C {lab_pin.sym} 2290 -600 0 1 {name=SAP_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -440 0 0 {name=SBP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -470 2220 -490 {}
C {lab_pin.sym} 2220 -490 0 1 {name=SBP_s lab=qm}
C {lab_pin.sym} 2180 -440 0 0 {name=SBP_g lab=rst}
N 2220 -410 2220 -390 {}
C {lab_pin.sym} 2220 -390 0 1 {name=SBP_d lab=q}
N 2220 -440 2290 -440 {}
C {lab_pin.sym} 2290 -440 0 1 {name=SBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -280 0 0 {name=SAN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -310 2220 -330 {}
C {lab_pin.sym} 2220 -330 0 1 {name=SAN_d lab=q}
C {lab_pin.sym} 2180 -280 0 0 {name=SAN_g lab=c}
N 2220 -250 2220 -230 {}
C {lab_pin.sym} 2220 -230 0 1 {name=SAN_s lab=vss}
N 2220 -280 2290 -280 {}
C {lab_pin.sym} 2290 -280 0 1 {name=SAN_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -280 0 0 {name=SBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2470 -310 2470 -330 {}
C {lab_pin.sym} 2470 -330 0 1 {name=SBN_d lab=q}
C {lab_pin.sym} 2430 -280 0 0 {name=SBN_g lab=rst}
N 2470 -250 2470 -230 {}
C {lab_pin.sym} 2470 -230 0 1 {name=SBN_s lab=vss}
N 2470 -280 2540 -280 {}
C {lab_pin.sym} 2540 -280 0 1 {name=SBN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -440 0 0 {name=FQP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 -470 2720 -490 {}
C {lab_pin.sym} 2720 -490 0 1 {name=FQP_s lab=vdd}
C {lab_pin.sym} 2680 -440 0 0 {name=FQP_g lab=q}
N 2720 -410 2720 -390 {}
C {lab_pin.sym} 2720 -390 0 1 {name=FQP_d lab=qi}
N 2720 -440 2790 -440 {}
C {lab_pin.sym} 2790 -440 0 1 {name=FQP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -280 0 0 {name=FQN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -310 2720 -330 {}
C {lab_pin.sym} 2720 -330 0 1 {name=FQN_d lab=qi}
C {lab_pin.sym} 2680 -280 0 0 {name=FQN_g lab=q}
N 2720 -250 2720 -230 {}
C {lab_pin.sym} 2720 -230 0 1 {name=FQN_s lab=vss}
N 2720 -280 2790 -280 {}
C {lab_pin.sym} 2790 -280 0 1 {name=FQN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -440 0 0 {name=TDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2970 -470 2970 -490 {}
C {lab_pin.sym} 2970 -490 0 1 {name=TDP_s lab=qi}
C {lab_pin.sym} 2930 -440 0 0 {name=TDP_g lab=ckd}
N 2970 -410 2970 -390 {}
C {lab_pin.sym} 2970 -390 0 1 {name=TDP_d lab=c}
N 2970 -440 3040 -440 {}
C {lab_pin.sym} 3040 -440 0 1 {name=TDP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -280 0 0 {name=TDN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2970 -310 2970 -330 {}
C {lab_pin.sym} 2970 -330 0 1 {name=TDN_d lab=c}
C {lab_pin.sym} 2930 -280 0 0 {name=TDN_g lab=ckb}
N 2970 -250 2970 -230 {}
C {lab_pin.sym} 2970 -230 0 1 {name=TDN_s lab=qi}
N 2970 -280 3040 -280 {}
C {lab_pin.sym} 3040 -280 0 1 {name=TDN_b lab=vss}
