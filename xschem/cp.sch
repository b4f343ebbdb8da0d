v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump of the lane's phase loop, vdd (1.2 V) domain only.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/cp.spice)
puts the prefix x in front of each kit device and subcircuit (CC here is XCC there).

Ports: upp upn dnp dnn vctl icp_0 icp_1 en vdd vss
  upp/upn  level L (hogge_pd Error pulses): differential, common mode 0.6 to 0.8 V,
           single-ended swing at least 0.2 V; upp > upn means pump UP (source into vctl).
           About 10 fF per input (one real and one replica switch).
  dnp/dnn  level L (hogge_pd Reference pulses); dnp > dnn means pump DN (sink from vctl).
  vctl     output current into the resistive loop node (lpf), 0.3 to 0.9 V.
  icp_1,icp_0  CMOS code: Icp = 25, 37.5, 62.5, 75 uA nominal for codes 0..3 (weights 2, 3,
           5, 6 half units: code 1 is half a step above code 0, so that the loop's bandwidth can
           be placed between 9 and 11 MHz at every corner; beryl/model/icp.py gives the table
           that the logic uses and why). UP pumps Icp; DN pumps k Icp with k = 0.60 (the cp
           bench at code 1, vctl 0.6 V: 0.602 tt, 0.596 slow, 0.610 fast), the weighting that
           puts the full-rate detector's lock point within 0.01 UI of its eye centre at every
           corner (pair B's units below).
  en       CMOS: 0 = output off (high impedance, frequency acquisition), 1 = pumping.
           The bias and both error amplifiers keep running while en = 0.} 4200 -1900 0 0 0.25 0.25 {}
T {Topology: all steering is by NMOS differential pairs at level L; no device in the pulse
path turns a mirror on or off, so no mirror node swings.
  - Pair A (UP): its vctl-side switch (gate upn) sinks Icp from vctl while UP is idle; an
    UP pulse steers that Icp to the dummy node dum instead.
  - Pair B (DN): its dummy-side switch (gate dnn) carries Icp into dum while DN is idle; a
    DN pulse steers Icp onto the vctl-side switch (gate dnp), sinking it from vctl.
  - A PMOS source MP0 gives a constant Icp into vctl. The net vctl current is +Icp during
    UP, -k Icp during DN, 0 idle, (1 - k) Icp with both: the UP and DN steps are the tails
    of two NMOS pairs whose tail units are ratioed k : 1 (w 1.45u : 2.3u a half unit, same l and
    degeneration), so the weighting is a matched device ratio.
  - MP0's gate pg comes from a replica: pairs RU (gates upp/upn) and RD (gates dnp/dnn),
    both drains on node r, fed by MPR (two MP0 units). One switch of each replica pair is
    always on at the L high level, so the replica tails sit where the real tails sit
    whatever the input common mode and code. Error amplifier EA1 (cp_ea) moves pg until
    v(r) = v(vctl): then MPR has MP0's drain voltage and the replica switches have pair
    A's, so MP0 = Icp at every vctl from 0.3 to 0.9 V and the idle current stays near 0.
    Each L input sees one real and one replica switch.
  - The dump sides of A and B go to dum, which EA2 holds at v(vctl) through the PMOS
    source MPDR: both switches of a pair then see the same drain voltage, so their
    off-state leakage and the tail voltage do not depend on which side conducts. A MOS
    capacitor holds dum during a pulse. A bleed of Icp (replica lines, switch gate enb)
    flows into dum only while en = 0, so MPDR carries Icp in both states and en steps
    no current through it.
  - Both error amplifiers are deliberately slow (tails about 0.4 uA, Miller capacitors
    0.3 pF; cp_ea's sheet puts the loop's unity gain near 5 MHz, gm / (2 pi C) with its
    10 uS and 0.3 pF, where the hand-written cp header said near 1 MHz; no bench measures it): they trim the sources at DC and at the loop's slow
    drift; a fast EA1 moves pg while vctl is still moving and MPR's Miller current shows
    up in MP0 (about gm_EA x delta vctl), which was seen as 5 to 7 % too much charge.
  - Bias: one rppd reference (RREF) from vdd into the diode MNREF (w=4u, about 25 uA),
    mirrored into half units (w=2.3u, about 14 uA each at tt: a narrow unit carries about 9 %
    less per um than MNREF, so 2.3u, not 2u, gives code 0 the 4u unit's former current and a
    little more). Every tail (A, B, RU, RD, bleed)
    has two half units on nref (always), one on rb1 (icp_0) and three on rb2 (icp_1),
    so Icp is 2, 3, 5 or 6 half units; a code bit connects its
    line to nref through an NMOS pass device or grounds it. Icp goes as 1/RREF and the
    lpf's R is the same rppd kind and width, so Icp*R keeps the resistor corner out;
    (vdd - Vgs) is left: Icp*R was 0.153 V slow, 0.172 V tt, 0.193 V fast at 50 uA.
  - en: each tail unit of pairs A, B, RU and RD, and MNREF and MNPB, has its own series NMOS
    under its source (w=2.3u l=0.13u a half unit, about 3 mV at 14 uA; pair B's are 1.45u
    like its tail units, so each unit sees the same degeneration; MNREF's and MNPB's are
    w=4u); those of pairs A and B (KA*, KB*) take en
    as gate, the others vdd. The bleed's tail units (TBL0..TBL2) have none: they are switched
    by the bleed switch SBL (gate enb). MP0 has a series PMOS (gate enb) and
    MPR an identical one, always on. So en = 0 opens every current path to vctl without
    disturbing the gate lines; when en rises the nref line still dips by the tail
    sources' coupling: 17.2 fC into the lpf at tt (benches/cp.sp, 2026-12-25, the lpf's
    2.90 kohm), on its 3 x 3 um capacitor a dip of 76 mV at its deepest; its time
    integral on vctl, Q R = 50 pV s whatever the capacitor, is about 0.04 UI of the
    recovered clock through the fine Kvco).} 4936 -1900 0 0 0.25 0.25 {}
T {Sizes and reasons:
  RREF rppd w=1u l=100u b=0 (25.8 kohm at tt): (vdd - Vgs(MNREF)) / RREF near 25 uA.
  MNREF sg13_lv_nmos w=4u l=1u, tail half unit w=2.3u l=1u: 25 and 14 uA at Vgs near 0.45 V, saturated with
    the tail node at 0.2 to 0.3 V (input common mode 0.6 to 0.8 V); l=1u for output
    resistance and matching.
  Switches: w=6u l=0.13u ng=2: overdrive about 0.12 V at 100 uA (sized for the earlier code 3; 75 uA now), so a
    differential input of 0.2 V (the minimum L swing) steers nearly all of Icp (about 3 %
    stays on the off side at code 3, the same in both pairs and in the replicas).
  MP0: sg13_lv_pmos w=48u l=1u ng=8: |Vgs| near 0.6 V at 100 uA, so pg stays within
    the error amplifier's output range at every corner and code, and MP0 stays
    saturated down to 0.24 V of Vds (vctl 0.9 V at the slow corner's 1.14 V). MPR is two
    of these (m=2); MPDR one (carries 0 to 2 Icp).
  Series switches: NMOS w=2.3u l=0.13u per tail half unit (1.45u in pair B, none in the bleed); PMOS
    w=16u l=0.13u ng=4 per MP0 unit (KP0 on MP0, KPR m=2 on MPR).
  (The hand-written circuits/cp.spice's header gave every tail unit a 4u series NMOS; its
  netlist, and this sheet, have the ones above. This text follows the netlist.)
  cp_ea: see its own sheet (cp_ea). CC, CC2 cap_cmim 14u x 14u (0.3 pF).
  dum MOS capacitor: NMOS w=10u l=4u (about 0.6 pF).
  Logic: inverters w=0.5u/1u l=0.13u, pass and pull-down NMOS w=0.5u l=0.13u (static).
  Wire: none in this schematic (the drawn cell, layout/cp.tcl, gives its wiring through its
    extraction: 774 fF in all; vctl 40.7, pg 59.1, r 54.8, dum 46.4, ta 27.3 fF, where this sheet's
    estimates were 4, 3, 3, 3 and 1 fF).

Power at tt, idle, before the half units (code 1 then 50 uA): 248 uA from vdd (0.30 mW): reference 25 uA, replicas 100 uA,
  MP0 50 uA (into pair A), MPDR 50 uA (into pair B), error amplifiers and their
  biases about 20 uA. The output's own capacitance on vctl is about 0.1 pF.
Internal nodes for a deck: pg (MP0 gate), r (replica drain), dum, gd (MPDR gate): they
  start from the operating point; no initial condition is needed.

Notes from the hand-written netlist's body:
  reference: rppd into one diode-connected tail unit (always on); every tail unit of the
    pairs, this one included, has its own series NMOS under its source (see en above).
  code lines: rb1 follows icp_0, rb2 follows icp_1 (the base unit sits on nref).
  pair B (DN): idle dumps k Icp, DN pulse sinks it from vctl. k = 0.60: each tail unit and its
    series switch are narrower than pair A's (w=1.45u against 2.3u a half unit, same l; the
    narrow-width effect makes that 0.60 in current, from the bench). At w=1.5u (k 0.620 to 0.632
    at the cp bench, 0.645 in the model bench's pump deck) the full-rate lock point sat 0.011 to
    0.021 UI late of the eye centre, which with the 300 ppm's static error put the sampling phase
    0.015 to 0.03 UI late at every corner; 1.45u moves it 0.015 UI earlier at full rate and 0.022
    at half rate (the detector and pump deck at slow and fast, schematic, 2026-12-25;
    docs/failures/loop-bandwidth-detector-gain-fit.md). Why k is under 1: the detector's Reference pulses carry
    1/k times the Error pulses' width at the eye centre (hogge_pd's bench: k = 0.61 tt, 0.68 slow,
    0.60 fast); with equal currents the loop would have no lock point inside the eye (failure
    note hogge_pd-equal-pump-currents).
  error amplifiers: EA1 moves pg until v(r) = v(vctl), Miller capacitor CC from pg to r; EA2
    moves gd until v(dum) = v(vctl), CC2 from gd to dum.} 5906 -1900 0 0 0.25 0.25 {}
T {control logic: enb and the code complements} 150 -1920 0 0 0.3 0.3 {}
T {reference and code lines} 950 -1920 0 0 0.3 0.3 {}
T {replica source MPR, output source MP0, dummy source MPDR} 2150 -1920 0 0 0.3 0.3 {}
T {EA bias} 3050 -1920 0 0 0.3 0.3 {}
T {error amplifiers and Miller capacitors} 3450 -1920 0 0 0.3 0.3 {}
T {pair A (UP)} 150 -1400 0 0 0.3 0.3 {}
T {pair B (DN), k = 0.60} 1150 -1400 0 0 0.3 0.3 {}
T {replica RU} 2150 -1400 0 0 0.3 0.3 {}
T {replica RD} 3150 -1400 0 0 0.3 0.3 {}
T {dummy node: MOS capacitor and the bleed (en = 0 only)} 150 -800 0 0 0.3 0.3 {}
C {ipin.sym} -100 -1800 0 0 {name=p1 lab=upp}
C {ipin.sym} -100 -1770 0 0 {name=p2 lab=upn}
C {ipin.sym} -100 -1740 0 0 {name=p3 lab=dnp}
C {ipin.sym} -100 -1710 0 0 {name=p4 lab=dnn}
C {iopin.sym} -100 -1660 0 0 {name=p5 lab=vctl}
C {ipin.sym} -100 -1610 0 0 {name=p6 lab=icp_0}
C {ipin.sym} -100 -1580 0 0 {name=p7 lab=icp_1}
C {ipin.sym} -100 -1550 0 0 {name=p8 lab=en}
C {iopin.sym} -100 -1500 0 0 {name=p9 lab=vdd}
C {iopin.sym} -100 -1470 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1800 0 0 {name=IE_P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -1830 220 -1850 {}
C {lab_pin.sym} 220 -1850 0 1 {name=IE_P_s lab=vdd}
C {lab_pin.sym} 180 -1800 0 0 {name=IE_P_g lab=en}
N 220 -1770 220 -1750 {}
C {lab_pin.sym} 220 -1750 0 1 {name=IE_P_d lab=enb}
N 220 -1800 290 -1800 {}
C {lab_pin.sym} 290 -1800 0 1 {name=IE_P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1640 0 0 {name=IE_N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -1670 220 -1690 {}
C {lab_pin.sym} 220 -1690 0 1 {name=IE_N_d lab=enb}
C {lab_pin.sym} 180 -1640 0 0 {name=IE_N_g lab=en}
N 220 -1610 220 -1590 {}
C {lab_pin.sym} 220 -1590 0 1 {name=IE_N_s lab=vss}
N 220 -1640 290 -1640 {}
C {lab_pin.sym} 290 -1640 0 1 {name=IE_N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -1800 0 0 {name=I0_P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 -1830 470 -1850 {}
C {lab_pin.sym} 470 -1850 0 1 {name=I0_P_s lab=vdd}
C {lab_pin.sym} 430 -1800 0 0 {name=I0_P_g lab=icp_0}
N 470 -1770 470 -1750 {}
C {lab_pin.sym} 470 -1750 0 1 {name=I0_P_d lab=i0b}
N 470 -1800 540 -1800 {}
C {lab_pin.sym} 540 -1800 0 1 {name=I0_P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -1640 0 0 {name=I0_N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -1670 470 -1690 {}
C {lab_pin.sym} 470 -1690 0 1 {name=I0_N_d lab=i0b}
C {lab_pin.sym} 430 -1640 0 0 {name=I0_N_g lab=icp_0}
N 470 -1610 470 -1590 {}
C {lab_pin.sym} 470 -1590 0 1 {name=I0_N_s lab=vss}
N 470 -1640 540 -1640 {}
C {lab_pin.sym} 540 -1640 0 1 {name=I0_N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1800 0 0 {name=I1_P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -1830 720 -1850 {}
C {lab_pin.sym} 720 -1850 0 1 {name=I1_P_s lab=vdd}
C {lab_pin.sym} 680 -1800 0 0 {name=I1_P_g lab=icp_1}
N 720 -1770 720 -1750 {}
C {lab_pin.sym} 720 -1750 0 1 {name=I1_P_d lab=i1b}
N 720 -1800 790 -1800 {}
C {lab_pin.sym} 790 -1800 0 1 {name=I1_P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1640 0 0 {name=I1_N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -1670 720 -1690 {}
C {lab_pin.sym} 720 -1690 0 1 {name=I1_N_d lab=i1b}
C {lab_pin.sym} 680 -1640 0 0 {name=I1_N_g lab=icp_1}
N 720 -1610 720 -1590 {}
C {lab_pin.sym} 720 -1590 0 1 {name=I1_N_s lab=vss}
N 720 -1640 790 -1640 {}
C {lab_pin.sym} 790 -1640 0 1 {name=I1_N_b lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -1800 0 0 {name=RREF w=1u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -1830 0 0 {name=RREF_p lab=vdd}
C {lab_pin.sym} 1000 -1770 0 0 {name=RREF_m lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1640 0 0 {name=MNREF w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -1670 1000 -1690 {}
C {lab_pin.sym} 1000 -1690 0 1 {name=MNREF_d lab=nref}
C {lab_pin.sym} 960 -1640 0 0 {name=MNREF_g lab=nref}
N 1000 -1610 1000 -1590 {}
C {lab_pin.sym} 1000 -1590 0 1 {name=MNREF_s lab=sref}
N 1000 -1640 1070 -1640 {}
C {lab_pin.sym} 1070 -1640 0 1 {name=MNREF_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1480 0 0 {name=KREF w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -1510 1000 -1530 {}
C {lab_pin.sym} 1000 -1530 0 1 {name=KREF_d lab=sref}
C {lab_pin.sym} 960 -1480 0 0 {name=KREF_g lab=vdd}
N 1000 -1450 1000 -1430 {}
C {lab_pin.sym} 1000 -1430 0 1 {name=KREF_s lab=vss}
N 1000 -1480 1070 -1480 {}
C {lab_pin.sym} 1070 -1480 0 1 {name=KREF_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1800 0 0 {name=PR1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -1830 1320 -1850 {}
C {lab_pin.sym} 1320 -1850 0 1 {name=PR1_d lab=rb1}
C {lab_pin.sym} 1280 -1800 0 0 {name=PR1_g lab=icp_0}
N 1320 -1770 1320 -1750 {}
C {lab_pin.sym} 1320 -1750 0 1 {name=PR1_s lab=nref}
N 1320 -1800 1390 -1800 {}
C {lab_pin.sym} 1390 -1800 0 1 {name=PR1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1640 0 0 {name=DR1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -1670 1320 -1690 {}
C {lab_pin.sym} 1320 -1690 0 1 {name=DR1_d lab=rb1}
C {lab_pin.sym} 1280 -1640 0 0 {name=DR1_g lab=i0b}
N 1320 -1610 1320 -1590 {}
C {lab_pin.sym} 1320 -1590 0 1 {name=DR1_s lab=vss}
N 1320 -1640 1390 -1640 {}
C {lab_pin.sym} 1390 -1640 0 1 {name=DR1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -1800 0 0 {name=PR2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 -1830 1570 -1850 {}
C {lab_pin.sym} 1570 -1850 0 1 {name=PR2_d lab=rb2}
C {lab_pin.sym} 1530 -1800 0 0 {name=PR2_g lab=icp_1}
N 1570 -1770 1570 -1750 {}
C {lab_pin.sym} 1570 -1750 0 1 {name=PR2_s lab=nref}
N 1570 -1800 1640 -1800 {}
C {lab_pin.sym} 1640 -1800 0 1 {name=PR2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -1640 0 0 {name=DR2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 -1670 1570 -1690 {}
C {lab_pin.sym} 1570 -1690 0 1 {name=DR2_d lab=rb2}
C {lab_pin.sym} 1530 -1640 0 0 {name=DR2_g lab=i1b}
N 1570 -1610 1570 -1590 {}
C {lab_pin.sym} 1570 -1590 0 1 {name=DR2_s lab=vss}
N 1570 -1640 1640 -1640 {}
C {lab_pin.sym} 1640 -1640 0 1 {name=DR2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1800 0 0 {name=KPR w=16u l=0.13u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2220 -1830 2220 -1850 {}
C {lab_pin.sym} 2220 -1850 0 1 {name=KPR_s lab=vdd}
C {lab_pin.sym} 2180 -1800 0 0 {name=KPR_g lab=vss}
N 2220 -1770 2220 -1750 {}
C {lab_pin.sym} 2220 -1750 0 1 {name=KPR_d lab=spr}
N 2220 -1800 2290 -1800 {}
C {lab_pin.sym} 2290 -1800 0 1 {name=KPR_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1640 0 0 {name=MPR w=48u l=1u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2220 -1670 2220 -1690 {}
C {lab_pin.sym} 2220 -1690 0 1 {name=MPR_s lab=spr}
C {lab_pin.sym} 2180 -1640 0 0 {name=MPR_g lab=pg}
N 2220 -1610 2220 -1590 {}
C {lab_pin.sym} 2220 -1590 0 1 {name=MPR_d lab=r}
N 2220 -1640 2290 -1640 {}
C {lab_pin.sym} 2290 -1640 0 1 {name=MPR_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1800 0 0 {name=KP0 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -1830 2520 -1850 {}
C {lab_pin.sym} 2520 -1850 0 1 {name=KP0_s lab=vdd}
C {lab_pin.sym} 2480 -1800 0 0 {name=KP0_g lab=enb}
N 2520 -1770 2520 -1750 {}
C {lab_pin.sym} 2520 -1750 0 1 {name=KP0_d lab=sp0}
N 2520 -1800 2590 -1800 {}
C {lab_pin.sym} 2590 -1800 0 1 {name=KP0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1640 0 0 {name=MP0 w=48u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -1670 2520 -1690 {}
C {lab_pin.sym} 2520 -1690 0 1 {name=MP0_s lab=sp0}
C {lab_pin.sym} 2480 -1640 0 0 {name=MP0_g lab=pg}
N 2520 -1610 2520 -1590 {}
C {lab_pin.sym} 2520 -1590 0 1 {name=MP0_d lab=vctl}
N 2520 -1640 2590 -1640 {}
C {lab_pin.sym} 2590 -1640 0 1 {name=MP0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1640 0 0 {name=MPDR w=48u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 -1670 2820 -1690 {}
C {lab_pin.sym} 2820 -1690 0 1 {name=MPDR_s lab=vdd}
C {lab_pin.sym} 2780 -1640 0 0 {name=MPDR_g lab=gd}
N 2820 -1610 2820 -1590 {}
C {lab_pin.sym} 2820 -1590 0 1 {name=MPDR_d lab=dum}
N 2820 -1640 2890 -1640 {}
C {lab_pin.sym} 2890 -1640 0 1 {name=MPDR_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1800 0 0 {name=MPPB w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 -1830 3120 -1850 {}
C {lab_pin.sym} 3120 -1850 0 1 {name=MPPB_s lab=vdd}
C {lab_pin.sym} 3080 -1800 0 0 {name=MPPB_g lab=pb}
N 3120 -1770 3120 -1750 {}
C {lab_pin.sym} 3120 -1750 0 1 {name=MPPB_d lab=pb}
N 3120 -1800 3190 -1800 {}
C {lab_pin.sym} 3190 -1800 0 1 {name=MPPB_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1640 0 0 {name=MNPB w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 -1670 3120 -1690 {}
C {lab_pin.sym} 3120 -1690 0 1 {name=MNPB_d lab=pb}
C {lab_pin.sym} 3080 -1640 0 0 {name=MNPB_g lab=nref}
N 3120 -1610 3120 -1590 {}
C {lab_pin.sym} 3120 -1590 0 1 {name=MNPB_s lab=spb}
N 3120 -1640 3190 -1640 {}
C {lab_pin.sym} 3190 -1640 0 1 {name=MNPB_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1480 0 0 {name=KPB w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 -1510 3120 -1530 {}
C {lab_pin.sym} 3120 -1530 0 1 {name=KPB_d lab=spb}
C {lab_pin.sym} 3080 -1480 0 0 {name=KPB_g lab=vdd}
N 3120 -1450 3120 -1430 {}
C {lab_pin.sym} 3120 -1430 0 1 {name=KPB_s lab=vss}
N 3120 -1480 3190 -1480 {}
C {lab_pin.sym} 3190 -1480 0 1 {name=KPB_b lab=vss}
C {cp_ea.sym} 3600 -1750 0 0 {name=XEA1}
C {lab_pin.sym} 3500 -1790 0 0 {name=XEA1_inp lab=r}
C {lab_pin.sym} 3500 -1770 0 0 {name=XEA1_inn lab=vctl}
C {lab_pin.sym} 3700 -1750 0 1 {name=XEA1_out lab=pg}
C {lab_pin.sym} 3500 -1730 0 0 {name=XEA1_nb lab=nref}
C {lab_pin.sym} 3500 -1710 0 0 {name=XEA1_pb lab=pb}
C {lab_pin.sym} 3600 -1830 0 1 {name=XEA1_vdd lab=vdd}
C {lab_pin.sym} 3600 -1670 0 1 {name=XEA1_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 -1750 0 0 {name=CC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -1780 0 0 {name=CC_p lab=pg}
C {lab_pin.sym} 3900 -1720 0 0 {name=CC_m lab=r}
C {cp_ea.sym} 3600 -1450 0 0 {name=XEA2}
C {lab_pin.sym} 3500 -1490 0 0 {name=XEA2_inp lab=dum}
C {lab_pin.sym} 3500 -1470 0 0 {name=XEA2_inn lab=vctl}
C {lab_pin.sym} 3700 -1450 0 1 {name=XEA2_out lab=gd}
C {lab_pin.sym} 3500 -1430 0 0 {name=XEA2_nb lab=nref}
C {lab_pin.sym} 3500 -1410 0 0 {name=XEA2_pb lab=pb}
C {lab_pin.sym} 3600 -1530 0 1 {name=XEA2_vdd lab=vdd}
C {lab_pin.sym} 3600 -1370 0 1 {name=XEA2_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 -1450 0 0 {name=CC2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -1480 0 0 {name=CC2_p lab=gd}
C {lab_pin.sym} 3900 -1420 0 0 {name=CC2_m lab=dum}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1300 0 0 {name=SA1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -1330 220 -1350 {}
C {lab_pin.sym} 220 -1350 0 1 {name=SA1_d lab=vctl}
C {lab_pin.sym} 180 -1300 0 0 {name=SA1_g lab=upn}
N 220 -1270 220 -1250 {}
C {lab_pin.sym} 220 -1250 0 1 {name=SA1_s lab=ta}
N 220 -1300 290 -1300 {}
C {lab_pin.sym} 290 -1300 0 1 {name=SA1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -1300 0 0 {name=SA2 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -1330 470 -1350 {}
C {lab_pin.sym} 470 -1350 0 1 {name=SA2_d lab=dum}
C {lab_pin.sym} 430 -1300 0 0 {name=SA2_g lab=upp}
N 470 -1270 470 -1250 {}
C {lab_pin.sym} 470 -1250 0 1 {name=SA2_s lab=ta}
N 470 -1300 540 -1300 {}
C {lab_pin.sym} 540 -1300 0 1 {name=SA2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1140 0 0 {name=TA0 w=2.3u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 220 -1170 220 -1190 {}
C {lab_pin.sym} 220 -1190 0 1 {name=TA0_d lab=ta}
C {lab_pin.sym} 180 -1140 0 0 {name=TA0_g lab=nref}
N 220 -1110 220 -1090 {}
C {lab_pin.sym} 220 -1090 0 1 {name=TA0_s lab=sa0}
N 220 -1140 290 -1140 {}
C {lab_pin.sym} 290 -1140 0 1 {name=TA0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -1140 0 0 {name=TA1 w=2.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -1170 470 -1190 {}
C {lab_pin.sym} 470 -1190 0 1 {name=TA1_d lab=ta}
C {lab_pin.sym} 430 -1140 0 0 {name=TA1_g lab=rb1}
N 470 -1110 470 -1090 {}
C {lab_pin.sym} 470 -1090 0 1 {name=TA1_s lab=sa1}
N 470 -1140 540 -1140 {}
C {lab_pin.sym} 540 -1140 0 1 {name=TA1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1140 0 0 {name=TA2 w=2.3u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 720 -1170 720 -1190 {}
C {lab_pin.sym} 720 -1190 0 1 {name=TA2_d lab=ta}
C {lab_pin.sym} 680 -1140 0 0 {name=TA2_g lab=rb2}
N 720 -1110 720 -1090 {}
C {lab_pin.sym} 720 -1090 0 1 {name=TA2_s lab=sa2}
N 720 -1140 790 -1140 {}
C {lab_pin.sym} 790 -1140 0 1 {name=TA2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -980 0 0 {name=KA0 w=2.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 220 -1010 220 -1030 {}
C {lab_pin.sym} 220 -1030 0 1 {name=KA0_d lab=sa0}
C {lab_pin.sym} 180 -980 0 0 {name=KA0_g lab=en}
N 220 -950 220 -930 {}
C {lab_pin.sym} 220 -930 0 1 {name=KA0_s lab=vss}
N 220 -980 290 -980 {}
C {lab_pin.sym} 290 -980 0 1 {name=KA0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -980 0 0 {name=KA1 w=2.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -1010 470 -1030 {}
C {lab_pin.sym} 470 -1030 0 1 {name=KA1_d lab=sa1}
C {lab_pin.sym} 430 -980 0 0 {name=KA1_g lab=en}
N 470 -950 470 -930 {}
C {lab_pin.sym} 470 -930 0 1 {name=KA1_s lab=vss}
N 470 -980 540 -980 {}
C {lab_pin.sym} 540 -980 0 1 {name=KA1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -980 0 0 {name=KA2 w=2.3u l=0.13u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 720 -1010 720 -1030 {}
C {lab_pin.sym} 720 -1030 0 1 {name=KA2_d lab=sa2}
C {lab_pin.sym} 680 -980 0 0 {name=KA2_g lab=en}
N 720 -950 720 -930 {}
C {lab_pin.sym} 720 -930 0 1 {name=KA2_s lab=vss}
N 720 -980 790 -980 {}
C {lab_pin.sym} 790 -980 0 1 {name=KA2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1300 0 0 {name=SB1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -1330 1220 -1350 {}
C {lab_pin.sym} 1220 -1350 0 1 {name=SB1_d lab=vctl}
C {lab_pin.sym} 1180 -1300 0 0 {name=SB1_g lab=dnp}
N 1220 -1270 1220 -1250 {}
C {lab_pin.sym} 1220 -1250 0 1 {name=SB1_s lab=tb}
N 1220 -1300 1290 -1300 {}
C {lab_pin.sym} 1290 -1300 0 1 {name=SB1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -1300 0 0 {name=SB2 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -1330 1470 -1350 {}
C {lab_pin.sym} 1470 -1350 0 1 {name=SB2_d lab=dum}
C {lab_pin.sym} 1430 -1300 0 0 {name=SB2_g lab=dnn}
N 1470 -1270 1470 -1250 {}
C {lab_pin.sym} 1470 -1250 0 1 {name=SB2_s lab=tb}
N 1470 -1300 1540 -1300 {}
C {lab_pin.sym} 1540 -1300 0 1 {name=SB2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1140 0 0 {name=TB0 w=1.45u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 1220 -1170 1220 -1190 {}
C {lab_pin.sym} 1220 -1190 0 1 {name=TB0_d lab=tb}
C {lab_pin.sym} 1180 -1140 0 0 {name=TB0_g lab=nref}
N 1220 -1110 1220 -1090 {}
C {lab_pin.sym} 1220 -1090 0 1 {name=TB0_s lab=sb0}
N 1220 -1140 1290 -1140 {}
C {lab_pin.sym} 1290 -1140 0 1 {name=TB0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -1140 0 0 {name=TB1 w=1.45u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -1170 1470 -1190 {}
C {lab_pin.sym} 1470 -1190 0 1 {name=TB1_d lab=tb}
C {lab_pin.sym} 1430 -1140 0 0 {name=TB1_g lab=rb1}
N 1470 -1110 1470 -1090 {}
C {lab_pin.sym} 1470 -1090 0 1 {name=TB1_s lab=sb1}
N 1470 -1140 1540 -1140 {}
C {lab_pin.sym} 1540 -1140 0 1 {name=TB1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1140 0 0 {name=TB2 w=1.45u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 1720 -1170 1720 -1190 {}
C {lab_pin.sym} 1720 -1190 0 1 {name=TB2_d lab=tb}
C {lab_pin.sym} 1680 -1140 0 0 {name=TB2_g lab=rb2}
N 1720 -1110 1720 -1090 {}
C {lab_pin.sym} 1720 -1090 0 1 {name=TB2_s lab=sb2}
N 1720 -1140 1790 -1140 {}
C {lab_pin.sym} 1790 -1140 0 1 {name=TB2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -980 0 0 {name=KB0 w=1.45u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 1220 -1010 1220 -1030 {}
C {lab_pin.sym} 1220 -1030 0 1 {name=KB0_d lab=sb0}
C {lab_pin.sym} 1180 -980 0 0 {name=KB0_g lab=en}
N 1220 -950 1220 -930 {}
C {lab_pin.sym} 1220 -930 0 1 {name=KB0_s lab=vss}
N 1220 -980 1290 -980 {}
C {lab_pin.sym} 1290 -980 0 1 {name=KB0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -980 0 0 {name=KB1 w=1.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -1010 1470 -1030 {}
C {lab_pin.sym} 1470 -1030 0 1 {name=KB1_d lab=sb1}
C {lab_pin.sym} 1430 -980 0 0 {name=KB1_g lab=en}
N 1470 -950 1470 -930 {}
C {lab_pin.sym} 1470 -930 0 1 {name=KB1_s lab=vss}
N 1470 -980 1540 -980 {}
C {lab_pin.sym} 1540 -980 0 1 {name=KB1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -980 0 0 {name=KB2 w=1.45u l=0.13u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 1720 -1010 1720 -1030 {}
C {lab_pin.sym} 1720 -1030 0 1 {name=KB2_d lab=sb2}
C {lab_pin.sym} 1680 -980 0 0 {name=KB2_g lab=en}
N 1720 -950 1720 -930 {}
C {lab_pin.sym} 1720 -930 0 1 {name=KB2_s lab=vss}
N 1720 -980 1790 -980 {}
C {lab_pin.sym} 1790 -980 0 1 {name=KB2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1300 0 0 {name=SRU1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -1330 2220 -1350 {}
C {lab_pin.sym} 2220 -1350 0 1 {name=SRU1_d lab=r}
C {lab_pin.sym} 2180 -1300 0 0 {name=SRU1_g lab=upp}
N 2220 -1270 2220 -1250 {}
C {lab_pin.sym} 2220 -1250 0 1 {name=SRU1_s lab=tru}
N 2220 -1300 2290 -1300 {}
C {lab_pin.sym} 2290 -1300 0 1 {name=SRU1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -1300 0 0 {name=SRU2 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2470 -1330 2470 -1350 {}
C {lab_pin.sym} 2470 -1350 0 1 {name=SRU2_d lab=r}
C {lab_pin.sym} 2430 -1300 0 0 {name=SRU2_g lab=upn}
N 2470 -1270 2470 -1250 {}
C {lab_pin.sym} 2470 -1250 0 1 {name=SRU2_s lab=tru}
N 2470 -1300 2540 -1300 {}
C {lab_pin.sym} 2540 -1300 0 1 {name=SRU2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1140 0 0 {name=TRU0 w=2.3u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 2220 -1170 2220 -1190 {}
C {lab_pin.sym} 2220 -1190 0 1 {name=TRU0_d lab=tru}
C {lab_pin.sym} 2180 -1140 0 0 {name=TRU0_g lab=nref}
N 2220 -1110 2220 -1090 {}
C {lab_pin.sym} 2220 -1090 0 1 {name=TRU0_s lab=su0}
N 2220 -1140 2290 -1140 {}
C {lab_pin.sym} 2290 -1140 0 1 {name=TRU0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -1140 0 0 {name=TRU1 w=2.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2470 -1170 2470 -1190 {}
C {lab_pin.sym} 2470 -1190 0 1 {name=TRU1_d lab=tru}
C {lab_pin.sym} 2430 -1140 0 0 {name=TRU1_g lab=rb1}
N 2470 -1110 2470 -1090 {}
C {lab_pin.sym} 2470 -1090 0 1 {name=TRU1_s lab=su1}
N 2470 -1140 2540 -1140 {}
C {lab_pin.sym} 2540 -1140 0 1 {name=TRU1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -1140 0 0 {name=TRU2 w=2.3u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 2720 -1170 2720 -1190 {}
C {lab_pin.sym} 2720 -1190 0 1 {name=TRU2_d lab=tru}
C {lab_pin.sym} 2680 -1140 0 0 {name=TRU2_g lab=rb2}
N 2720 -1110 2720 -1090 {}
C {lab_pin.sym} 2720 -1090 0 1 {name=TRU2_s lab=su2}
N 2720 -1140 2790 -1140 {}
C {lab_pin.sym} 2790 -1140 0 1 {name=TRU2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -980 0 0 {name=KU0 w=2.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 2220 -1010 2220 -1030 {}
C {lab_pin.sym} 2220 -1030 0 1 {name=KU0_d lab=su0}
C {lab_pin.sym} 2180 -980 0 0 {name=KU0_g lab=vdd}
N 2220 -950 2220 -930 {}
C {lab_pin.sym} 2220 -930 0 1 {name=KU0_s lab=vss}
N 2220 -980 2290 -980 {}
C {lab_pin.sym} 2290 -980 0 1 {name=KU0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -980 0 0 {name=KU1 w=2.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2470 -1010 2470 -1030 {}
C {lab_pin.sym} 2470 -1030 0 1 {name=KU1_d lab=su1}
C {lab_pin.sym} 2430 -980 0 0 {name=KU1_g lab=vdd}
N 2470 -950 2470 -930 {}
C {lab_pin.sym} 2470 -930 0 1 {name=KU1_s lab=vss}
N 2470 -980 2540 -980 {}
C {lab_pin.sym} 2540 -980 0 1 {name=KU1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -980 0 0 {name=KU2 w=2.3u l=0.13u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 2720 -1010 2720 -1030 {}
C {lab_pin.sym} 2720 -1030 0 1 {name=KU2_d lab=su2}
C {lab_pin.sym} 2680 -980 0 0 {name=KU2_g lab=vdd}
N 2720 -950 2720 -930 {}
C {lab_pin.sym} 2720 -930 0 1 {name=KU2_s lab=vss}
N 2720 -980 2790 -980 {}
C {lab_pin.sym} 2790 -980 0 1 {name=KU2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -1300 0 0 {name=SRD1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 -1330 3220 -1350 {}
C {lab_pin.sym} 3220 -1350 0 1 {name=SRD1_d lab=r}
C {lab_pin.sym} 3180 -1300 0 0 {name=SRD1_g lab=dnp}
N 3220 -1270 3220 -1250 {}
C {lab_pin.sym} 3220 -1250 0 1 {name=SRD1_s lab=trd}
N 3220 -1300 3290 -1300 {}
C {lab_pin.sym} 3290 -1300 0 1 {name=SRD1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -1300 0 0 {name=SRD2 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3470 -1330 3470 -1350 {}
C {lab_pin.sym} 3470 -1350 0 1 {name=SRD2_d lab=r}
C {lab_pin.sym} 3430 -1300 0 0 {name=SRD2_g lab=dnn}
N 3470 -1270 3470 -1250 {}
C {lab_pin.sym} 3470 -1250 0 1 {name=SRD2_s lab=trd}
N 3470 -1300 3540 -1300 {}
C {lab_pin.sym} 3540 -1300 0 1 {name=SRD2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -1140 0 0 {name=TRD0 w=2.3u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3220 -1170 3220 -1190 {}
C {lab_pin.sym} 3220 -1190 0 1 {name=TRD0_d lab=trd}
C {lab_pin.sym} 3180 -1140 0 0 {name=TRD0_g lab=nref}
N 3220 -1110 3220 -1090 {}
C {lab_pin.sym} 3220 -1090 0 1 {name=TRD0_s lab=sd0}
N 3220 -1140 3290 -1140 {}
C {lab_pin.sym} 3290 -1140 0 1 {name=TRD0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -1140 0 0 {name=TRD1 w=2.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3470 -1170 3470 -1190 {}
C {lab_pin.sym} 3470 -1190 0 1 {name=TRD1_d lab=trd}
C {lab_pin.sym} 3430 -1140 0 0 {name=TRD1_g lab=rb1}
N 3470 -1110 3470 -1090 {}
C {lab_pin.sym} 3470 -1090 0 1 {name=TRD1_s lab=sd1}
N 3470 -1140 3540 -1140 {}
C {lab_pin.sym} 3540 -1140 0 1 {name=TRD1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -1140 0 0 {name=TRD2 w=2.3u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 3720 -1170 3720 -1190 {}
C {lab_pin.sym} 3720 -1190 0 1 {name=TRD2_d lab=trd}
C {lab_pin.sym} 3680 -1140 0 0 {name=TRD2_g lab=rb2}
N 3720 -1110 3720 -1090 {}
C {lab_pin.sym} 3720 -1090 0 1 {name=TRD2_s lab=sd2}
N 3720 -1140 3790 -1140 {}
C {lab_pin.sym} 3790 -1140 0 1 {name=TRD2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -980 0 0 {name=KD0 w=2.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3220 -1010 3220 -1030 {}
C {lab_pin.sym} 3220 -1030 0 1 {name=KD0_d lab=sd0}
C {lab_pin.sym} 3180 -980 0 0 {name=KD0_g lab=vdd}
N 3220 -950 3220 -930 {}
C {lab_pin.sym} 3220 -930 0 1 {name=KD0_s lab=vss}
N 3220 -980 3290 -980 {}
C {lab_pin.sym} 3290 -980 0 1 {name=KD0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -980 0 0 {name=KD1 w=2.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3470 -1010 3470 -1030 {}
C {lab_pin.sym} 3470 -1030 0 1 {name=KD1_d lab=sd1}
C {lab_pin.sym} 3430 -980 0 0 {name=KD1_g lab=vdd}
N 3470 -950 3470 -930 {}
C {lab_pin.sym} 3470 -930 0 1 {name=KD1_s lab=vss}
N 3470 -980 3540 -980 {}
C {lab_pin.sym} 3540 -980 0 1 {name=KD1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -980 0 0 {name=KD2 w=2.3u l=0.13u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 3720 -1010 3720 -1030 {}
C {lab_pin.sym} 3720 -1030 0 1 {name=KD2_d lab=sd2}
C {lab_pin.sym} 3680 -980 0 0 {name=KD2_g lab=vdd}
N 3720 -950 3720 -930 {}
C {lab_pin.sym} 3720 -930 0 1 {name=KD2_s lab=vss}
N 3720 -980 3790 -980 {}
C {lab_pin.sym} 3790 -980 0 1 {name=KD2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=CDUM w=10u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -730 220 -750 {}
C {lab_pin.sym} 220 -750 0 1 {name=CDUM_d lab=vss}
C {lab_pin.sym} 180 -700 0 0 {name=CDUM_g lab=dum}
N 220 -670 220 -650 {}
C {lab_pin.sym} 220 -650 0 1 {name=CDUM_s lab=vss}
N 220 -700 290 -700 {}
C {lab_pin.sym} 290 -700 0 1 {name=CDUM_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -700 0 0 {name=SBL w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -730 470 -750 {}
C {lab_pin.sym} 470 -750 0 1 {name=SBL_d lab=dum}
C {lab_pin.sym} 430 -700 0 0 {name=SBL_g lab=enb}
N 470 -670 470 -650 {}
C {lab_pin.sym} 470 -650 0 1 {name=SBL_s lab=tbl}
N 470 -700 540 -700 {}
C {lab_pin.sym} 540 -700 0 1 {name=SBL_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -540 0 0 {name=TBL0 w=1.45u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 470 -570 470 -590 {}
C {lab_pin.sym} 470 -590 0 1 {name=TBL0_d lab=tbl}
C {lab_pin.sym} 430 -540 0 0 {name=TBL0_g lab=nref}
N 470 -510 470 -490 {}
C {lab_pin.sym} 470 -490 0 1 {name=TBL0_s lab=vss}
N 470 -540 540 -540 {}
C {lab_pin.sym} 540 -540 0 1 {name=TBL0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -540 0 0 {name=TBL1 w=1.45u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -570 720 -590 {}
C {lab_pin.sym} 720 -590 0 1 {name=TBL1_d lab=tbl}
C {lab_pin.sym} 680 -540 0 0 {name=TBL1_g lab=rb1}
N 720 -510 720 -490 {}
C {lab_pin.sym} 720 -490 0 1 {name=TBL1_s lab=vss}
N 720 -540 790 -540 {}
C {lab_pin.sym} 790 -540 0 1 {name=TBL1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -540 0 0 {name=TBL2 w=1.45u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 970 -570 970 -590 {}
C {lab_pin.sym} 970 -590 0 1 {name=TBL2_d lab=tbl}
C {lab_pin.sym} 930 -540 0 0 {name=TBL2_g lab=rb2}
N 970 -510 970 -490 {}
C {lab_pin.sym} 970 -490 0 1 {name=TBL2_s lab=vss}
N 970 -540 1040 -540 {}
C {lab_pin.sym} 1040 -540 0 1 {name=TBL2_b lab=vss}
