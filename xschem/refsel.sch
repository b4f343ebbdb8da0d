v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refsel: the two-lane slice's reference-loop selection, a CML 2:1 selection of the two lanes' Q clocks
(level C, 5 GHz) into the one shared div40. sel = 0 passes lane 0's (a), sel = 1 lane 1's (b).

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/refsel.spice)
puts the prefix x in front of each kit device (qa1 here is xqa1 there).

Topology: two npn pairs, A (qa1, qa2) on ap/an and B (qb1, qb2) on bp/bn, each with its own tail (qta,
qtb, Nx=1 m=8, mirrored from rra into qra and rrb into qrb), both always on. Each pair's collectors go
into two common-base pairs that steer its current: pass (qpa1, qpa2 for A; qpb1, qpb2 for B) into the
shared rppd loads rl1, rl2, or dump (qda1, qda2; qdb1, qdb2) into vcc. Two base nodes steer them: vga
(A's pass and B's dump) and vgb (B's pass and A's dump), each a divider from vcc at 0.9 vcc (rta over
rba, rtb over rbb), pulled about 0.35 V lower by a shunt rppd through an sg13_hv_nmos: ka (gate sel)
on vga, kb (gate selb, sel inverted by ip/in on vdd) on vgb. So sel = 0 puts A's current into the loads
and B's into vcc, sel = 1 the other way. The followers qf1, qf2 shift the loads (level D) to yp/yn at
level C, into their sinks qs1, qs2 (degenerated npn mirrors from ro, qo, reo). No ideal element, no
bias port.

Ports: ap an bp bn sel yp yn vcc vdd vss
  ap/an  lane 0's ckq (its clkbuf's Q output), level C
  bp/bn  lane 1's ckq, level C
  sel    CMOS (0 / vdd): 0 = lane 0 into div40, 1 = lane 1; static while the shared loop acquires
         (the two-lane logic changes it only between acquisitions). Loads: ka's gate and the inverter.
  yp/yn  level C, to div40's clock input (two div2 clock pairs and the slice's route)
  vcc 2.5 V; vdd 1.2 V (sel's inverter only); vss

Why the deselected lane is not disturbed: both pairs carry their tail current all the time, and
each pair's collectors sit one Vbe under the higher of its two steering bases (0.9 vcc) whether it
passes or dumps, so its bases present the same junction and diffusion charge to their clkbuf
selected or not; ckhalf's way (a deselected pair's tail turned off) halved a pair's input current at 5
GHz in a first cut of this cell (refsel bench at tt: 0.48 of the selected one). The dumped signal goes
into vcc, and a pass cascode that is off sits 0.35 V under its dump partner, so little of a deselected
lane's clock reaches the loads. The bench (benches/refsel.sp) measures each input's 5 GHz current
deselected over selected (refsel_load_a, refsel_load_b) and what a deselected lane's clock puts on
yp/yn (refsel_feed_db).

Sizes:
  tails qta, qtb Nx=1 m=8 on qra / qrb Nx=1 with rra / rrb rppd w=0.5 u l=62 u (about 32 kohm, 0.054
    mA): cml_latch's tail, 0.43 mA, into loads rl1 / rl2 rppd w=1 u l=1.8 u: yp swings 0.32 V peak to
    peak at tt, as clkbuf's ckq (0.31 V), which div40 takes in the single lane. With cml_latch's loads
    (l=2.5 u) it swung 0.43 V: only the followers' bases and 3 fF load them, and div40 is lighter than
    the fanout clkbuf drives. The load's rppd and the references' track, so the swing follows
    (vcc - Vbe) x rload / rref.
  steering cascodes Nx=1; vga and vgb each from rta / rtb (rppd w=0.5 u l=9.6 u, about 5 kohm) over
    rba / rbb (w=0.5 u l=86 u, about 45 kohm): about 50 uA and 0.9 vcc, as ckhalf's vcas, so a pair's
    collectors sit near 1.37 V under level C inputs (a pair straight into the loads would see a Vce
    near 1.9 V, over the kit's 1.6 V). The shunts rsa / rsb (w=0.5 u l=46 u, about 24 kohm) through ka /
    kb (sg13_hv_nmos w=2 u l=0.45 u) put the divider at about 0.76 vcc, 0.35 V under the other node:
    the off cascode of each pass / dump pair then carries e^(-0.35 / 0.026) of its partner's current.
    cga, cgb (cap_cmim 10 u x 10 u) hold the nodes at the clock's frequency. ip (sg13_lv_pmos w=1 u
    l=0.13 u) and in (sg13_lv_nmos w=0.5 u l=0.13 u): a minimal inverter, sel is static.
  followers qf1, qf2 Nx=1; sinks qs1, qs2 Nx=1 over rs1, rs2 rppd w=1 u l=3.1 u from ro (rppd w=0.5 u
    l=12.8 u) into qo over reo (rppd w=0.5 u l=3.1 u), about 0.2 mA in the reference and 0.4 mA in each
    sink: div40's input (two div2 clock pairs) and 15 fF of the slice's route a side slew at about 13
    mV/ps, a 0.3 V edge in about 25 ps.
  wire: estimates (cparasitic at 0.1 fF/um) of 2 fF on each pair's collector nodes (a pass and a dump
    emitter each), 3 fF on the loads (four pass collectors), 2 fF on the outputs, ea, eb and selb, 5 fF
    on the bias nets; the routes from the lanes' clkbufs and to div40 are the two-lane top's.

Figures (benches/refsel.sp, the schematic with junction areas and the estimated wire loads, 5 GHz sine
clocks at level C through 30 ohm, div40 dividing and 15 fF a side on yp/yn; `make bench B=refsel`,
2026-12-21), tt / slow / fast:
  yp single-ended 0.32 / 0.28 / 0.36 V peak to peak, mean 1.56 / 1.50 / 1.65 V (level C), either lane
  selected; delay from the lane's input crossing to yp - yn's 14.3 / 19.2 / 11.0 ps;
  a deselected lane's clock on yp - yn -61.1 / -56.5 / -62.8 dB under the selected one's swing;
  each input's 5 GHz current deselected over selected 1.004 / 1.002 / 1.005;
  vcc current 2.09 / 1.78 / 2.49 mA (5.2 mW at tt); largest Vce 1.35 / 1.30 / 1.43 V, largest Vbc
  0.22 / 0.16 / 0.25 V over every npn in the signal path, transients included (the kit's 1.6 V and
  the project's +0.4 V).} 3700 -1400 0 0 0.25 0.25 {}
T {output followers and their sinks} 300 -1420 0 0 0.3 0.3 {}
T {loads and the steering cascodes (pass A, dump A, pass B, dump B)                 the steering bases} 300 -1100 0 0 0.3 0.3 {}
T {pair A (lane 0)          pair B (lane 1)} 300 -640 0 0 0.3 0.3 {}
T {tails and their references} 300 -330 0 0 0.3 0.3 {}
T {estimated wire loads} 1900 -380 0 0 0.3 0.3 {}
C {ipin.sym} 100 -1000 0 0 {name=p1 lab=ap}
C {ipin.sym} 100 -970 0 0 {name=p2 lab=an}
C {ipin.sym} 100 -940 0 0 {name=p3 lab=bp}
C {ipin.sym} 100 -910 0 0 {name=p4 lab=bn}
C {ipin.sym} 100 -880 0 0 {name=p5 lab=sel}
C {opin.sym} 100 -850 0 0 {name=p6 lab=yp}
C {opin.sym} 100 -820 0 0 {name=p7 lab=yn}
C {iopin.sym} 100 -790 0 0 {name=p8 lab=vcc}
C {iopin.sym} 100 -760 0 0 {name=p9 lab=vdd}
C {iopin.sym} 100 -730 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 350 -1000 0 0 {name=rl1 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 350 -1030 0 0 {name=rl1_p lab=vcc}
C {lab_pin.sym} 350 -970 0 0 {name=rl1_m lab=sn}
C {sg13g2_pr/rppd.sym} 500 -1000 0 0 {name=rl2 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 500 -1030 0 0 {name=rl2_p lab=vcc}
C {lab_pin.sym} 500 -970 0 0 {name=rl2_m lab=sp}
C {sg13g2_pr/npn13G2.sym} 300 -820 0 0 {name=qpa1 model=npn13G2 spiceprefix=x Nx=1}
N 320 -850 320 -870 {}
C {lab_pin.sym} 320 -870 0 1 {name=qpa1_c lab=sn}
C {lab_pin.sym} 280 -820 0 0 {name=qpa1_b lab=vga}
N 320 -790 320 -770 {}
C {lab_pin.sym} 320 -770 0 1 {name=qpa1_e lab=ka1}
N 320 -820 380 -820 {}
C {lab_pin.sym} 380 -820 0 1 {name=qpa1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 -820 0 0 {name=qpa2 model=npn13G2 spiceprefix=x Nx=1}
N 470 -850 470 -870 {}
C {lab_pin.sym} 470 -870 0 1 {name=qpa2_c lab=sp}
C {lab_pin.sym} 430 -820 0 0 {name=qpa2_b lab=vga}
N 470 -790 470 -770 {}
C {lab_pin.sym} 470 -770 0 1 {name=qpa2_e lab=ka2}
N 470 -820 530 -820 {}
C {lab_pin.sym} 530 -820 0 1 {name=qpa2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -820 0 0 {name=qda1 model=npn13G2 spiceprefix=x Nx=1}
N 620 -850 620 -870 {}
C {lab_pin.sym} 620 -870 0 1 {name=qda1_c lab=vcc}
C {lab_pin.sym} 580 -820 0 0 {name=qda1_b lab=vgb}
N 620 -790 620 -770 {}
C {lab_pin.sym} 620 -770 0 1 {name=qda1_e lab=ka1}
N 620 -820 680 -820 {}
C {lab_pin.sym} 680 -820 0 1 {name=qda1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -820 0 0 {name=qda2 model=npn13G2 spiceprefix=x Nx=1}
N 770 -850 770 -870 {}
C {lab_pin.sym} 770 -870 0 1 {name=qda2_c lab=vcc}
C {lab_pin.sym} 730 -820 0 0 {name=qda2_b lab=vgb}
N 770 -790 770 -770 {}
C {lab_pin.sym} 770 -770 0 1 {name=qda2_e lab=ka2}
N 770 -820 830 -820 {}
C {lab_pin.sym} 830 -820 0 1 {name=qda2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -820 0 0 {name=qpb1 model=npn13G2 spiceprefix=x Nx=1}
N 920 -850 920 -870 {}
C {lab_pin.sym} 920 -870 0 1 {name=qpb1_c lab=sn}
C {lab_pin.sym} 880 -820 0 0 {name=qpb1_b lab=vgb}
N 920 -790 920 -770 {}
C {lab_pin.sym} 920 -770 0 1 {name=qpb1_e lab=kb1}
N 920 -820 980 -820 {}
C {lab_pin.sym} 980 -820 0 1 {name=qpb1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 -820 0 0 {name=qpb2 model=npn13G2 spiceprefix=x Nx=1}
N 1070 -850 1070 -870 {}
C {lab_pin.sym} 1070 -870 0 1 {name=qpb2_c lab=sp}
C {lab_pin.sym} 1030 -820 0 0 {name=qpb2_b lab=vgb}
N 1070 -790 1070 -770 {}
C {lab_pin.sym} 1070 -770 0 1 {name=qpb2_e lab=kb2}
N 1070 -820 1130 -820 {}
C {lab_pin.sym} 1130 -820 0 1 {name=qpb2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -820 0 0 {name=qdb1 model=npn13G2 spiceprefix=x Nx=1}
N 1220 -850 1220 -870 {}
C {lab_pin.sym} 1220 -870 0 1 {name=qdb1_c lab=vcc}
C {lab_pin.sym} 1180 -820 0 0 {name=qdb1_b lab=vga}
N 1220 -790 1220 -770 {}
C {lab_pin.sym} 1220 -770 0 1 {name=qdb1_e lab=kb1}
N 1220 -820 1280 -820 {}
C {lab_pin.sym} 1280 -820 0 1 {name=qdb1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1350 -820 0 0 {name=qdb2 model=npn13G2 spiceprefix=x Nx=1}
N 1370 -850 1370 -870 {}
C {lab_pin.sym} 1370 -870 0 1 {name=qdb2_c lab=vcc}
C {lab_pin.sym} 1330 -820 0 0 {name=qdb2_b lab=vga}
N 1370 -790 1370 -770 {}
C {lab_pin.sym} 1370 -770 0 1 {name=qdb2_e lab=kb2}
N 1370 -820 1430 -820 {}
C {lab_pin.sym} 1430 -820 0 1 {name=qdb2_s lab=vss}
C {sg13g2_pr/rppd.sym} 1550 -1000 0 0 {name=rta w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1550 -1030 0 0 {name=rta_p lab=vcc}
C {lab_pin.sym} 1550 -970 0 0 {name=rta_m lab=vga}
C {sg13g2_pr/rppd.sym} 1550 -880 0 0 {name=rba w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1550 -910 0 0 {name=rba_p lab=vga}
C {lab_pin.sym} 1550 -850 0 0 {name=rba_m lab=vss}
C {sg13g2_pr/rppd.sym} 1650 -880 0 0 {name=rsa w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1650 -910 0 0 {name=rsa_p lab=vga}
C {lab_pin.sym} 1650 -850 0 0 {name=rsa_m lab=ma}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 -740 0 0 {name=ka w=2e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=x}
N 1650 -770 1650 -790 {}
C {lab_pin.sym} 1650 -790 0 1 {name=ka_d lab=ma}
C {lab_pin.sym} 1610 -740 0 0 {name=ka_g lab=sel}
N 1650 -710 1650 -690 {}
C {lab_pin.sym} 1650 -690 0 1 {name=ka_s lab=vss}
N 1650 -740 1710 -740 {}
C {lab_pin.sym} 1710 -740 0 1 {name=ka_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -940 0 0 {name=cga model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1760 -970 0 0 {name=cga_p lab=vga}
C {lab_pin.sym} 1760 -910 0 0 {name=cga_m lab=vss}
C {sg13g2_pr/rppd.sym} 1550 -600 0 0 {name=rtb w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1550 -630 0 0 {name=rtb_p lab=vcc}
C {lab_pin.sym} 1550 -570 0 0 {name=rtb_m lab=vgb}
C {sg13g2_pr/rppd.sym} 1550 -480 0 0 {name=rbb w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1550 -510 0 0 {name=rbb_p lab=vgb}
C {lab_pin.sym} 1550 -450 0 0 {name=rbb_m lab=vss}
C {sg13g2_pr/rppd.sym} 1650 -480 0 0 {name=rsb w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1650 -510 0 0 {name=rsb_p lab=vgb}
C {lab_pin.sym} 1650 -450 0 0 {name=rsb_m lab=mb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 -340 0 0 {name=kb w=2e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=x}
N 1650 -370 1650 -390 {}
C {lab_pin.sym} 1650 -390 0 1 {name=kb_d lab=mb}
C {lab_pin.sym} 1610 -340 0 0 {name=kb_g lab=selb}
N 1650 -310 1650 -290 {}
C {lab_pin.sym} 1650 -290 0 1 {name=kb_s lab=vss}
N 1650 -340 1710 -340 {}
C {lab_pin.sym} 1710 -340 0 1 {name=kb_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -540 0 0 {name=cgb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1760 -570 0 0 {name=cgb_p lab=vgb}
C {lab_pin.sym} 1760 -510 0 0 {name=cgb_m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 -200 0 0 {name=ip w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1650 -230 1650 -250 {}
C {lab_pin.sym} 1650 -250 0 1 {name=ip_s lab=vdd}
C {lab_pin.sym} 1610 -200 0 0 {name=ip_g lab=sel}
N 1650 -170 1650 -150 {}
C {lab_pin.sym} 1650 -150 0 1 {name=ip_d lab=selb}
N 1650 -200 1710 -200 {}
C {lab_pin.sym} 1710 -200 0 1 {name=ip_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 -60 0 0 {name=in w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1650 -90 1650 -110 {}
C {lab_pin.sym} 1650 -110 0 1 {name=in_d lab=selb}
C {lab_pin.sym} 1610 -60 0 0 {name=in_g lab=sel}
N 1650 -30 1650 -10 {}
C {lab_pin.sym} 1650 -10 0 1 {name=in_s lab=vss}
N 1650 -60 1710 -60 {}
C {lab_pin.sym} 1710 -60 0 1 {name=in_b lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -1300 0 0 {name=qf1 model=npn13G2 spiceprefix=x Nx=1}
N 320 -1330 320 -1350 {}
C {lab_pin.sym} 320 -1350 0 1 {name=qf1_c lab=vcc}
C {lab_pin.sym} 280 -1300 0 0 {name=qf1_b lab=sp}
N 320 -1270 320 -1250 {}
C {lab_pin.sym} 320 -1250 0 1 {name=qf1_e lab=yp}
N 320 -1300 380 -1300 {}
C {lab_pin.sym} 380 -1300 0 1 {name=qf1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -1300 0 0 {name=qf2 model=npn13G2 spiceprefix=x Nx=1}
N 520 -1330 520 -1350 {}
C {lab_pin.sym} 520 -1350 0 1 {name=qf2_c lab=vcc}
C {lab_pin.sym} 480 -1300 0 0 {name=qf2_b lab=sn}
N 520 -1270 520 -1250 {}
C {lab_pin.sym} 520 -1250 0 1 {name=qf2_e lab=yn}
N 520 -1300 580 -1300 {}
C {lab_pin.sym} 580 -1300 0 1 {name=qf2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -1300 0 0 {name=qs1 model=npn13G2 spiceprefix=x Nx=1}
N 720 -1330 720 -1350 {}
C {lab_pin.sym} 720 -1350 0 1 {name=qs1_c lab=yp}
C {lab_pin.sym} 680 -1300 0 0 {name=qs1_b lab=nbo}
N 720 -1270 720 -1250 {}
C {lab_pin.sym} 720 -1250 0 1 {name=qs1_e lab=es1}
N 720 -1300 780 -1300 {}
C {lab_pin.sym} 780 -1300 0 1 {name=qs1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -1300 0 0 {name=qs2 model=npn13G2 spiceprefix=x Nx=1}
N 920 -1330 920 -1350 {}
C {lab_pin.sym} 920 -1350 0 1 {name=qs2_c lab=yn}
C {lab_pin.sym} 880 -1300 0 0 {name=qs2_b lab=nbo}
N 920 -1270 920 -1250 {}
C {lab_pin.sym} 920 -1250 0 1 {name=qs2_e lab=es2}
N 920 -1300 980 -1300 {}
C {lab_pin.sym} 980 -1300 0 1 {name=qs2_s lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -1300 0 0 {name=rs1 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1100 -1330 0 0 {name=rs1_p lab=es1}
C {lab_pin.sym} 1100 -1270 0 0 {name=rs1_m lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -1300 0 0 {name=rs2 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1200 -1330 0 0 {name=rs2_p lab=es2}
C {lab_pin.sym} 1200 -1270 0 0 {name=rs2_m lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -1300 0 0 {name=ro w=0.5e-6 l=12.8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1300 -1330 0 0 {name=ro_p lab=vcc}
C {lab_pin.sym} 1300 -1270 0 0 {name=ro_m lab=nbo}
C {sg13g2_pr/npn13G2.sym} 1450 -1300 0 0 {name=qo model=npn13G2 spiceprefix=x Nx=1}
N 1470 -1330 1470 -1350 {}
C {lab_pin.sym} 1470 -1350 0 1 {name=qo_c lab=nbo}
C {lab_pin.sym} 1430 -1300 0 0 {name=qo_b lab=nbo}
N 1470 -1270 1470 -1250 {}
C {lab_pin.sym} 1470 -1250 0 1 {name=qo_e lab=eo}
N 1470 -1300 1530 -1300 {}
C {lab_pin.sym} 1530 -1300 0 1 {name=qo_s lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -1300 0 0 {name=reo w=0.5e-6 l=3.1e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1600 -1330 0 0 {name=reo_p lab=eo}
C {lab_pin.sym} 1600 -1270 0 0 {name=reo_m lab=vss}
C {sg13g2_pr/npn13G2.sym} 350 -560 0 0 {name=qa1 model=npn13G2 spiceprefix=x Nx=1}
N 370 -590 370 -610 {}
C {lab_pin.sym} 370 -610 0 1 {name=qa1_c lab=ka1}
C {lab_pin.sym} 330 -560 0 0 {name=qa1_b lab=ap}
N 370 -530 370 -510 {}
C {lab_pin.sym} 370 -510 0 1 {name=qa1_e lab=ea}
N 370 -560 430 -560 {}
C {lab_pin.sym} 430 -560 0 1 {name=qa1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 550 -560 0 0 {name=qa2 model=npn13G2 spiceprefix=x Nx=1}
N 570 -590 570 -610 {}
C {lab_pin.sym} 570 -610 0 1 {name=qa2_c lab=ka2}
C {lab_pin.sym} 530 -560 0 0 {name=qa2_b lab=an}
N 570 -530 570 -510 {}
C {lab_pin.sym} 570 -510 0 1 {name=qa2_e lab=ea}
N 570 -560 630 -560 {}
C {lab_pin.sym} 630 -560 0 1 {name=qa2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -560 0 0 {name=qb1 model=npn13G2 spiceprefix=x Nx=1}
N 770 -590 770 -610 {}
C {lab_pin.sym} 770 -610 0 1 {name=qb1_c lab=kb1}
C {lab_pin.sym} 730 -560 0 0 {name=qb1_b lab=bp}
N 770 -530 770 -510 {}
C {lab_pin.sym} 770 -510 0 1 {name=qb1_e lab=eb}
N 770 -560 830 -560 {}
C {lab_pin.sym} 830 -560 0 1 {name=qb1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 950 -560 0 0 {name=qb2 model=npn13G2 spiceprefix=x Nx=1}
N 970 -590 970 -610 {}
C {lab_pin.sym} 970 -610 0 1 {name=qb2_c lab=kb2}
C {lab_pin.sym} 930 -560 0 0 {name=qb2_b lab=bn}
N 970 -530 970 -510 {}
C {lab_pin.sym} 970 -510 0 1 {name=qb2_e lab=eb}
N 970 -560 1030 -560 {}
C {lab_pin.sym} 1030 -560 0 1 {name=qb2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 350 -250 0 0 {name=qta model=npn13G2 spiceprefix=x Nx=1 m=8 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 370 -280 370 -300 {}
C {lab_pin.sym} 370 -300 0 1 {name=qta_c lab=ea}
C {lab_pin.sym} 330 -250 0 0 {name=qta_b lab=nba}
N 370 -220 370 -200 {}
C {lab_pin.sym} 370 -200 0 1 {name=qta_e lab=vss}
N 370 -250 430 -250 {}
C {lab_pin.sym} 430 -250 0 1 {name=qta_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -250 0 0 {name=qtb model=npn13G2 spiceprefix=x Nx=1 m=8 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 770 -280 770 -300 {}
C {lab_pin.sym} 770 -300 0 1 {name=qtb_c lab=eb}
C {lab_pin.sym} 730 -250 0 0 {name=qtb_b lab=nbb}
N 770 -220 770 -200 {}
C {lab_pin.sym} 770 -200 0 1 {name=qtb_e lab=vss}
N 770 -250 830 -250 {}
C {lab_pin.sym} 830 -250 0 1 {name=qtb_s lab=vss}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=rra w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 520 -430 0 0 {name=rra_p lab=vcc}
C {lab_pin.sym} 520 -370 0 0 {name=rra_m lab=nba}
C {sg13g2_pr/npn13G2.sym} 520 -250 0 0 {name=qra model=npn13G2 spiceprefix=x Nx=1}
N 540 -280 540 -300 {}
C {lab_pin.sym} 540 -300 0 1 {name=qra_c lab=nba}
C {lab_pin.sym} 500 -250 0 0 {name=qra_b lab=nba}
N 540 -220 540 -200 {}
C {lab_pin.sym} 540 -200 0 1 {name=qra_e lab=vss}
N 540 -250 600 -250 {}
C {lab_pin.sym} 600 -250 0 1 {name=qra_s lab=vss}
C {sg13g2_pr/rppd.sym} 920 -400 0 0 {name=rrb w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 920 -430 0 0 {name=rrb_p lab=vcc}
C {lab_pin.sym} 920 -370 0 0 {name=rrb_m lab=nbb}
C {sg13g2_pr/npn13G2.sym} 920 -250 0 0 {name=qrb model=npn13G2 spiceprefix=x Nx=1}
N 940 -280 940 -300 {}
C {lab_pin.sym} 940 -300 0 1 {name=qrb_c lab=nbb}
C {lab_pin.sym} 900 -250 0 0 {name=qrb_b lab=nbb}
N 940 -220 940 -200 {}
C {lab_pin.sym} 940 -200 0 1 {name=qrb_e lab=vss}
N 940 -250 1000 -250 {}
C {lab_pin.sym} 1000 -250 0 1 {name=qrb_s lab=vss}
C {capa.sym} 1900 -300 0 0 {name=Cwka1 m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 1900 -330 0 0 {name=Cwka1_p lab=ka1}
C {lab_pin.sym} 1900 -270 0 0 {name=Cwka1_m lab=vss}
C {capa.sym} 2000 -300 0 0 {name=Cwka2 m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2000 -330 0 0 {name=Cwka2_p lab=ka2}
C {lab_pin.sym} 2000 -270 0 0 {name=Cwka2_m lab=vss}
C {capa.sym} 2100 -300 0 0 {name=Cwkb1 m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2100 -330 0 0 {name=Cwkb1_p lab=kb1}
C {lab_pin.sym} 2100 -270 0 0 {name=Cwkb1_m lab=vss}
C {capa.sym} 2200 -300 0 0 {name=Cwkb2 m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2200 -330 0 0 {name=Cwkb2_p lab=kb2}
C {lab_pin.sym} 2200 -270 0 0 {name=Cwkb2_m lab=vss}
C {capa.sym} 2300 -300 0 0 {name=Cwsn m=1 value=\{3e-15*cap_cpara\}}
C {lab_pin.sym} 2300 -330 0 0 {name=Cwsn_p lab=sn}
C {lab_pin.sym} 2300 -270 0 0 {name=Cwsn_m lab=vss}
C {capa.sym} 2400 -300 0 0 {name=Cwsp m=1 value=\{3e-15*cap_cpara\}}
C {lab_pin.sym} 2400 -330 0 0 {name=Cwsp_p lab=sp}
C {lab_pin.sym} 2400 -270 0 0 {name=Cwsp_m lab=vss}
C {capa.sym} 2500 -300 0 0 {name=Cwyp m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2500 -330 0 0 {name=Cwyp_p lab=yp}
C {lab_pin.sym} 2500 -270 0 0 {name=Cwyp_m lab=vss}
C {capa.sym} 2600 -300 0 0 {name=Cwyn m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2600 -330 0 0 {name=Cwyn_p lab=yn}
C {lab_pin.sym} 2600 -270 0 0 {name=Cwyn_m lab=vss}
C {capa.sym} 2700 -300 0 0 {name=Cwea m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2700 -330 0 0 {name=Cwea_p lab=ea}
C {lab_pin.sym} 2700 -270 0 0 {name=Cwea_m lab=vss}
C {capa.sym} 2800 -300 0 0 {name=Cweb m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 2800 -330 0 0 {name=Cweb_p lab=eb}
C {lab_pin.sym} 2800 -270 0 0 {name=Cweb_m lab=vss}
C {capa.sym} 2900 -300 0 0 {name=Cwnba m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 2900 -330 0 0 {name=Cwnba_p lab=nba}
C {lab_pin.sym} 2900 -270 0 0 {name=Cwnba_m lab=vss}
C {capa.sym} 3000 -300 0 0 {name=Cwnbb m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 3000 -330 0 0 {name=Cwnbb_p lab=nbb}
C {lab_pin.sym} 3000 -270 0 0 {name=Cwnbb_m lab=vss}
C {capa.sym} 3100 -300 0 0 {name=Cwnbo m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 3100 -330 0 0 {name=Cwnbo_p lab=nbo}
C {lab_pin.sym} 3100 -270 0 0 {name=Cwnbo_m lab=vss}
C {capa.sym} 3200 -300 0 0 {name=Cwvga m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 3200 -330 0 0 {name=Cwvga_p lab=vga}
C {lab_pin.sym} 3200 -270 0 0 {name=Cwvga_m lab=vss}
C {capa.sym} 3300 -300 0 0 {name=Cwvgb m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 3300 -330 0 0 {name=Cwvgb_p lab=vgb}
C {lab_pin.sym} 3300 -270 0 0 {name=Cwvgb_m lab=vss}
C {capa.sym} 3400 -300 0 0 {name=Cwselb m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 3400 -330 0 0 {name=Cwselb_p lab=selb}
C {lab_pin.sym} 3400 -270 0 0 {name=Cwselb_m lab=vss}
