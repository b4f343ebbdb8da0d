v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_xor: HBT Gilbert-cell XOR, y = a xor b.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/cml_xor.spice)
puts the prefix x in front of each kit device and subcircuit (qa1 here is xqa1 there).

Topology: the b input goes through two emitter followers (qf1, qf2) that shift it down one
Vbe, onto a lower pair (qb1, qb2); an upper quad (qa1..qa4) driven by a steers each lower
collector current to one output or the other; rppd loads to vcc. The tail and the two follower
currents are npn mirrors from one reference branch in the cell: rppd from vcc into a
diode-connected npn (qref). No bias port, no ideal source.

Ports: ap an bp bn yp yn vcc vss
  ap/an, bp/bn  inputs, both level D (high = vcc, 0.3 V swing, common mode vcc - 0.15 V)
  yp/yn         output, level D, from the collectors
  yp - yn > 0 when exactly one of a, b is high.

Levels at tt (vcc 2.5 V): followed b at vcc - 0.15 - Vbe (about 1.5 V common mode, level C);
lower-pair collectors at vcc - Vbe (about 1.65 V), so their Vbc is at most about 0; tail at
about 0.8 V, mirror base about 0.81 V. Largest Vce: followers, about 1.0 V; upper quad, at
most about 0.85 V; upper quad Vbc at most the swing, 0.3 V. The follower sinks' collectors sit
below the followed b through an rppd (rfs, about 3 kohm, 0.33 V at 0.11 mA): without it the
sinks' Vce reached 1.84 V at the fast corner (followed b high near vcc - Vbe = 1.8 V), over the
kit's 1.6 V; with it, at most about 1.45 V. The resistor is in series with a current source,
so it does not load the followed node.

Sizes:
  tail 0.43 mA (qtail Nx=1 m=8 on the Nx=1 reference of 0.054 mA): the same current and loads as
    cml_latch, for the same fanout (about 45 fF on each output) at 5 GHz.
  followers 0.11 mA each (qfs1, qfs2 Nx=1 m=2): each drives one base of the lower pair, about
    10 fF with wire; 0.1 mA keeps the follower's slew (I/C = 10 mV/ps) well above the input's
    0.3 V in 25 ps.
  rload: rppd w=1 u l=2.5 u, about 710 ohm: 0.30 V single-ended swing at 0.43 mA.
  rref: rppd w=0.5 u l=62 u, about 32 kohm: (vcc - Vbe) / 32 k = 0.054 mA.
  rfs: rppd w=0.5 u l=5.6 u, about 3 kohm: the sinks' Vce drop (see Levels).
  devices npn13G2 Nx=1 in the signal path: fT near 300 GHz at 0.4 mA.
  wire: none on this sheet; the drawn cell's extraction (layout/cml_xor.tcl, signoff extract)
    gives it: yp 2.98, yn 3.06, bsp and bsn 2.75, m1 3.54, m2 3.53, tail 12.3 fF, each net in all
    (the npn13G2 cells' own terminal metal included: about 0.55 fF a collector or base, 1 fF an
    emitter), against the former estimates of 2 fF on each output and each followed b net and
    3 fF on m1, m2. The cml_xor bench with the extracted cell (tt / slow / fast): a to y
    11.6 / 9.6 / 12.3 ps, b to y 21.3 / 28.9 / 17.1 ps, 50 ps pulses 0.14 / 0.11 / 0.19 V.

Figures (cml_xor bench, schematic; tt / slow / fast), both inputs toggling at 5 GHz, b 50 ps
after a, into the latch's fanout: a to y 11 / 9 / 12 ps, b to y 22 / 30 / 18 ps, static swing
0.31 / 0.28 / 0.33 V, 50 ps output pulses reach 0.14 / 0.11 / 0.19 V; 0.71 mA and 1.77 mW at tt.

Changes (ports and levels unchanged since the first cut): mirror Nx=4 on 0.10 mA became Nx=8
on 0.054 mA; loads l=2.6 u to 2.5 u; the follower sinks got their collector rppd (Vce limit).} 1600 -1000 0 0 0.25 0.25 {}
T {b shifted down one Vbe} 60 -820 0 0 0.3 0.3 {}
T {loads} 780 -1000 0 0 0.3 0.3 {}
T {upper quad on a: b high gives y = not a, b low gives y = a} 500 -800 0 0 0.3 0.3 {}
T {lower pair on b} 780 -590 0 0 0.3 0.3 {}
T {tail mirror and its reference} 860 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -900 0 0 {name=p1 lab=ap}
C {ipin.sym} -200 -870 0 0 {name=p2 lab=an}
C {ipin.sym} -200 -840 0 0 {name=p3 lab=bp}
C {ipin.sym} -200 -810 0 0 {name=p4 lab=bn}
C {opin.sym} -200 -760 0 0 {name=p5 lab=yp}
C {opin.sym} -200 -730 0 0 {name=p6 lab=yn}
C {iopin.sym} -200 -680 0 0 {name=p7 lab=vcc}
C {iopin.sym} -200 -650 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -900 0 0 {name=rl1 w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 700 -930 0 0 {name=rl1_p lab=vcc}
C {lab_pin.sym} 700 -870 0 0 {name=rl1_m lab=yp}
C {sg13g2_pr/rppd.sym} 1000 -900 0 0 {name=rl2 w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1000 -930 0 0 {name=rl2_p lab=vcc}
C {lab_pin.sym} 1000 -870 0 0 {name=rl2_m lab=yn}
C {sg13g2_pr/npn13G2.sym} 100 -700 0 0 {name=qf1 model=npn13G2 spiceprefix=x Nx=1}
N 120 -730 120 -750 {}
C {lab_pin.sym} 120 -750 0 1 {name=qf1_c lab=vcc}
C {lab_pin.sym} 80 -700 0 0 {name=qf1_b lab=bp}
N 120 -670 120 -650 {}
C {lab_pin.sym} 120 -650 0 1 {name=qf1_e lab=bsp}
N 120 -700 180 -700 {}
C {lab_pin.sym} 180 -700 0 1 {name=qf1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -700 0 0 {name=qf2 model=npn13G2 spiceprefix=x Nx=1}
N 320 -730 320 -750 {}
C {lab_pin.sym} 320 -750 0 1 {name=qf2_c lab=vcc}
C {lab_pin.sym} 280 -700 0 0 {name=qf2_b lab=bn}
N 320 -670 320 -650 {}
C {lab_pin.sym} 320 -650 0 1 {name=qf2_e lab=bsn}
N 320 -700 380 -700 {}
C {lab_pin.sym} 380 -700 0 1 {name=qf2_s lab=vss}
C {sg13g2_pr/rppd.sym} 120 -540 0 0 {name=rfs1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 120 -570 0 0 {name=rfs1_p lab=bsp}
C {lab_pin.sym} 120 -510 0 0 {name=rfs1_m lab=fs1}
C {sg13g2_pr/rppd.sym} 320 -540 0 0 {name=rfs2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 320 -570 0 0 {name=rfs2_p lab=bsn}
C {lab_pin.sym} 320 -510 0 0 {name=rfs2_m lab=fs2}
C {sg13g2_pr/npn13G2.sym} 100 -380 0 0 {name=qfs1 model=npn13G2 spiceprefix=x Nx=1 m=2 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 120 -410 120 -430 {}
C {lab_pin.sym} 120 -430 0 1 {name=qfs1_c lab=fs1}
C {lab_pin.sym} 80 -380 0 0 {name=qfs1_b lab=nbias}
N 120 -350 120 -330 {}
C {lab_pin.sym} 120 -330 0 1 {name=qfs1_e lab=vss}
N 120 -380 180 -380 {}
C {lab_pin.sym} 180 -380 0 1 {name=qfs1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -380 0 0 {name=qfs2 model=npn13G2 spiceprefix=x Nx=1 m=2 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 320 -410 320 -430 {}
C {lab_pin.sym} 320 -430 0 1 {name=qfs2_c lab=fs2}
C {lab_pin.sym} 280 -380 0 0 {name=qfs2_b lab=nbias}
N 320 -350 320 -330 {}
C {lab_pin.sym} 320 -330 0 1 {name=qfs2_e lab=vss}
N 320 -380 380 -380 {}
C {lab_pin.sym} 380 -380 0 1 {name=qfs2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -700 0 0 {name=qa1 model=npn13G2 spiceprefix=x Nx=1}
N 520 -730 520 -750 {}
C {lab_pin.sym} 520 -750 0 1 {name=qa1_c lab=yp}
C {lab_pin.sym} 480 -700 0 0 {name=qa1_b lab=ap}
N 520 -670 520 -650 {}
C {lab_pin.sym} 520 -650 0 1 {name=qa1_e lab=m1}
N 520 -700 580 -700 {}
C {lab_pin.sym} 580 -700 0 1 {name=qa1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -700 0 0 {name=qa2 model=npn13G2 spiceprefix=x Nx=1}
N 770 -730 770 -750 {}
C {lab_pin.sym} 770 -750 0 1 {name=qa2_c lab=yn}
C {lab_pin.sym} 730 -700 0 0 {name=qa2_b lab=an}
N 770 -670 770 -650 {}
C {lab_pin.sym} 770 -650 0 1 {name=qa2_e lab=m1}
N 770 -700 830 -700 {}
C {lab_pin.sym} 830 -700 0 1 {name=qa2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -700 0 0 {name=qa3 model=npn13G2 spiceprefix=x Nx=1}
N 1020 -730 1020 -750 {}
C {lab_pin.sym} 1020 -750 0 1 {name=qa3_c lab=yn}
C {lab_pin.sym} 980 -700 0 0 {name=qa3_b lab=ap}
N 1020 -670 1020 -650 {}
C {lab_pin.sym} 1020 -650 0 1 {name=qa3_e lab=m2}
N 1020 -700 1080 -700 {}
C {lab_pin.sym} 1080 -700 0 1 {name=qa3_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 -700 0 0 {name=qa4 model=npn13G2 spiceprefix=x Nx=1}
N 1270 -730 1270 -750 {}
C {lab_pin.sym} 1270 -750 0 1 {name=qa4_c lab=yp}
C {lab_pin.sym} 1230 -700 0 0 {name=qa4_b lab=an}
N 1270 -670 1270 -650 {}
C {lab_pin.sym} 1270 -650 0 1 {name=qa4_e lab=m2}
N 1270 -700 1330 -700 {}
C {lab_pin.sym} 1330 -700 0 1 {name=qa4_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 -500 0 0 {name=qb1 model=npn13G2 spiceprefix=x Nx=1}
N 640 -530 640 -550 {}
C {lab_pin.sym} 640 -550 0 1 {name=qb1_c lab=m1}
C {lab_pin.sym} 600 -500 0 0 {name=qb1_b lab=bsp}
N 640 -470 640 -450 {}
C {lab_pin.sym} 640 -450 0 1 {name=qb1_e lab=tail}
N 640 -500 700 -500 {}
C {lab_pin.sym} 700 -500 0 1 {name=qb1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 -500 0 0 {name=qb2 model=npn13G2 spiceprefix=x Nx=1}
N 1140 -530 1140 -550 {}
C {lab_pin.sym} 1140 -550 0 1 {name=qb2_c lab=m2}
C {lab_pin.sym} 1100 -500 0 0 {name=qb2_b lab=bsn}
N 1140 -470 1140 -450 {}
C {lab_pin.sym} 1140 -450 0 1 {name=qb2_e lab=tail}
N 1140 -500 1200 -500 {}
C {lab_pin.sym} 1200 -500 0 1 {name=qb2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 870 -300 0 0 {name=qtail model=npn13G2 spiceprefix=x Nx=1 m=8 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 890 -330 890 -350 {}
C {lab_pin.sym} 890 -350 0 1 {name=qtail_c lab=tail}
C {lab_pin.sym} 850 -300 0 0 {name=qtail_b lab=nbias}
N 890 -270 890 -250 {}
C {lab_pin.sym} 890 -250 0 1 {name=qtail_e lab=vss}
N 890 -300 950 -300 {}
C {lab_pin.sym} 950 -300 0 1 {name=qtail_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1150 -300 0 0 {name=qref model=npn13G2 spiceprefix=x Nx=1}
N 1170 -330 1170 -350 {}
C {lab_pin.sym} 1170 -350 0 1 {name=qref_c lab=nbias}
C {lab_pin.sym} 1130 -300 0 0 {name=qref_b lab=nbias}
N 1170 -270 1170 -250 {}
C {lab_pin.sym} 1170 -250 0 1 {name=qref_e lab=vss}
N 1170 -300 1230 -300 {}
C {lab_pin.sym} 1230 -300 0 1 {name=qref_s lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -420 0 0 {name=rref w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1400 -450 0 0 {name=rref_p lab=vcc}
C {lab_pin.sym} 1400 -390 0 0 {name=rref_m lab=nbias}
