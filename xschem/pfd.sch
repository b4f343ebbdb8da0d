v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector for frequency acquisition, CMOS (vdd 1.2 V).

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/pfd.spice)
puts the prefix x in front of each kit device and subcircuit (FD here is XFD there).

Ports: ref fdiv up dn vdd vss
  ref   CMOS, the 125 MHz bench reference (rising edges count).
  fdiv  CMOS, the VCO divided by 40 (div40), 125 MHz at lock.
  up    CMOS out to the logic: high from a ref rising edge until reset (ref leads).
  dn    CMOS out to the logic: high from an fdiv rising edge until reset (fdiv leads).

Topology: two resettable positive-edge D flip-flops (pfd_dff, its own sheet), D tied
high, clocked by ref and fdiv; once both outputs are high, a NAND (NAP, NBP, NAN, NBN: n0 = NAND(upi, dni)) and two
inverters (the reset delay: D1 gives rst = not n0, D2 gives rstb = not rst) raise rst and drop
rstb, which clear both flops. The delay keeps the two outputs high for a minimum time while both
are set (the pfd bench at tt: rst high for 175 ps, up and dn pulses of 205 ps at zero offset), so
an offset of a few ps still gives two full-swing pulses whose widths differ by the
offset: no dead zone. up and dn leave through two-stage buffers.

pfd_dff (ck rst rstb q): static transmission-gate master-slave flop, D = vdd; ck is buffered
  inside the flop by two inverters (ckb = not ck, ckd = ck) for the transmission gates.
  Master (transparent while ck = 0): TG from vdd into node a; b = NAND(a, rstb);
  feedback INV(b) through a TG that conducts while ck = 1. Slave (transparent while
  ck = 1): TG from b into node c; q = NOR(c, rst); feedback INV(q) through a TG that
  conducts while ck = 0. rst forces b = 1 and q = 0, so the flop holds 0 until the
  next rising edge of ck whatever the phase of ck when rst falls. Static: no node
  decays while an input stops (a divider that stalls during acquisition).

Sizes and reasons: all l = 0.13u. Inverters n 0.5u / p 1u (the PMOS about half as
strong per width); NAND2 n 1u (stacked) / p 1u; NOR2 n 0.5u / p 2u (stacked);
transmission gates n 0.5u / p 1u; output buffers end in n 1u / p 2u to drive about
20 fF (the logic's input and 100 um of wire). The reset delay is the NAND and two
minimum inverters (D1, D2: n 0.5u / p 1u); the NAND's output n0 carries a cparasitic of 1 fF
(10 um), rst and rstb 2 fF (20 um) each, as the wire loads below: enough for q to reach the
rails before it is cleared, short enough for offsets near 1 ns at 125 MHz.
(The hand-written circuits/pfd.spice's header said four inverters, each on 1 fF; its netlist,
and this sheet, have two inverters and 1 fF on n0 only. This text follows the netlist.)
Wire loads (cparasitic, 0.1 fF/um): ref and fdiv 20 um, rst and rstb 20 um each,
the internal up/dn nets (upi, dni) and n0 10 um.} 2300 -900 0 0 0.25 0.25 {}
T {flops (D = vdd)} 220 -860 0 0 0.3 0.3 {}
T {reset: NAND(upi, dni), then rst and rstb} 700 -880 0 0 0.3 0.3 {}
T {output buffers} 1700 -880 0 0 0.3 0.3 {}
T {estimated wire loads} 250 -230 0 0 0.3 0.3 {}
C {ipin.sym} -100 -800 0 0 {name=p1 lab=ref}
C {ipin.sym} -100 -770 0 0 {name=p2 lab=fdiv}
C {opin.sym} -100 -720 0 0 {name=p3 lab=up}
C {opin.sym} -100 -690 0 0 {name=p4 lab=dn}
C {iopin.sym} -100 -640 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -610 0 0 {name=p6 lab=vss}
C {pfd_dff.sym} 300 -700 0 0 {name=XFR}
C {lab_pin.sym} 200 -740 0 0 {name=XFR_ck lab=ref}
C {lab_pin.sym} 200 -700 0 0 {name=XFR_rst lab=rst}
C {lab_pin.sym} 200 -680 0 0 {name=XFR_rstb lab=rstb}
C {lab_pin.sym} 400 -740 0 1 {name=XFR_q lab=upi}
C {lab_pin.sym} 300 -780 0 1 {name=XFR_vdd lab=vdd}
C {lab_pin.sym} 300 -620 0 1 {name=XFR_vss lab=vss}
C {pfd_dff.sym} 300 -400 0 0 {name=XFD}
C {lab_pin.sym} 200 -440 0 0 {name=XFD_ck lab=fdiv}
C {lab_pin.sym} 200 -400 0 0 {name=XFD_rst lab=rst}
C {lab_pin.sym} 200 -380 0 0 {name=XFD_rstb lab=rstb}
C {lab_pin.sym} 400 -440 0 1 {name=XFD_q lab=dni}
C {lab_pin.sym} 300 -480 0 1 {name=XFD_vdd lab=vdd}
C {lab_pin.sym} 300 -320 0 1 {name=XFD_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -760 0 0 {name=NAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -790 720 -810 {}
C {lab_pin.sym} 720 -810 0 1 {name=NAP_s lab=vdd}
C {lab_pin.sym} 680 -760 0 0 {name=NAP_g lab=upi}
N 720 -730 720 -710 {}
C {lab_pin.sym} 720 -710 0 1 {name=NAP_d lab=n0}
N 720 -760 790 -760 {}
C {lab_pin.sym} 790 -760 0 1 {name=NAP_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -760 0 0 {name=NBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 970 -790 970 -810 {}
C {lab_pin.sym} 970 -810 0 1 {name=NBP_s lab=vdd}
C {lab_pin.sym} 930 -760 0 0 {name=NBP_g lab=dni}
N 970 -730 970 -710 {}
C {lab_pin.sym} 970 -710 0 1 {name=NBP_d lab=n0}
N 970 -760 1040 -760 {}
C {lab_pin.sym} 1040 -760 0 1 {name=NBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=NAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -630 720 -650 {}
C {lab_pin.sym} 720 -650 0 1 {name=NAN_d lab=n0}
C {lab_pin.sym} 680 -600 0 0 {name=NAN_g lab=upi}
N 720 -570 720 -550 {}
C {lab_pin.sym} 720 -550 0 1 {name=NAN_s lab=nm}
N 720 -600 790 -600 {}
C {lab_pin.sym} 790 -600 0 1 {name=NAN_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=NBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -470 720 -490 {}
C {lab_pin.sym} 720 -490 0 1 {name=NBN_d lab=nm}
C {lab_pin.sym} 680 -440 0 0 {name=NBN_g lab=dni}
N 720 -410 720 -390 {}
C {lab_pin.sym} 720 -390 0 1 {name=NBN_s lab=vss}
N 720 -440 790 -440 {}
C {lab_pin.sym} 790 -440 0 1 {name=NBN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=D1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -790 1220 -810 {}
C {lab_pin.sym} 1220 -810 0 1 {name=D1P_s lab=vdd}
C {lab_pin.sym} 1180 -760 0 0 {name=D1P_g lab=n0}
N 1220 -730 1220 -710 {}
C {lab_pin.sym} 1220 -710 0 1 {name=D1P_d lab=rst}
N 1220 -760 1290 -760 {}
C {lab_pin.sym} 1290 -760 0 1 {name=D1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=D1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -630 1220 -650 {}
C {lab_pin.sym} 1220 -650 0 1 {name=D1N_d lab=rst}
C {lab_pin.sym} 1180 -600 0 0 {name=D1N_g lab=n0}
N 1220 -570 1220 -550 {}
C {lab_pin.sym} 1220 -550 0 1 {name=D1N_s lab=vss}
N 1220 -600 1290 -600 {}
C {lab_pin.sym} 1290 -600 0 1 {name=D1N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -760 0 0 {name=D2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 -790 1470 -810 {}
C {lab_pin.sym} 1470 -810 0 1 {name=D2P_s lab=vdd}
C {lab_pin.sym} 1430 -760 0 0 {name=D2P_g lab=rst}
N 1470 -730 1470 -710 {}
C {lab_pin.sym} 1470 -710 0 1 {name=D2P_d lab=rstb}
N 1470 -760 1540 -760 {}
C {lab_pin.sym} 1540 -760 0 1 {name=D2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -600 0 0 {name=D2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -630 1470 -650 {}
C {lab_pin.sym} 1470 -650 0 1 {name=D2N_d lab=rstb}
C {lab_pin.sym} 1430 -600 0 0 {name=D2N_g lab=rst}
N 1470 -570 1470 -550 {}
C {lab_pin.sym} 1470 -550 0 1 {name=D2N_s lab=vss}
N 1470 -600 1540 -600 {}
C {lab_pin.sym} 1540 -600 0 1 {name=D2N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -760 0 0 {name=BU1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -790 1720 -810 {}
C {lab_pin.sym} 1720 -810 0 1 {name=BU1P_s lab=vdd}
C {lab_pin.sym} 1680 -760 0 0 {name=BU1P_g lab=upi}
N 1720 -730 1720 -710 {}
C {lab_pin.sym} 1720 -710 0 1 {name=BU1P_d lab=ub}
N 1720 -760 1790 -760 {}
C {lab_pin.sym} 1790 -760 0 1 {name=BU1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=BU1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -630 1720 -650 {}
C {lab_pin.sym} 1720 -650 0 1 {name=BU1N_d lab=ub}
C {lab_pin.sym} 1680 -600 0 0 {name=BU1N_g lab=upi}
N 1720 -570 1720 -550 {}
C {lab_pin.sym} 1720 -550 0 1 {name=BU1N_s lab=vss}
N 1720 -600 1790 -600 {}
C {lab_pin.sym} 1790 -600 0 1 {name=BU1N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -760 0 0 {name=BU2P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 -790 1970 -810 {}
C {lab_pin.sym} 1970 -810 0 1 {name=BU2P_s lab=vdd}
C {lab_pin.sym} 1930 -760 0 0 {name=BU2P_g lab=ub}
N 1970 -730 1970 -710 {}
C {lab_pin.sym} 1970 -710 0 1 {name=BU2P_d lab=up}
N 1970 -760 2040 -760 {}
C {lab_pin.sym} 2040 -760 0 1 {name=BU2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -600 0 0 {name=BU2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 -630 1970 -650 {}
C {lab_pin.sym} 1970 -650 0 1 {name=BU2N_d lab=up}
C {lab_pin.sym} 1930 -600 0 0 {name=BU2N_g lab=ub}
N 1970 -570 1970 -550 {}
C {lab_pin.sym} 1970 -550 0 1 {name=BU2N_s lab=vss}
N 1970 -600 2040 -600 {}
C {lab_pin.sym} 2040 -600 0 1 {name=BU2N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=BD1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -430 1720 -450 {}
C {lab_pin.sym} 1720 -450 0 1 {name=BD1P_s lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=BD1P_g lab=dni}
N 1720 -370 1720 -350 {}
C {lab_pin.sym} 1720 -350 0 1 {name=BD1P_d lab=db}
N 1720 -400 1790 -400 {}
C {lab_pin.sym} 1790 -400 0 1 {name=BD1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=BD1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -270 1720 -290 {}
C {lab_pin.sym} 1720 -290 0 1 {name=BD1N_d lab=db}
C {lab_pin.sym} 1680 -240 0 0 {name=BD1N_g lab=dni}
N 1720 -210 1720 -190 {}
C {lab_pin.sym} 1720 -190 0 1 {name=BD1N_s lab=vss}
N 1720 -240 1790 -240 {}
C {lab_pin.sym} 1790 -240 0 1 {name=BD1N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -400 0 0 {name=BD2P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 -430 1970 -450 {}
C {lab_pin.sym} 1970 -450 0 1 {name=BD2P_s lab=vdd}
C {lab_pin.sym} 1930 -400 0 0 {name=BD2P_g lab=db}
N 1970 -370 1970 -350 {}
C {lab_pin.sym} 1970 -350 0 1 {name=BD2P_d lab=dn}
N 1970 -400 2040 -400 {}
C {lab_pin.sym} 2040 -400 0 1 {name=BD2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -240 0 0 {name=BD2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 -270 1970 -290 {}
C {lab_pin.sym} 1970 -290 0 1 {name=BD2N_d lab=dn}
C {lab_pin.sym} 1930 -240 0 0 {name=BD2N_g lab=db}
N 1970 -210 1970 -190 {}
C {lab_pin.sym} 1970 -190 0 1 {name=BD2N_s lab=vss}
N 1970 -240 2040 -240 {}
C {lab_pin.sym} 2040 -240 0 1 {name=BD2N_b lab=vss}
C {capa.sym} 250 -120 0 0 {name=CWR m=1 value=\{2f*cap_cpara\}}
C {lab_pin.sym} 250 -150 0 0 {name=CWR_p lab=ref}
C {lab_pin.sym} 250 -90 0 0 {name=CWR_m lab=vss}
C {capa.sym} 400 -120 0 0 {name=CWF m=1 value=\{2f*cap_cpara\}}
C {lab_pin.sym} 400 -150 0 0 {name=CWF_p lab=fdiv}
C {lab_pin.sym} 400 -90 0 0 {name=CWF_m lab=vss}
C {capa.sym} 550 -120 0 0 {name=CWS m=1 value=\{2f*cap_cpara\}}
C {lab_pin.sym} 550 -150 0 0 {name=CWS_p lab=rst}
C {lab_pin.sym} 550 -90 0 0 {name=CWS_m lab=vss}
C {capa.sym} 700 -120 0 0 {name=CWSB m=1 value=\{2f*cap_cpara\}}
C {lab_pin.sym} 700 -150 0 0 {name=CWSB_p lab=rstb}
C {lab_pin.sym} 700 -90 0 0 {name=CWSB_m lab=vss}
C {capa.sym} 850 -120 0 0 {name=CWU m=1 value=\{1f*cap_cpara\}}
C {lab_pin.sym} 850 -150 0 0 {name=CWU_p lab=upi}
C {lab_pin.sym} 850 -90 0 0 {name=CWU_m lab=vss}
C {capa.sym} 1000 -120 0 0 {name=CWD m=1 value=\{1f*cap_cpara\}}
C {lab_pin.sym} 1000 -150 0 0 {name=CWD_p lab=dni}
C {lab_pin.sym} 1000 -90 0 0 {name=CWD_m lab=vss}
C {capa.sym} 1150 -120 0 0 {name=CW0 m=1 value=\{1f*cap_cpara\}}
C {lab_pin.sym} 1150 -150 0 0 {name=CW0_p lab=n0}
C {lab_pin.sym} 1150 -90 0 0 {name=CW0_m lab=vss}
