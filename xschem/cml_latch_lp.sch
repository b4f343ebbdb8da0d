v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_lp: HBT CML D latch for 1.25 GHz (and 2.5 GHz in demux14's first stage), transparent while ckp is high (ckp > ckn).
A third of cml_latch's tail at the same swing: cml_latch's topology, ports and levels, loads and reference
three times as long.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/cml_latch_lp.spice)
puts the prefix x in front of each kit device and subcircuit (qc1 here is xqc1 there).

Topology (as cml_latch): a tracking pair (qt1, qt2) and a cross-coupled pair (qx1, qx2) share one tail; a
clock pair (qc1 on ckp, qc2 on ckn) below them steers the tail into one or the other; rppd loads to vcc;
the tail is an npn mirror (qtail) from a reference branch inside the cell: an rppd from vcc into a
diode-connected npn (qref). No bias port, no ideal source.

Ports: dp dn ckp ckn qp qn vcc vss (cml_latch's, in its order)
  dp/dn  data in, level D (high = vcc, 0.3 V single-ended swing, common mode vcc - 0.15 V)
  ckp/ckn clock in, level C (level D shifted down one emitter follower, common mode near 1.45 V)
  qp/qn  data out, level D, taken straight from the collectors (no follower)
  qp follows dp while ckp is high and holds the last value while ckp is low.

Where it is used: all fifteen latches of demux14 (the ten on the 1.25 GHz k2 carrying 1.25 Gb/s, the five
on the 2.5 GHz ck taking 5 Gb/s in); not in the 5 GHz latches (hogge_pd, div2, div40), which keep cml_latch.

Levels and headroom at tt (vcc 2.5 V): as cml_latch's (the same swing); each Vbe about 28 mV lower at a
third of the current (26 mV x ln 3), so the tail node sits about 30 mV higher. Largest Vce 1.28 V, largest
Vbc 0.34 V (fast 1.29 V and 0.36 V; transients included), under the kit's 1.6 V and +0.4 V.

Sizes:
  tail 0.147 mA at tt (a third of cml_latch's 0.43 mA): at 1.25 GHz a latch has 400 ps a phase, and in
    demux14 its input settles about 200 ps before the sampling edge (demux14 bench: s2m setup 195 ps at
    tt, 176 ps at slow), so it may take several times cml_latch's 29 ps to follow a new bit. Its heaviest
    load in demux14 (an output: one cml2cmos and 20 fF of wire, or a next latch and 2 fF) is about 50 fF
    with its own collectors; 2.1 kohm x 50 fF = 105 ps, which settles within a phase (cml_latch_lp bench:
    66 ps from data to output with 200 ps of set-up at tt, 81 ps at slow). Set by the mirror: qtail Nx=1
    m=8 (eight units, as cml_latch), qref Nx=1, so the reference carries an eighth of the tail (0.018 mA).
  rload: rppd w=1 u l=8 u, about 2.13 kohm (3.0 times cml_latch's 712 ohm): 0.147 mA x 2.13 kohm = 0.31 V
    single-ended swing, what the next latch and cml2cmos take (level D).
  rref: rppd w=0.5 u l=186 u, about 95 kohm (three times cml_latch's 62 u): (vcc - Vbe) / 95 k = 0.018 mA.
    Loads and reference are the same rppd, so the swing follows (vcc - Vbe) x rload / rref and not the
    sheet resistance (0.30 V at slow, 0.34 V at fast).
  switching devices npn13G2 Nx=1, the kit's smallest (cml_latch's); at 0.15 mA well below peak fT, which
    1.25 GHz does not need.
  wire (estimates; not drawn): qp, qn 3 fF each, et 7 fF, ex 6 fF, tail 13 fF: the drawn cml_latch's
    extraction (qp 2.81, qn 2.72, et 6.6, ex 5.2, tail 12.3 fF) rounded up, the same devices in the same
    places with longer loads.

Figures (cml_latch_lp bench at 1.25 GHz, schematic with the wire estimates; tt / slow / fast): clock to
output 74.5 / 100.4 / 56.8 ps, data to output 65.8 / 80.9 / 55.0 ps with 200 ps of set-up, settled swing
0.318 / 0.299 / 0.339 V, every sampled bit right (42 of 42); tail 0.147 / 0.126 / 0.174 mA, cell 0.165 /
0.142 / 0.196 mA (cml_latch 0.487 / 0.417 / 0.579 mA, its bench) and 0.41 mW at tt.
In demux14 (demux14 bench, schematic, tt / slow / fast): the block 2.48 / 2.13 / 2.94 mA with fifteen of them,
against 7.29 / 6.22 / 8.67 mA with fifteen cml_latch; every bit right; the first-stage masters, at 5 Gb/s,
follow their input 29 / 39 / 23 ps after it crosses (dmx14_s1m_track_ps 70.5 / 60.7 / 76.8 ps of the bench's
100 ps set-up).} 1600 -900 0 0 0.25 0.25 {}
T {loads} 330 -800 0 0 0.3 0.3 {}
T {tracking pair                      cross-coupled pair} 280 -620 0 0 0.3 0.3 {}
T {clock pair} 600 -380 0 0 0.3 0.3 {}
T {tail mirror and its reference} 680 -200 0 0 0.3 0.3 {}
C {ipin.sym} 100 -800 0 0 {name=p1 lab=dp}
C {ipin.sym} 100 -770 0 0 {name=p2 lab=dn}
C {ipin.sym} 100 -740 0 0 {name=p3 lab=ckp}
C {ipin.sym} 100 -710 0 0 {name=p4 lab=ckn}
C {opin.sym} 100 -660 0 0 {name=p5 lab=qp}
C {opin.sym} 100 -630 0 0 {name=p6 lab=qn}
C {iopin.sym} 100 -580 0 0 {name=p7 lab=vcc}
C {iopin.sym} 100 -550 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -720 0 0 {name=rl1 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 400 -750 0 0 {name=rl1_p lab=vcc}
C {lab_pin.sym} 400 -690 0 0 {name=rl1_m lab=qp}
C {sg13g2_pr/rppd.sym} 700 -720 0 0 {name=rl2 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 700 -750 0 0 {name=rl2_p lab=vcc}
C {lab_pin.sym} 700 -690 0 0 {name=rl2_m lab=qn}
C {sg13g2_pr/npn13G2.sym} 300 -500 0 0 {name=qt1 model=npn13G2 spiceprefix=x Nx=1}
N 320 -530 320 -550 {}
C {lab_pin.sym} 320 -550 0 1 {name=qt1_c lab=qn}
C {lab_pin.sym} 280 -500 0 0 {name=qt1_b lab=dp}
N 320 -470 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=qt1_e lab=et}
N 320 -500 380 -500 {}
C {lab_pin.sym} 380 -500 0 1 {name=qt1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 550 -500 0 0 {name=qt2 model=npn13G2 spiceprefix=x Nx=1}
N 570 -530 570 -550 {}
C {lab_pin.sym} 570 -550 0 1 {name=qt2_c lab=qp}
C {lab_pin.sym} 530 -500 0 0 {name=qt2_b lab=dn}
N 570 -470 570 -450 {}
C {lab_pin.sym} 570 -450 0 1 {name=qt2_e lab=et}
N 570 -500 630 -500 {}
C {lab_pin.sym} 630 -500 0 1 {name=qt2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=qx1 model=npn13G2 spiceprefix=x Nx=1}
N 820 -530 820 -550 {}
C {lab_pin.sym} 820 -550 0 1 {name=qx1_c lab=qn}
C {lab_pin.sym} 780 -500 0 0 {name=qx1_b lab=qp}
N 820 -470 820 -450 {}
C {lab_pin.sym} 820 -450 0 1 {name=qx1_e lab=ex}
N 820 -500 880 -500 {}
C {lab_pin.sym} 880 -500 0 1 {name=qx1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 -500 0 0 {name=qx2 model=npn13G2 spiceprefix=x Nx=1}
N 1070 -530 1070 -550 {}
C {lab_pin.sym} 1070 -550 0 1 {name=qx2_c lab=qp}
C {lab_pin.sym} 1030 -500 0 0 {name=qx2_b lab=qn}
N 1070 -470 1070 -450 {}
C {lab_pin.sym} 1070 -450 0 1 {name=qx2_e lab=ex}
N 1070 -500 1130 -500 {}
C {lab_pin.sym} 1130 -500 0 1 {name=qx2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 430 -300 0 0 {name=qc1 model=npn13G2 spiceprefix=x Nx=1}
N 450 -330 450 -350 {}
C {lab_pin.sym} 450 -350 0 1 {name=qc1_c lab=et}
C {lab_pin.sym} 410 -300 0 0 {name=qc1_b lab=ckp}
N 450 -270 450 -250 {}
C {lab_pin.sym} 450 -250 0 1 {name=qc1_e lab=tail}
N 450 -300 510 -300 {}
C {lab_pin.sym} 510 -300 0 1 {name=qc1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 930 -300 0 0 {name=qc2 model=npn13G2 spiceprefix=x Nx=1}
N 950 -330 950 -350 {}
C {lab_pin.sym} 950 -350 0 1 {name=qc2_c lab=ex}
C {lab_pin.sym} 910 -300 0 0 {name=qc2_b lab=ckn}
N 950 -270 950 -250 {}
C {lab_pin.sym} 950 -250 0 1 {name=qc2_e lab=tail}
N 950 -300 1010 -300 {}
C {lab_pin.sym} 1010 -300 0 1 {name=qc2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -100 0 0 {name=qtail model=npn13G2 spiceprefix=x Nx=1 m=8 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 700 -130 700 -150 {}
C {lab_pin.sym} 700 -150 0 1 {name=qtail_c lab=tail}
C {lab_pin.sym} 660 -100 0 0 {name=qtail_b lab=nbias}
N 700 -70 700 -50 {}
C {lab_pin.sym} 700 -50 0 1 {name=qtail_e lab=vss}
N 700 -100 760 -100 {}
C {lab_pin.sym} 760 -100 0 1 {name=qtail_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 950 -100 0 0 {name=qref model=npn13G2 spiceprefix=x Nx=1}
N 970 -130 970 -150 {}
C {lab_pin.sym} 970 -150 0 1 {name=qref_c lab=nbias}
C {lab_pin.sym} 930 -100 0 0 {name=qref_b lab=nbias}
N 970 -70 970 -50 {}
C {lab_pin.sym} 970 -50 0 1 {name=qref_e lab=vss}
N 970 -100 1030 -100 {}
C {lab_pin.sym} 1030 -100 0 1 {name=qref_s lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=rref w=0.5e-6 l=186e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1200 -280 0 0 {name=rref_p lab=vcc}
C {lab_pin.sym} 1200 -220 0 0 {name=rref_m lab=nbias}
T {wire (estimates)} 100 20 0 0 0.3 0.3 {}
C {capa.sym} 100 120 0 0 {name=Cwqp m=1 value=\{3e-15*cap_cpara\}}
C {lab_pin.sym} 100 90 0 0 {name=Cwqp_p lab=qp}
C {lab_pin.sym} 100 150 0 0 {name=Cwqp_m lab=vss}
C {capa.sym} 250 120 0 0 {name=Cwqn m=1 value=\{3e-15*cap_cpara\}}
C {lab_pin.sym} 250 90 0 0 {name=Cwqn_p lab=qn}
C {lab_pin.sym} 250 150 0 0 {name=Cwqn_m lab=vss}
C {capa.sym} 400 120 0 0 {name=Cwet m=1 value=\{7e-15*cap_cpara\}}
C {lab_pin.sym} 400 90 0 0 {name=Cwet_p lab=et}
C {lab_pin.sym} 400 150 0 0 {name=Cwet_m lab=vss}
C {capa.sym} 550 120 0 0 {name=Cwex m=1 value=\{6e-15*cap_cpara\}}
C {lab_pin.sym} 550 90 0 0 {name=Cwex_p lab=ex}
C {lab_pin.sym} 550 150 0 0 {name=Cwex_m lab=vss}
C {capa.sym} 700 120 0 0 {name=Cwtail m=1 value=\{13e-15*cap_cpara\}}
C {lab_pin.sym} 700 90 0 0 {name=Cwtail_p lab=tail}
C {lab_pin.sym} 700 150 0 0 {name=Cwtail_m lab=vss}
