v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: HBT CML D latch, transparent while ckp is high (ckp > ckn).

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/cml_latch.spice)
puts the prefix x in front of each kit device and subcircuit (qc1 here is xqc1 there).

Topology: a tracking pair (qt1, qt2) and a cross-coupled pair (qx1, qx2) share one tail; a
clock pair (qc1 on ckp, qc2 on ckn) below them steers the tail into one or the other; rppd
loads to vcc; the tail is an npn mirror (qtail) from a reference branch inside the cell: an
rppd from vcc into a diode-connected npn (qref). No bias port, no ideal source.

Ports: dp dn ckp ckn qp qn vcc vss
  dp/dn  data in, level D (high = vcc, 0.3 V single-ended swing, common mode vcc - 0.15 V)
  ckp/ckn clock in, level C (level D shifted down one emitter follower, common mode near 1.45 V)
  qp/qn  data out, level D, taken straight from the collectors (no follower)
  qp follows dp while ckp is high and holds the last value while ckp is low.

Levels and headroom at tt (vcc 2.5 V): upper pairs' emitters at vcc - Vbe = 1.65 V; clock
pair collectors there, bases at up to 1.6 V (Vbc <= 0.05 V); tail node at about 0.75 V,
mirror base about 0.81 V (Vbc about +0.06 V). Largest Vce is the clock pair's, about 0.9 V;
the upper pairs' Vbc is at most the output swing (0.3 V), under the kit's +0.4 V limit.

Sizes:
  tail 0.43 mA: the output node carries two latch inputs, one XOR input and 20 fF of wire
    (about 45 fF with the cell's own collectors); 740 ohm x 45 fF = 33 ps, so the cell
    tracks a new bit within half a 5 GHz period (cml_latch bench: 29 ps from data to output
    with 50 ps of set-up at tt, 35 ps at slow). Set by the mirror: qtail Nx=1 m=8 (eight units), qref Nx=1, so
    the reference carries an eighth of the tail (0.054 mA).
  rload: rppd w=1 u l=2.5 u, about 710 ohm: 0.43 mA x 710 ohm = 0.30 V single-ended swing.
  rref: rppd w=0.5 u l=62 u, about 32 kohm: (vcc - Vbe) / 32 k = 0.054 mA. Loads and reference
    are the same rppd, so the swing follows (vcc - Vbe) x rload / rref and not the sheet
    resistance.
  switching devices npn13G2 Nx=1: at 0.4 mA the device's fT is near 300 GHz.
  wire: none in the schematic; the drawn cell's extraction (layout/cml_latch.tcl, signoff extract)
    gives it: qp 2.81 fF and qn 2.72 fF (each 17.4 um of Metal2 with its devices' and load's own
    metal; 2 fF a side was the estimate), et 6.6 fF, ex 5.2 fF, tail 12.3 fF, dp dn ckp ckn 0.39 to
    0.40 fF each. The cml_latch bench on the extracted cell: clock to output 30.0 / 43.3 / 22.8 ps
    (tt / slow / fast), every sampled bit right.

Figures (cml_latch bench, schematic with wire estimates; tt / slow / fast): clock to output
28 / 41 / 22 ps, data to output 26 / 31 / 22 ps with 50 ps of set-up, settled swing 0.32 /
0.26 / 0.36 V, every sampled bit right; tail 0.43 / 0.37 / 0.52 mA, cell 0.49 mA and 1.22 mW at
tt; largest Vce 1.31 V, largest Vbc 0.39 V (fast, transients included).

Changes (ports and levels unchanged since the first cut): the mirror went from Nx=4 on a
0.10 mA reference (rref l=31 u) to Nx=8 on a 0.054 mA reference (rref l=62 u): the same
tail, half the reference current (0.05 mA less a latch, about 1.5 mA over the lane's latches).
The loads went from l=2.6 u to l=2.5 u (750 to 710 ohm), which keeps the fast corner's
largest Vbc under 0.4 V. Drawn (layout/cml_latch.tcl): qtail's Nx=8 became eight Nx=1
units (the kit's npn13G2 cell is Nx=1 only), the same tail within 0.3 ps of clock to output.} 1600 -900 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rppd.sym} 400 -720 0 0 {name=rl1 w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 400 -750 0 0 {name=rl1_p lab=vcc}
C {lab_pin.sym} 400 -690 0 0 {name=rl1_m lab=qp}
C {sg13g2_pr/rppd.sym} 700 -720 0 0 {name=rl2 w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=rref w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1200 -280 0 0 {name=rref_p lab=vcc}
C {lab_pin.sym} 1200 -220 0 0 {name=rref_m lab=nbias}
