v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML (level D or C) to rail-to-rail CMOS at vdd, for 1.25 Gb/s data and the 1.25 GHz clock.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/cml2cmos.spice)
puts the prefix x in front of each kit device and subcircuit (mr here is xmr there).

Topology: four stages.
 S1 (vcc domain): sg13_hv_nmos differential pair (n1, n2) on an hv NMOS tail (nt), rppd loads
    to vcc. The thick-oxide pair takes any input common mode from 1.3 V (level C) to 2.4 V
    (level D) and gives o1p/o1n a fixed common mode: vcc - I1 x RL / 2. An npn pair could not:
    its Vbc <= 0.4 V needs the collectors at >= 2.1 V for level D, and its Vce <= 1.6 V needs them
    at <= 2.05 V for level C.
 S2 (crossing to the vdd domain): npn emitter followers (qf1, qf2, collectors at vcc), then an
    rppd level-shift resistor (rs1, rs2) into an lv NMOS current sink (ms1, ms2), with a
    cap_cmim across each resistor for the edges. The sinks are mirrored from a replica branch
    (ra, qr, rr, mr) that copies the same drops: vcc, the mean S1 load drop (ra), one Vbe
    (qr, a diode-connected npn at the followers' current density) and the shift (rr, at half the
    current and twice the resistance). So the shifted nodes xp/xn sit at the common mode
    Vgs(mr), an lv NMOS gate-source voltage, whatever vcc and Vbe do, and carry S1's full swing.
 S3 (vdd): lv NMOS pair (m31, m32) on a tail (m3t) mirrored from the same replica diode, lv
    PMOS mirror load (m3pd, m3po): differential to single-ended, y swings nearly rail to rail.
 S4: two inverters (i1n/i1p, i2n/i2p) to the output.

Ports: inp inn out vcc vdd vss
  inp/inn  CML in, level D (common mode vcc - 0.15 V) or level C (near 1.45 V); common mode 1.3
           to 2.4 V, +-0.15 V a side. Load on the driver: one hv NMOS gate a side (W 4 um,
           L 0.45 um, about 5 fF); no DC current.
  out      CMOS 0 / vdd, high while inp > inn (non-inverting); drives a demux15 input (a few fF)
           and the lane's wire (10 fF).
  vcc 2.5 V (S1, S2, replica), vdd 1.2 V (S2's sinks, S3, S4), vss.

Device limits (steady state, every corner; the cml2cmos bench's operating points): follower Vce =
  vcc - ep at most about 1.45 V (fast corner, S1 output low at vcc - 0.6 V), Vbc <= 0 (bases at
  or below vcc); replica npn Vce = Vbe. Every lv MOS terminal sits between vss and vdd (xp/xn at
  0.4 to 0.95 V). hv NMOS see at most vcc.} 3300 -1300 0 0 0.25 0.25 {}
T {Sizes:
  S1 tail: reference rref rhigh w=0.5 u l=62 u (about 184 kohm) from vcc into nb (hv NMOS
    w=1 u l=1 u diode, about 0.94 V): (vcc - 0.94) / 184 k = 8.5 uA; nt w=8 u l=1 u (ng=2)
    mirrors it about 6 times, near 50 uA. L = 1 um keeps the mirror ratio from Vds (the tail's
    drain moves with the input common mode, 0.35 to 1.6 V). Bench, tt: 167 uA from vcc in all
    (reference, tail, followers, replica) and 87 uA from vdd with the 1.25 GHz clock.
  S1 pair: hv NMOS w=4 u l=0.45 u (ng=2): switched fully by +-0.3 V differential at 25 uA a side
    (overdrive near 0.2 V); 0.45 um is the thick-oxide device's short length.
  S1 loads rl1/2: rppd w=0.5 u l=23 u, about 12 kohm: 50 uA gives 0.6 V single-ended swing, the
    most the followers allow (vcc - (vcc - 0.6 - Vbe) = 1.45 V, under Vce 1.6 V) and a large
    signal for S3; the node carries about 8 fF (drain, follower base, 2 fF wire), 12 k x 8 fF
    = 0.1 ns, a quarter of the 0.4 ns half period at 1.25 GHz. Less S1 current was tried at slow
    (cml2cmos bench on edited netlists, schematic, 2026-12-23; this design there: clock delay
    420 / 401 ps rise / fall, duty 47.7 %, data delay 441 ps, data spread 34 ps, 144 uA from vcc):
    a third of the tail and reference with loads three times as long (the same swing, RC near
    0.3 ns) gave 620 / 528 ps, duty 38.5 %, data 716 ps, spread 122 ps, for 112 uA; half with
    loads twice as long gave 523 / 490 ps, duty 45.9 %, data 580 ps, spread 59 ps, for 120 uA;
    two thirds of the tail on these loads (0.4 V swing, ra shortened to match) gave 441 / 412
    ps, duty 46.4 %, spread 46 ps and saved 6 uA from vcc but drew 3 uA more from vdd. The
    converter takes 0.52 mW at tt (4.7 mW for the lane's nine); a third of S1 would save
    about 0.9 mW for the lane at a 38.5 % duty cycle at slow, so S1 stays at 50 uA.
  followers and sinks: 40 uA each, ms1/2 lv NMOS w=1 u l=0.5 u mirrored 2:1 from mr (w=0.5 u
    l=0.5 u) at the replica's 20 uA. 40 uA slews the emitter and shifted nodes (about 15 fF with
    the bypass capacitor's plate and the S3 gate) by 0.6 V in about 0.2 ns on a falling edge,
    where the follower turns off and the sink alone pulls the node down.
  shift resistors rs1/2: rppd w=0.5 u l=34.3 u (17.8 kohm): 40 uA x 17.8 k = 0.71 V, from the
    followers' emitters (near 1.43 V) down to xp/xn near 0.72 V; bypass cb1/2 cap_cmim 3 u x 3 u
    (about 14 fF): the edge passes through the capacitor (14 / (14 + 6) of it at once) and the
    resistor completes it, so the 17.8 k x 6 fF pole does not slow the edge.
  replica: ra rppd w=0.5 u l=26 u (13.5 kohm, 20 uA x 13.5 k = 0.27 V, S1's mean load drop
    50 uA x 12 k / 2 = 0.3 V within the rhigh/rppd spread), qr npn13G2 Nx=1 diode at 20 uA
    (the followers run 40 uA: their Vbe is 18 mV more, which moves xp/xn down by as much), rr
    rppd w=0.5 u l=68.8 u (35.5 kohm, 0.71 V at 20 uA), mr w=0.5 u l=0.5 u (Vgs near 0.7 V).
    The replica's current is (vcc - 0.27 - Vbe - Vgs) / 35.5 k, set by the same rppd as the shift.
  S3: tail m3t w=2 u l=0.5 u, 4 times mr, about 80 uA (the y node carries about 8 fF: 80 uA
    slews it 1 V in 0.1 ns); pair w=2 u l=0.13 u (fully switched by the 0.5 V swing at xp/xn);
    PMOS mirror w=1 u l=0.13 u (short: its diode node z is the stage's slow pole; the mirror's
    error only moves y's levels, which the inverters square up).
  S4: i1 (i1n, i1p) 0.5 u / 1 u (light on y), i2 (i2n, i2p) 1 u / 2 u, all l=0.13 u: drives 15 fF in about 40 ps.
    Delay 0.32 ns at tt (0.42 ns slow, 0.25 ns fast); level D inputs about 25 ps slower than level
    C, so in the lane the data lags ck1g25 by that much more; duty cycle 49.4 % at tt, 47.7 %
    slow, 50.4 % fast, from a 50 % input (cml2cmos bench).
  wire: 2 fF (20 um) on o1p/o1n, xp/xn and y, which run between the stages.} 4072 -1300 0 0 0.25 0.25 {}
T {S1: hv pair, tail and its reference} 250 -1000 0 0 0.3 0.3 {}
T {S2: followers, level shift, sinks} 1200 -1000 0 0 0.3 0.3 {}
T {replica} 1800 -1000 0 0 0.3 0.3 {}
T {S3} 2150 -880 0 0 0.3 0.3 {}
T {S4} 2700 -880 0 0 0.3 0.3 {}
T {wire} 300 -330 0 0 0.3 0.3 {}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 -870 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -820 0 0 {name=p3 lab=out}
C {iopin.sym} -100 -770 0 0 {name=p4 lab=vcc}
C {iopin.sym} -100 -740 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -710 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 -900 0 0 {name=rref w=0.5e-6 l=62e-6 model=rhigh body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 300 -930 0 0 {name=rref_p lab=vcc}
C {lab_pin.sym} 300 -870 0 0 {name=rref_m lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -700 0 0 {name=nb w=1e-6 l=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=x}
N 300 -730 300 -750 {}
C {lab_pin.sym} 300 -750 0 1 {name=nb_d lab=nb}
C {lab_pin.sym} 260 -700 0 0 {name=nb_g lab=nb}
N 300 -670 300 -650 {}
C {lab_pin.sym} 300 -650 0 1 {name=nb_s lab=vss}
N 300 -700 370 -700 {}
C {lab_pin.sym} 370 -700 0 1 {name=nb_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 -560 0 0 {name=nt w=8e-6 l=1e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=x}
N 550 -590 550 -610 {}
C {lab_pin.sym} 550 -610 0 1 {name=nt_d lab=tail}
C {lab_pin.sym} 510 -560 0 0 {name=nt_g lab=nb}
N 550 -530 550 -510 {}
C {lab_pin.sym} 550 -510 0 1 {name=nt_s lab=vss}
N 550 -560 620 -560 {}
C {lab_pin.sym} 620 -560 0 1 {name=nt_b lab=vss}
C {sg13g2_pr/rppd.sym} 750 -900 0 0 {name=rl1 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 750 -930 0 0 {name=rl1_p lab=vcc}
C {lab_pin.sym} 750 -870 0 0 {name=rl1_m lab=o1n}
C {sg13g2_pr/rppd.sym} 1000 -900 0 0 {name=rl2 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1000 -930 0 0 {name=rl2_p lab=vcc}
C {lab_pin.sym} 1000 -870 0 0 {name=rl2_m lab=o1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 -740 0 0 {name=n1 w=4e-6 l=0.45e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=x}
N 750 -770 750 -790 {}
C {lab_pin.sym} 750 -790 0 1 {name=n1_d lab=o1n}
C {lab_pin.sym} 710 -740 0 0 {name=n1_g lab=inp}
N 750 -710 750 -690 {}
C {lab_pin.sym} 750 -690 0 1 {name=n1_s lab=tail}
N 750 -740 820 -740 {}
C {lab_pin.sym} 820 -740 0 1 {name=n1_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -740 0 0 {name=n2 w=4e-6 l=0.45e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=x}
N 1000 -770 1000 -790 {}
C {lab_pin.sym} 1000 -790 0 1 {name=n2_d lab=o1p}
C {lab_pin.sym} 960 -740 0 0 {name=n2_g lab=inn}
N 1000 -710 1000 -690 {}
C {lab_pin.sym} 1000 -690 0 1 {name=n2_s lab=tail}
N 1000 -740 1070 -740 {}
C {lab_pin.sym} 1070 -740 0 1 {name=n2_b lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 -760 0 0 {name=qf1 model=npn13G2 spiceprefix=x Nx=1}
N 1270 -790 1270 -810 {}
C {lab_pin.sym} 1270 -810 0 1 {name=qf1_c lab=vcc}
C {lab_pin.sym} 1230 -760 0 0 {name=qf1_b lab=o1p}
N 1270 -730 1270 -710 {}
C {lab_pin.sym} 1270 -710 0 1 {name=qf1_e lab=ep}
N 1270 -760 1330 -760 {}
C {lab_pin.sym} 1330 -760 0 1 {name=qf1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -760 0 0 {name=qf2 model=npn13G2 spiceprefix=x Nx=1}
N 1520 -790 1520 -810 {}
C {lab_pin.sym} 1520 -810 0 1 {name=qf2_c lab=vcc}
C {lab_pin.sym} 1480 -760 0 0 {name=qf2_b lab=o1n}
N 1520 -730 1520 -710 {}
C {lab_pin.sym} 1520 -710 0 1 {name=qf2_e lab=en}
N 1520 -760 1580 -760 {}
C {lab_pin.sym} 1580 -760 0 1 {name=qf2_s lab=vss}
C {sg13g2_pr/rppd.sym} 1270 -610 0 0 {name=rs1 w=0.5e-6 l=34.3e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1270 -640 0 0 {name=rs1_p lab=ep}
C {lab_pin.sym} 1270 -580 0 0 {name=rs1_m lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1370 -610 0 0 {name=cb1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1370 -640 0 0 {name=cb1_p lab=ep}
C {lab_pin.sym} 1370 -580 0 0 {name=cb1_m lab=xp}
C {sg13g2_pr/rppd.sym} 1520 -610 0 0 {name=rs2 w=0.5e-6 l=34.3e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1520 -640 0 0 {name=rs2_p lab=en}
C {lab_pin.sym} 1520 -580 0 0 {name=rs2_m lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1620 -610 0 0 {name=cb2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1620 -640 0 0 {name=cb2_p lab=en}
C {lab_pin.sym} 1620 -580 0 0 {name=cb2_m lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -460 0 0 {name=ms1 w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1270 -490 1270 -510 {}
C {lab_pin.sym} 1270 -510 0 1 {name=ms1_d lab=xp}
C {lab_pin.sym} 1230 -460 0 0 {name=ms1_g lab=nr}
N 1270 -430 1270 -410 {}
C {lab_pin.sym} 1270 -410 0 1 {name=ms1_s lab=vss}
N 1270 -460 1340 -460 {}
C {lab_pin.sym} 1340 -460 0 1 {name=ms1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -460 0 0 {name=ms2 w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1520 -490 1520 -510 {}
C {lab_pin.sym} 1520 -510 0 1 {name=ms2_d lab=xn}
C {lab_pin.sym} 1480 -460 0 0 {name=ms2_g lab=nr}
N 1520 -430 1520 -410 {}
C {lab_pin.sym} 1520 -410 0 1 {name=ms2_s lab=vss}
N 1520 -460 1590 -460 {}
C {lab_pin.sym} 1590 -460 0 1 {name=ms2_b lab=vss}
C {sg13g2_pr/rppd.sym} 1850 -900 0 0 {name=ra w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1850 -930 0 0 {name=ra_p lab=vcc}
C {lab_pin.sym} 1850 -870 0 0 {name=ra_m lab=ra}
C {sg13g2_pr/npn13G2.sym} 1830 -760 0 0 {name=qr model=npn13G2 spiceprefix=x Nx=1}
N 1850 -790 1850 -810 {}
C {lab_pin.sym} 1850 -810 0 1 {name=qr_c lab=ra}
C {lab_pin.sym} 1810 -760 0 0 {name=qr_b lab=ra}
N 1850 -730 1850 -710 {}
C {lab_pin.sym} 1850 -710 0 1 {name=qr_e lab=er}
N 1850 -760 1910 -760 {}
C {lab_pin.sym} 1910 -760 0 1 {name=qr_s lab=vss}
C {sg13g2_pr/rppd.sym} 1850 -610 0 0 {name=rr w=0.5e-6 l=68.8e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1850 -640 0 0 {name=rr_p lab=er}
C {lab_pin.sym} 1850 -580 0 0 {name=rr_m lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 -460 0 0 {name=mr w=0.5e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1850 -490 1850 -510 {}
C {lab_pin.sym} 1850 -510 0 1 {name=mr_d lab=nr}
C {lab_pin.sym} 1810 -460 0 0 {name=mr_g lab=nr}
N 1850 -430 1850 -410 {}
C {lab_pin.sym} 1850 -410 0 1 {name=mr_s lab=vss}
N 1850 -460 1920 -460 {}
C {lab_pin.sym} 1920 -460 0 1 {name=mr_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -760 0 0 {name=m3pd w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2170 -790 2170 -810 {}
C {lab_pin.sym} 2170 -810 0 1 {name=m3pd_s lab=vdd}
C {lab_pin.sym} 2130 -760 0 0 {name=m3pd_g lab=z}
N 2170 -730 2170 -710 {}
C {lab_pin.sym} 2170 -710 0 1 {name=m3pd_d lab=z}
N 2170 -760 2240 -760 {}
C {lab_pin.sym} 2240 -760 0 1 {name=m3pd_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -760 0 0 {name=m3po w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2420 -790 2420 -810 {}
C {lab_pin.sym} 2420 -810 0 1 {name=m3po_s lab=vdd}
C {lab_pin.sym} 2380 -760 0 0 {name=m3po_g lab=z}
N 2420 -730 2420 -710 {}
C {lab_pin.sym} 2420 -710 0 1 {name=m3po_d lab=y}
N 2420 -760 2490 -760 {}
C {lab_pin.sym} 2490 -760 0 1 {name=m3po_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -600 0 0 {name=m31 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2170 -630 2170 -650 {}
C {lab_pin.sym} 2170 -650 0 1 {name=m31_d lab=z}
C {lab_pin.sym} 2130 -600 0 0 {name=m31_g lab=xp}
N 2170 -570 2170 -550 {}
C {lab_pin.sym} 2170 -550 0 1 {name=m31_s lab=t3}
N 2170 -600 2240 -600 {}
C {lab_pin.sym} 2240 -600 0 1 {name=m31_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=m32 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2420 -630 2420 -650 {}
C {lab_pin.sym} 2420 -650 0 1 {name=m32_d lab=y}
C {lab_pin.sym} 2380 -600 0 0 {name=m32_g lab=xn}
N 2420 -570 2420 -550 {}
C {lab_pin.sym} 2420 -550 0 1 {name=m32_s lab=t3}
N 2420 -600 2490 -600 {}
C {lab_pin.sym} 2490 -600 0 1 {name=m32_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2275 -440 0 0 {name=m3t w=2e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2295 -470 2295 -490 {}
C {lab_pin.sym} 2295 -490 0 1 {name=m3t_d lab=t3}
C {lab_pin.sym} 2255 -440 0 0 {name=m3t_g lab=nr}
N 2295 -410 2295 -390 {}
C {lab_pin.sym} 2295 -390 0 1 {name=m3t_s lab=vss}
N 2295 -440 2365 -440 {}
C {lab_pin.sym} 2365 -440 0 1 {name=m3t_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -760 0 0 {name=i1p w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2720 -790 2720 -810 {}
C {lab_pin.sym} 2720 -810 0 1 {name=i1p_s lab=vdd}
C {lab_pin.sym} 2680 -760 0 0 {name=i1p_g lab=y}
N 2720 -730 2720 -710 {}
C {lab_pin.sym} 2720 -710 0 1 {name=i1p_d lab=yb}
N 2720 -760 2790 -760 {}
C {lab_pin.sym} 2790 -760 0 1 {name=i1p_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -600 0 0 {name=i1n w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2720 -630 2720 -650 {}
C {lab_pin.sym} 2720 -650 0 1 {name=i1n_d lab=yb}
C {lab_pin.sym} 2680 -600 0 0 {name=i1n_g lab=y}
N 2720 -570 2720 -550 {}
C {lab_pin.sym} 2720 -550 0 1 {name=i1n_s lab=vss}
N 2720 -600 2790 -600 {}
C {lab_pin.sym} 2790 -600 0 1 {name=i1n_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -760 0 0 {name=i2p w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2970 -790 2970 -810 {}
C {lab_pin.sym} 2970 -810 0 1 {name=i2p_s lab=vdd}
C {lab_pin.sym} 2930 -760 0 0 {name=i2p_g lab=yb}
N 2970 -730 2970 -710 {}
C {lab_pin.sym} 2970 -710 0 1 {name=i2p_d lab=out}
N 2970 -760 3040 -760 {}
C {lab_pin.sym} 3040 -760 0 1 {name=i2p_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -600 0 0 {name=i2n w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2970 -630 2970 -650 {}
C {lab_pin.sym} 2970 -650 0 1 {name=i2n_d lab=out}
C {lab_pin.sym} 2930 -600 0 0 {name=i2n_g lab=yb}
N 2970 -570 2970 -550 {}
C {lab_pin.sym} 2970 -550 0 1 {name=i2n_s lab=vss}
N 2970 -600 3040 -600 {}
C {lab_pin.sym} 3040 -600 0 1 {name=i2n_b lab=vss}
C {capa.sym} 300 -250 0 0 {name=Cwo1p m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 300 -280 0 0 {name=Cwo1p_p lab=o1p}
C {lab_pin.sym} 300 -220 0 0 {name=Cwo1p_m lab=vss}
C {capa.sym} 450 -250 0 0 {name=Cwo1n m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 450 -280 0 0 {name=Cwo1n_p lab=o1n}
C {lab_pin.sym} 450 -220 0 0 {name=Cwo1n_m lab=vss}
C {capa.sym} 600 -250 0 0 {name=Cwxp m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 600 -280 0 0 {name=Cwxp_p lab=xp}
C {lab_pin.sym} 600 -220 0 0 {name=Cwxp_m lab=vss}
C {capa.sym} 750 -250 0 0 {name=Cwxn m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 750 -280 0 0 {name=Cwxn_p lab=xn}
C {lab_pin.sym} 750 -220 0 0 {name=Cwxn_m lab=vss}
C {capa.sym} 900 -250 0 0 {name=Cwy m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 900 -280 0 0 {name=Cwy_p lab=y}
C {lab_pin.sym} 900 -220 0 0 {name=Cwy_m lab=vss}
