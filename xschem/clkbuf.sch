v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: the VCO's I and Q clocks buffered to the detector, the dividers and the demultiplexers.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/clkbuf.spice)
puts the prefix x in front of each kit device and subcircuit (qti here is xqti there).

Topology: two identical channels, I (ip/in -> cki_p/cki_n) and Q (qp/qn -> ckq_p/ckq_n). Each
is one npn differential pair with rppd loads to vcc (its collectors are at level D), followed
by two emitter followers that shift it down one Vbe to level C. The pair's tail and the four
follower currents are npn mirrors with rppd emitter degeneration, all from one reference
branch in the cell: rppd from vcc into a diode-connected npn with the same degeneration. No
bias port, no ideal source.

Ports: ip in qp qn cki_p cki_n ckq_p ckq_n vcc vss
  ip/in, qp/qn   from the VCO, level D (high = vcc, 0.3 V single-ended swing, common mode
                 vcc - 0.15 V). The pair's bases are the VCO's only load from this cell.
  cki_p/cki_n    level C, I clock: cki_p - cki_n has the sign of ip - in (non-inverting).
  ckq_p/ckq_n    level C, Q clock, the same from qp/qn.

Levels at tt (vcc 2.5 V): pair collectors at vcc / vcc - 0.33 V; pair emitters at about
vcc - Vbe = 1.66 V with one input high (1.51 V at the balanced point); the tails' collectors
there, their bases (nb) at 1.15 V. Followers' outputs at about 1.50 V common mode (level C),
the follower sinks' collectors there. The degeneration drop (0.28 to 0.34 V) keeps every sink's
Vce at most 1.36 V at tt and 1.43 V at the fast corner (vcc 2.625 V, where the pair emitters sit
near 1.75 V), under the kit's 1.6 V. The pair's Vbc is at most the input's high level minus the
collector's low one, i.e. the output swing (0.32 V at tt, 0.35 V at the fast corner), under
the kit's +0.4 V.} 3100 -1100 0 0 0.25 0.25 {}
T {Sizes (currents from the tt operating point; total 4.3 mA from vcc, 10.8 mW):
  reference 0.20 mA: rref rppd w=0.5 u l=12.8 u (about 6.7 kohm) from vcc into qref (Nx=1)
    over rer rppd w=0.5 u l=3.1 u (about 1.7 kohm, 0.34 V). Loads, reference and
    degeneration are all rppd, so the currents follow (vcc - Vbe - 0.34 V) / R and the swing
    follows (vcc - Vbe - 0.34 V) x rload / rref, free of most of the sheet resistance's spread.
  tail 0.82 mA (qt*, Nx=1, degeneration rppd w=2 u l=2.4 u, about 345 ohm, 0.28 V), loads
    rppd w=2 u l=2.7 u (about 385 ohm): 0.32 V single-ended at tt, set a little above the
    level's nominal 0.30 V so that the slow corner (vcc 5 % low, 100 C, worst-case sheet)
    keeps 0.27 V and the fast corner stays at 0.36 V, inside the 0.25 to 0.4 V range. The
    collector node carries about 26 fF (the pair's junction and substrate capacitance, the
    follower's base, 2.3 fF of the drawn cell's wiring and terminal metal, see wire):
    385 ohm x 26 fF = 10 ps, so the stage passes the 5 GHz
    clock with a 20-80 % rise of about 24 ps. 0.8 mA keeps the pair's bases light: 14 fF a
    side (the bench's cin_ff) on the VCO.
  followers 0.62 mA each (qf*, sinks qs* Nx=1 over rppd w=1 u l=1.6 u, about 480 ohm,
    0.30 V): cki carries hogge_pd's five latch clock pairs and 15 fF of its wire, one div2 (two
    latches) and about 30 fF of wire between the blocks, near 80 fF a side; ckq the same
    through hogge_pd's matched dummy and div40's first div2. A 0.3 V clock at 5 GHz slews at
    most pi x 5 GHz x 0.3 V = 4.7 V/ns, i.e. 0.38 mA into 80 fF, so 0.62 mA keeps each follower
    conducting through the falling edge. A 1.0 mA follower was run (tt, on ten cml_latch loads
    and two div2): 1.3 ps less delay and 1.9 ps faster edges for 3.1 mW more.
  all devices npn13G2 Nx=1: fT near 380 GHz at 1 mA, the smallest base and substrate
    capacitance.
  wire: none on this sheet; the drawn cell's extraction (layout/clkbuf.tcl, signoff extract)
    gives it, each net in all: ci_n, ci_p, cq_n, cq_p 2.34 fF (1.92 fF of it the devices' own
    terminal metal: the pair's collector 0.57, the follower's base 0.41, the load's rppd head
    0.94; the 6.8 um of Metal2 between them 0.42), cki_n and ckq_n 2.41 fF, cki_p and ckq_p
    2.38 fF, nb 11.6 fF, ti and tq 3.9 fF, ip in qp qn 0.75 fF, against the former estimates of
    1 fF on each collector net and 10 fF on nb. The clkbuf bench at tt on the extracted cell:
    vppd 0.634 / 0.632 V, I delay 12.4 ps, rise 24.3 ps, I/Q skew 0.21 ps, cin 14.8 fF.} 3860 -1100 0 0 0.25 0.25 {}
T {I channel: pair, tail, followers and their sinks} 350 -1000 0 0 0.3 0.3 {}
T {Q channel} 1550 -1000 0 0 0.3 0.3 {}
T {reference} 2750 -1000 0 0 0.3 0.3 {}
T {wire: from the drawn cell's extraction (see the notes)} 300 -280 0 0 0.3 0.3 {}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=ip}
C {ipin.sym} -100 -870 0 0 {name=p2 lab=in}
C {ipin.sym} -100 -840 0 0 {name=p3 lab=qp}
C {ipin.sym} -100 -810 0 0 {name=p4 lab=qn}
C {opin.sym} -100 -760 0 0 {name=p5 lab=cki_p}
C {opin.sym} -100 -730 0 0 {name=p6 lab=cki_n}
C {opin.sym} -100 -700 0 0 {name=p7 lab=ckq_p}
C {opin.sym} -100 -670 0 0 {name=p8 lab=ckq_n}
C {iopin.sym} -100 -620 0 0 {name=p9 lab=vcc}
C {iopin.sym} -100 -590 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=rli1 w=2e-6 l=2.7e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 400 -930 0 0 {name=rli1_p lab=vcc}
C {lab_pin.sym} 400 -870 0 0 {name=rli1_m lab=ci_n}
C {sg13g2_pr/rppd.sym} 700 -900 0 0 {name=rli2 w=2e-6 l=2.7e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 700 -930 0 0 {name=rli2_p lab=vcc}
C {lab_pin.sym} 700 -870 0 0 {name=rli2_m lab=ci_p}
C {sg13g2_pr/npn13G2.sym} 380 -740 0 0 {name=qpi1 model=npn13G2 spiceprefix=x Nx=1}
N 400 -770 400 -790 {}
C {lab_pin.sym} 400 -790 0 1 {name=qpi1_c lab=ci_n}
C {lab_pin.sym} 360 -740 0 0 {name=qpi1_b lab=ip}
N 400 -710 400 -690 {}
C {lab_pin.sym} 400 -690 0 1 {name=qpi1_e lab=ti}
N 400 -740 460 -740 {}
C {lab_pin.sym} 460 -740 0 1 {name=qpi1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -740 0 0 {name=qpi2 model=npn13G2 spiceprefix=x Nx=1}
N 700 -770 700 -790 {}
C {lab_pin.sym} 700 -790 0 1 {name=qpi2_c lab=ci_p}
C {lab_pin.sym} 660 -740 0 0 {name=qpi2_b lab=in}
N 700 -710 700 -690 {}
C {lab_pin.sym} 700 -690 0 1 {name=qpi2_e lab=ti}
N 700 -740 760 -740 {}
C {lab_pin.sym} 760 -740 0 1 {name=qpi2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 530 -560 0 0 {name=qti model=npn13G2 spiceprefix=x Nx=1}
N 550 -590 550 -610 {}
C {lab_pin.sym} 550 -610 0 1 {name=qti_c lab=ti}
C {lab_pin.sym} 510 -560 0 0 {name=qti_b lab=nb}
N 550 -530 550 -510 {}
C {lab_pin.sym} 550 -510 0 1 {name=qti_e lab=eti}
N 550 -560 610 -560 {}
C {lab_pin.sym} 610 -560 0 1 {name=qti_s lab=vss}
C {sg13g2_pr/rppd.sym} 550 -420 0 0 {name=reti w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 550 -450 0 0 {name=reti_p lab=eti}
C {lab_pin.sym} 550 -390 0 0 {name=reti_m lab=vss}
C {sg13g2_pr/npn13G2.sym} 950 -740 0 0 {name=qfi1 model=npn13G2 spiceprefix=x Nx=1}
N 970 -770 970 -790 {}
C {lab_pin.sym} 970 -790 0 1 {name=qfi1_c lab=vcc}
C {lab_pin.sym} 930 -740 0 0 {name=qfi1_b lab=ci_p}
N 970 -710 970 -690 {}
C {lab_pin.sym} 970 -690 0 1 {name=qfi1_e lab=cki_p}
N 970 -740 1030 -740 {}
C {lab_pin.sym} 1030 -740 0 1 {name=qfi1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -740 0 0 {name=qfi2 model=npn13G2 spiceprefix=x Nx=1}
N 1220 -770 1220 -790 {}
C {lab_pin.sym} 1220 -790 0 1 {name=qfi2_c lab=vcc}
C {lab_pin.sym} 1180 -740 0 0 {name=qfi2_b lab=ci_n}
N 1220 -710 1220 -690 {}
C {lab_pin.sym} 1220 -690 0 1 {name=qfi2_e lab=cki_n}
N 1220 -740 1280 -740 {}
C {lab_pin.sym} 1280 -740 0 1 {name=qfi2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 950 -560 0 0 {name=qsi1 model=npn13G2 spiceprefix=x Nx=1}
N 970 -590 970 -610 {}
C {lab_pin.sym} 970 -610 0 1 {name=qsi1_c lab=cki_p}
C {lab_pin.sym} 930 -560 0 0 {name=qsi1_b lab=nb}
N 970 -530 970 -510 {}
C {lab_pin.sym} 970 -510 0 1 {name=qsi1_e lab=esi1}
N 970 -560 1030 -560 {}
C {lab_pin.sym} 1030 -560 0 1 {name=qsi1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -560 0 0 {name=qsi2 model=npn13G2 spiceprefix=x Nx=1}
N 1220 -590 1220 -610 {}
C {lab_pin.sym} 1220 -610 0 1 {name=qsi2_c lab=cki_n}
C {lab_pin.sym} 1180 -560 0 0 {name=qsi2_b lab=nb}
N 1220 -530 1220 -510 {}
C {lab_pin.sym} 1220 -510 0 1 {name=qsi2_e lab=esi2}
N 1220 -560 1280 -560 {}
C {lab_pin.sym} 1280 -560 0 1 {name=qsi2_s lab=vss}
C {sg13g2_pr/rppd.sym} 970 -420 0 0 {name=resi1 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 970 -450 0 0 {name=resi1_p lab=esi1}
C {lab_pin.sym} 970 -390 0 0 {name=resi1_m lab=vss}
C {sg13g2_pr/rppd.sym} 1220 -420 0 0 {name=resi2 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1220 -450 0 0 {name=resi2_p lab=esi2}
C {lab_pin.sym} 1220 -390 0 0 {name=resi2_m lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -900 0 0 {name=rlq1 w=2e-6 l=2.7e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1600 -930 0 0 {name=rlq1_p lab=vcc}
C {lab_pin.sym} 1600 -870 0 0 {name=rlq1_m lab=cq_n}
C {sg13g2_pr/rppd.sym} 1900 -900 0 0 {name=rlq2 w=2e-6 l=2.7e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1900 -930 0 0 {name=rlq2_p lab=vcc}
C {lab_pin.sym} 1900 -870 0 0 {name=rlq2_m lab=cq_p}
C {sg13g2_pr/npn13G2.sym} 1580 -740 0 0 {name=qpq1 model=npn13G2 spiceprefix=x Nx=1}
N 1600 -770 1600 -790 {}
C {lab_pin.sym} 1600 -790 0 1 {name=qpq1_c lab=cq_n}
C {lab_pin.sym} 1560 -740 0 0 {name=qpq1_b lab=qp}
N 1600 -710 1600 -690 {}
C {lab_pin.sym} 1600 -690 0 1 {name=qpq1_e lab=tq}
N 1600 -740 1660 -740 {}
C {lab_pin.sym} 1660 -740 0 1 {name=qpq1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1880 -740 0 0 {name=qpq2 model=npn13G2 spiceprefix=x Nx=1}
N 1900 -770 1900 -790 {}
C {lab_pin.sym} 1900 -790 0 1 {name=qpq2_c lab=cq_p}
C {lab_pin.sym} 1860 -740 0 0 {name=qpq2_b lab=qn}
N 1900 -710 1900 -690 {}
C {lab_pin.sym} 1900 -690 0 1 {name=qpq2_e lab=tq}
N 1900 -740 1960 -740 {}
C {lab_pin.sym} 1960 -740 0 1 {name=qpq2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1730 -560 0 0 {name=qtq model=npn13G2 spiceprefix=x Nx=1}
N 1750 -590 1750 -610 {}
C {lab_pin.sym} 1750 -610 0 1 {name=qtq_c lab=tq}
C {lab_pin.sym} 1710 -560 0 0 {name=qtq_b lab=nb}
N 1750 -530 1750 -510 {}
C {lab_pin.sym} 1750 -510 0 1 {name=qtq_e lab=etq}
N 1750 -560 1810 -560 {}
C {lab_pin.sym} 1810 -560 0 1 {name=qtq_s lab=vss}
C {sg13g2_pr/rppd.sym} 1750 -420 0 0 {name=retq w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1750 -450 0 0 {name=retq_p lab=etq}
C {lab_pin.sym} 1750 -390 0 0 {name=retq_m lab=vss}
C {sg13g2_pr/npn13G2.sym} 2150 -740 0 0 {name=qfq1 model=npn13G2 spiceprefix=x Nx=1}
N 2170 -770 2170 -790 {}
C {lab_pin.sym} 2170 -790 0 1 {name=qfq1_c lab=vcc}
C {lab_pin.sym} 2130 -740 0 0 {name=qfq1_b lab=cq_p}
N 2170 -710 2170 -690 {}
C {lab_pin.sym} 2170 -690 0 1 {name=qfq1_e lab=ckq_p}
N 2170 -740 2230 -740 {}
C {lab_pin.sym} 2230 -740 0 1 {name=qfq1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -740 0 0 {name=qfq2 model=npn13G2 spiceprefix=x Nx=1}
N 2420 -770 2420 -790 {}
C {lab_pin.sym} 2420 -790 0 1 {name=qfq2_c lab=vcc}
C {lab_pin.sym} 2380 -740 0 0 {name=qfq2_b lab=cq_n}
N 2420 -710 2420 -690 {}
C {lab_pin.sym} 2420 -690 0 1 {name=qfq2_e lab=ckq_n}
N 2420 -740 2480 -740 {}
C {lab_pin.sym} 2480 -740 0 1 {name=qfq2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2150 -560 0 0 {name=qsq1 model=npn13G2 spiceprefix=x Nx=1}
N 2170 -590 2170 -610 {}
C {lab_pin.sym} 2170 -610 0 1 {name=qsq1_c lab=ckq_p}
C {lab_pin.sym} 2130 -560 0 0 {name=qsq1_b lab=nb}
N 2170 -530 2170 -510 {}
C {lab_pin.sym} 2170 -510 0 1 {name=qsq1_e lab=esq1}
N 2170 -560 2230 -560 {}
C {lab_pin.sym} 2230 -560 0 1 {name=qsq1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -560 0 0 {name=qsq2 model=npn13G2 spiceprefix=x Nx=1}
N 2420 -590 2420 -610 {}
C {lab_pin.sym} 2420 -610 0 1 {name=qsq2_c lab=ckq_n}
C {lab_pin.sym} 2380 -560 0 0 {name=qsq2_b lab=nb}
N 2420 -530 2420 -510 {}
C {lab_pin.sym} 2420 -510 0 1 {name=qsq2_e lab=esq2}
N 2420 -560 2480 -560 {}
C {lab_pin.sym} 2480 -560 0 1 {name=qsq2_s lab=vss}
C {sg13g2_pr/rppd.sym} 2170 -420 0 0 {name=resq1 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2170 -450 0 0 {name=resq1_p lab=esq1}
C {lab_pin.sym} 2170 -390 0 0 {name=resq1_m lab=vss}
C {sg13g2_pr/rppd.sym} 2420 -420 0 0 {name=resq2 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2420 -450 0 0 {name=resq2_p lab=esq2}
C {lab_pin.sym} 2420 -390 0 0 {name=resq2_m lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -880 0 0 {name=rref w=0.5e-6 l=12.8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2800 -910 0 0 {name=rref_p lab=vcc}
C {lab_pin.sym} 2800 -850 0 0 {name=rref_m lab=nb}
C {sg13g2_pr/npn13G2.sym} 2780 -700 0 0 {name=qref model=npn13G2 spiceprefix=x Nx=1}
N 2800 -730 2800 -750 {}
C {lab_pin.sym} 2800 -750 0 1 {name=qref_c lab=nb}
C {lab_pin.sym} 2760 -700 0 0 {name=qref_b lab=nb}
N 2800 -670 2800 -650 {}
C {lab_pin.sym} 2800 -650 0 1 {name=qref_e lab=er}
N 2800 -700 2860 -700 {}
C {lab_pin.sym} 2860 -700 0 1 {name=qref_s lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -560 0 0 {name=rer w=0.5e-6 l=3.1e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2800 -590 0 0 {name=rer_p lab=er}
C {lab_pin.sym} 2800 -530 0 0 {name=rer_m lab=vss}
