v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term: trimmed differential input termination, 100 ohm, two 50 ohm legs to the common mode.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/term.spice)
puts the prefix x in front of each kit device and subcircuit (in0 here is xin0 there).

Topology: each leg (inp to vcm, inn to vcm) is a fixed rppd (rm) in parallel with five
binary-weighted branches, each a resistor (rb0..rb4) in series with an lv PMOS switch on the
vcm side. Five inverters in the block turn the trim inputs into the switch gates, shared by
both legs. Each leg is drawn as eight identical slices of 400 ohm in parallel (every resistor
m = 8 of one geometry, every switch 8 times the slice's width and fingers), so that term_cal's
replica, one slice, tracks the leg in sheet resistance, head resistance and switch resistance.

Ports: inp inn vcm trim_0 trim_1 trim_2 trim_3 trim_4 vdd vss
  inp, inn   the pad nodes (through pad_esd), at vcm with up to +-0.2 V of signal.
  vcm        the common mode, 0.46 vcc (1.09 to 1.21 V over corners), held by bias.
  trim_k     CMOS (0 / vdd), LSB first. trim_k = 1 switches branch k of both legs in.
  vdd, vss   1.2 V CMOS supply (inverters, PMOS wells), ground (resistor substrate).

Code: c = sum trim_k 2^k. Each leg's conductance is G(c) = Gm + sum trim_k 2^k Gb, branch k
being 2^k times the LSB branch at tt, so rdiff = 2 / G(c) falls monotonically as c rises:
code 0 is the highest resistance, code 31 the lowest. The code sweep (DC, vcm from a source)
gives rdiff 116.2 ohm at code 0, 99.5 at code 15 and 86.2 at code 31 at tt (128.8 / 110.4 /
96.2 slow, 104.7 / 88.6 / 76.5 fast), steps of 0.84 to 1.12% at tt; every step is positive at
the three corners (at least 0.37%, at fast's 7 -> 8). The calibration lands on code 15 at tt,
27 slow and 4 fast (term bench, no mismatch).

Branch resistors: bits 0..2 are rhigh, bits 3..4 rppd. The LSB branches must be tens of kohm,
and rppd at its minimum width (0.5 um) would need 9 to 37 um2 a slice for them, whose
capacitance to substrate hangs on the pads: with all branches rppd (and full-width MSB switches)
the block showed 104 fF a side at 5 GHz at code 15, against 48 fF as drawn here, and the pad
bench's return loss was 12.8 dB at tt. rhigh at 0.5 um needs a fifth of the area. rhigh's corners differ
from rppd's (+5% slow at 100 C, -20% fast at 0 C, against rppd's +11.6% and -10.4%): bits 0..2
together stay below bit 3 (at most 7.84 LSB at fast), so the code stays monotonic, and the
replica uses the same materials, so the calibration tracks either.

Switches: lv PMOS, l = 0.13 um. Their source and drain sit at vcm, so a gate at vss gives
|Vgs| = vcm (1.09 to 1.21 V) and a gate at vdd turns them off (Vgs = vdd - vcm, about
+0.05 V). NMOS gated at vdd would have only vdd - vcm of drive. Wells at vdd: the body sits
0.05 V above the source; the off switch's drain follows the pad up to vcm + 0.2 V, at most
0.15 V above the well, and the largest terminal difference is the gate's 1.26 V at the fast
corner, inside the 1.32 V limit of lv devices. The switch on the vcm side keeps its drain and
gate capacitance behind the branch resistor, away from the pad.} 2970 -900 0 0 0.25 0.25 {}
T {Sizes (one slice; the leg is eight of them; Ron about 2.1 kohm um at tt, +34% slow, -27% fast):
  rm   rppd w = 4 um, l = 6.9 um, about 460 ohm (57.5 ohm a leg): code 0 stays above 50 ohm a
       leg at the fast corner (rppd -10%), so the calibration always has codes on both sides.
  branch k in all (resistor and switch) 41.8 kohm / 2^k, so one code step is 0.19 mS a leg at
       tt (0.95% of 20 mS); 31 steps cover the 4.4 mS that the leg lacks at the slow corner
       (rppd +11.6%, switches +34%) with 3.8% to spare, and code 0 is 4.7% above at fast.
  rb0..rb2 rhigh w = 0.5 um, l = 11.51 / 5.707 / 2.804 um (37.6 / 18.8 / 9.4 kohm, heads
       included), with switches w = 0.5 / 1 / 2 um (4.2 / 2.1 / 1.05 kohm: a tenth of the branch).
  rb3, rb4 rppd w = 0.5 um, l = 7.89 / 3.81 um (4.17 / 2.09 kohm), with switches w = 2 / 4 um
       (1.05 / 0.52 kohm: a fifth of the branch, half the width a tenth would need, to halve
       the drain capacitance that an off MSB switch hangs behind 260 to 520 ohm on the pad).
  Switch fingers: 0.5 um for bit 0, 1 um for the others.
  inverters: nmos 0.5/0.13, pmos 1/0.13; they only hold static gates (about 60 fF of switch
       gate for bit 4).
  wire: none in this schematic (the drawn cell, layout/term.tcl, gives it through its extraction:
       297 fF in all; vcm 97.9 fF, g0..g4 4.9 to 14.1 fF, inp 18.0 and inn 17.8 fF, where this
       sheet's estimates were 5 fF, 10 fF each and none). The lane adds the wire from the pads.
Capacitance a side (differential mode, AC of the block alone at 5 GHz, tt): 78 fF at code 0,
48 fF at code 15, 29 fF at code 31 (42 fF slow at code 26, 70 fF fast at code 4).} 3718 -900 0 0 0.25 0.25 {}
T {inp leg: fixed rppd and five branches} 300 -820 0 0 0.3 0.3 {}
T {inn leg} 1600 -820 0 0 0.3 0.3 {}
T {gate drivers: g_k = not trim_k} 300 -360 0 0 0.3 0.3 {}
C {iopin.sym} -100 -800 0 0 {name=p1 lab=inp}
C {iopin.sym} -100 -770 0 0 {name=p2 lab=inn}
C {iopin.sym} -100 -740 0 0 {name=p3 lab=vcm}
C {ipin.sym} -100 -690 0 0 {name=p4 lab=trim_0}
C {ipin.sym} -100 -660 0 0 {name=p5 lab=trim_1}
C {ipin.sym} -100 -630 0 0 {name=p6 lab=trim_2}
C {ipin.sym} -100 -600 0 0 {name=p7 lab=trim_3}
C {ipin.sym} -100 -570 0 0 {name=p8 lab=trim_4}
C {iopin.sym} -100 -520 0 0 {name=p9 lab=vdd}
C {iopin.sym} -100 -490 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=rmp w=4e-6 l=6.9e-6 model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 300 -730 0 0 {name=rmp_p lab=inp}
C {lab_pin.sym} 300 -670 0 0 {name=rmp_m lab=vcm}
C {sg13g2_pr/rhigh.sym} 500 -700 0 0 {name=rp0 w=0.5e-6 l=11.51e-6 model=rhigh body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 500 -730 0 0 {name=rp0_p lab=inp}
C {lab_pin.sym} 500 -670 0 0 {name=rp0_m lab=np0}
C {sg13g2_pr/rhigh.sym} 700 -700 0 0 {name=rp1 w=0.5e-6 l=5.707e-6 model=rhigh body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 700 -730 0 0 {name=rp1_p lab=inp}
C {lab_pin.sym} 700 -670 0 0 {name=rp1_m lab=np1}
C {sg13g2_pr/rhigh.sym} 900 -700 0 0 {name=rp2 w=0.5e-6 l=2.804e-6 model=rhigh body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 900 -730 0 0 {name=rp2_p lab=inp}
C {lab_pin.sym} 900 -670 0 0 {name=rp2_m lab=np2}
C {sg13g2_pr/rppd.sym} 1100 -700 0 0 {name=rp3 w=0.5e-6 l=7.89e-6 model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 1100 -730 0 0 {name=rp3_p lab=inp}
C {lab_pin.sym} 1100 -670 0 0 {name=rp3_m lab=np3}
C {sg13g2_pr/rppd.sym} 1300 -700 0 0 {name=rp4 w=0.5e-6 l=3.81e-6 model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 1300 -730 0 0 {name=rp4_p lab=inp}
C {lab_pin.sym} 1300 -670 0 0 {name=rp4_m lab=np4}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -520 0 0 {name=sp0 w=4e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=x}
N 500 -550 500 -570 {}
C {lab_pin.sym} 500 -570 0 1 {name=sp0_s lab=vcm}
C {lab_pin.sym} 460 -520 0 0 {name=sp0_g lab=g0}
N 500 -490 500 -470 {}
C {lab_pin.sym} 500 -470 0 1 {name=sp0_d lab=np0}
N 500 -520 570 -520 {}
C {lab_pin.sym} 570 -520 0 1 {name=sp0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -520 0 0 {name=sp1 w=8e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=x}
N 700 -550 700 -570 {}
C {lab_pin.sym} 700 -570 0 1 {name=sp1_s lab=vcm}
C {lab_pin.sym} 660 -520 0 0 {name=sp1_g lab=g1}
N 700 -490 700 -470 {}
C {lab_pin.sym} 700 -470 0 1 {name=sp1_d lab=np1}
N 700 -520 770 -520 {}
C {lab_pin.sym} 770 -520 0 1 {name=sp1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -520 0 0 {name=sp2 w=16e-6 l=0.13e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=x}
N 900 -550 900 -570 {}
C {lab_pin.sym} 900 -570 0 1 {name=sp2_s lab=vcm}
C {lab_pin.sym} 860 -520 0 0 {name=sp2_g lab=g2}
N 900 -490 900 -470 {}
C {lab_pin.sym} 900 -470 0 1 {name=sp2_d lab=np2}
N 900 -520 970 -520 {}
C {lab_pin.sym} 970 -520 0 1 {name=sp2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -520 0 0 {name=sp3 w=16e-6 l=0.13e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1100 -550 1100 -570 {}
C {lab_pin.sym} 1100 -570 0 1 {name=sp3_s lab=vcm}
C {lab_pin.sym} 1060 -520 0 0 {name=sp3_g lab=g3}
N 1100 -490 1100 -470 {}
C {lab_pin.sym} 1100 -470 0 1 {name=sp3_d lab=np3}
N 1100 -520 1170 -520 {}
C {lab_pin.sym} 1170 -520 0 1 {name=sp3_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -520 0 0 {name=sp4 w=32e-6 l=0.13e-6 ng=32 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1300 -550 1300 -570 {}
C {lab_pin.sym} 1300 -570 0 1 {name=sp4_s lab=vcm}
C {lab_pin.sym} 1260 -520 0 0 {name=sp4_g lab=g4}
N 1300 -490 1300 -470 {}
C {lab_pin.sym} 1300 -470 0 1 {name=sp4_d lab=np4}
N 1300 -520 1370 -520 {}
C {lab_pin.sym} 1370 -520 0 1 {name=sp4_b lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 -700 0 0 {name=rmn w=4e-6 l=6.9e-6 model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 1600 -730 0 0 {name=rmn_p lab=inn}
C {lab_pin.sym} 1600 -670 0 0 {name=rmn_m lab=vcm}
C {sg13g2_pr/rhigh.sym} 1800 -700 0 0 {name=rn0 w=0.5e-6 l=11.51e-6 model=rhigh body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 1800 -730 0 0 {name=rn0_p lab=inn}
C {lab_pin.sym} 1800 -670 0 0 {name=rn0_m lab=nn0}
C {sg13g2_pr/rhigh.sym} 2000 -700 0 0 {name=rn1 w=0.5e-6 l=5.707e-6 model=rhigh body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 2000 -730 0 0 {name=rn1_p lab=inn}
C {lab_pin.sym} 2000 -670 0 0 {name=rn1_m lab=nn1}
C {sg13g2_pr/rhigh.sym} 2200 -700 0 0 {name=rn2 w=0.5e-6 l=2.804e-6 model=rhigh body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 2200 -730 0 0 {name=rn2_p lab=inn}
C {lab_pin.sym} 2200 -670 0 0 {name=rn2_m lab=nn2}
C {sg13g2_pr/rppd.sym} 2400 -700 0 0 {name=rn3 w=0.5e-6 l=7.89e-6 model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 2400 -730 0 0 {name=rn3_p lab=inn}
C {lab_pin.sym} 2400 -670 0 0 {name=rn3_m lab=nn3}
C {sg13g2_pr/rppd.sym} 2600 -700 0 0 {name=rn4 w=0.5e-6 l=3.81e-6 model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 2600 -730 0 0 {name=rn4_p lab=inn}
C {lab_pin.sym} 2600 -670 0 0 {name=rn4_m lab=nn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -520 0 0 {name=sn0 w=4e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1800 -550 1800 -570 {}
C {lab_pin.sym} 1800 -570 0 1 {name=sn0_s lab=vcm}
C {lab_pin.sym} 1760 -520 0 0 {name=sn0_g lab=g0}
N 1800 -490 1800 -470 {}
C {lab_pin.sym} 1800 -470 0 1 {name=sn0_d lab=nn0}
N 1800 -520 1870 -520 {}
C {lab_pin.sym} 1870 -520 0 1 {name=sn0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -520 0 0 {name=sn1 w=8e-6 l=0.13e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2000 -550 2000 -570 {}
C {lab_pin.sym} 2000 -570 0 1 {name=sn1_s lab=vcm}
C {lab_pin.sym} 1960 -520 0 0 {name=sn1_g lab=g1}
N 2000 -490 2000 -470 {}
C {lab_pin.sym} 2000 -470 0 1 {name=sn1_d lab=nn1}
N 2000 -520 2070 -520 {}
C {lab_pin.sym} 2070 -520 0 1 {name=sn1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -520 0 0 {name=sn2 w=16e-6 l=0.13e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2200 -550 2200 -570 {}
C {lab_pin.sym} 2200 -570 0 1 {name=sn2_s lab=vcm}
C {lab_pin.sym} 2160 -520 0 0 {name=sn2_g lab=g2}
N 2200 -490 2200 -470 {}
C {lab_pin.sym} 2200 -470 0 1 {name=sn2_d lab=nn2}
N 2200 -520 2270 -520 {}
C {lab_pin.sym} 2270 -520 0 1 {name=sn2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -520 0 0 {name=sn3 w=16e-6 l=0.13e-6 ng=16 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2400 -550 2400 -570 {}
C {lab_pin.sym} 2400 -570 0 1 {name=sn3_s lab=vcm}
C {lab_pin.sym} 2360 -520 0 0 {name=sn3_g lab=g3}
N 2400 -490 2400 -470 {}
C {lab_pin.sym} 2400 -470 0 1 {name=sn3_d lab=nn3}
N 2400 -520 2470 -520 {}
C {lab_pin.sym} 2470 -520 0 1 {name=sn3_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -520 0 0 {name=sn4 w=32e-6 l=0.13e-6 ng=32 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2600 -550 2600 -570 {}
C {lab_pin.sym} 2600 -570 0 1 {name=sn4_s lab=vcm}
C {lab_pin.sym} 2560 -520 0 0 {name=sn4_g lab=g4}
N 2600 -490 2600 -470 {}
C {lab_pin.sym} 2600 -470 0 1 {name=sn4_d lab=nn4}
N 2600 -520 2670 -520 {}
C {lab_pin.sym} 2670 -520 0 1 {name=sn4_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=ip0 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 320 -280 320 -300 {}
C {lab_pin.sym} 320 -300 0 1 {name=ip0_s lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=ip0_g lab=trim_0}
N 320 -220 320 -200 {}
C {lab_pin.sym} 320 -200 0 1 {name=ip0_d lab=g0}
N 320 -250 390 -250 {}
C {lab_pin.sym} 390 -250 0 1 {name=ip0_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -90 0 0 {name=in0 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 320 -120 320 -140 {}
C {lab_pin.sym} 320 -140 0 1 {name=in0_d lab=g0}
C {lab_pin.sym} 280 -90 0 0 {name=in0_g lab=trim_0}
N 320 -60 320 -40 {}
C {lab_pin.sym} 320 -40 0 1 {name=in0_s lab=vss}
N 320 -90 390 -90 {}
C {lab_pin.sym} 390 -90 0 1 {name=in0_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -250 0 0 {name=ip1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 570 -280 570 -300 {}
C {lab_pin.sym} 570 -300 0 1 {name=ip1_s lab=vdd}
C {lab_pin.sym} 530 -250 0 0 {name=ip1_g lab=trim_1}
N 570 -220 570 -200 {}
C {lab_pin.sym} 570 -200 0 1 {name=ip1_d lab=g1}
N 570 -250 640 -250 {}
C {lab_pin.sym} 640 -250 0 1 {name=ip1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -90 0 0 {name=in1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 570 -120 570 -140 {}
C {lab_pin.sym} 570 -140 0 1 {name=in1_d lab=g1}
C {lab_pin.sym} 530 -90 0 0 {name=in1_g lab=trim_1}
N 570 -60 570 -40 {}
C {lab_pin.sym} 570 -40 0 1 {name=in1_s lab=vss}
N 570 -90 640 -90 {}
C {lab_pin.sym} 640 -90 0 1 {name=in1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=ip2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 820 -280 820 -300 {}
C {lab_pin.sym} 820 -300 0 1 {name=ip2_s lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=ip2_g lab=trim_2}
N 820 -220 820 -200 {}
C {lab_pin.sym} 820 -200 0 1 {name=ip2_d lab=g2}
N 820 -250 890 -250 {}
C {lab_pin.sym} 890 -250 0 1 {name=ip2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -90 0 0 {name=in2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 820 -120 820 -140 {}
C {lab_pin.sym} 820 -140 0 1 {name=in2_d lab=g2}
C {lab_pin.sym} 780 -90 0 0 {name=in2_g lab=trim_2}
N 820 -60 820 -40 {}
C {lab_pin.sym} 820 -40 0 1 {name=in2_s lab=vss}
N 820 -90 890 -90 {}
C {lab_pin.sym} 890 -90 0 1 {name=in2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -250 0 0 {name=ip3 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1070 -280 1070 -300 {}
C {lab_pin.sym} 1070 -300 0 1 {name=ip3_s lab=vdd}
C {lab_pin.sym} 1030 -250 0 0 {name=ip3_g lab=trim_3}
N 1070 -220 1070 -200 {}
C {lab_pin.sym} 1070 -200 0 1 {name=ip3_d lab=g3}
N 1070 -250 1140 -250 {}
C {lab_pin.sym} 1140 -250 0 1 {name=ip3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -90 0 0 {name=in3 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1070 -120 1070 -140 {}
C {lab_pin.sym} 1070 -140 0 1 {name=in3_d lab=g3}
C {lab_pin.sym} 1030 -90 0 0 {name=in3_g lab=trim_3}
N 1070 -60 1070 -40 {}
C {lab_pin.sym} 1070 -40 0 1 {name=in3_s lab=vss}
N 1070 -90 1140 -90 {}
C {lab_pin.sym} 1140 -90 0 1 {name=in3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=ip4 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1320 -280 1320 -300 {}
C {lab_pin.sym} 1320 -300 0 1 {name=ip4_s lab=vdd}
C {lab_pin.sym} 1280 -250 0 0 {name=ip4_g lab=trim_4}
N 1320 -220 1320 -200 {}
C {lab_pin.sym} 1320 -200 0 1 {name=ip4_d lab=g4}
N 1320 -250 1390 -250 {}
C {lab_pin.sym} 1390 -250 0 1 {name=ip4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -90 0 0 {name=in4 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1320 -120 1320 -140 {}
C {lab_pin.sym} 1320 -140 0 1 {name=in4_d lab=g4}
C {lab_pin.sym} 1280 -90 0 0 {name=in4_g lab=trim_4}
N 1320 -60 1320 -40 {}
C {lab_pin.sym} 1320 -40 0 1 {name=in4_s lab=vss}
N 1320 -90 1390 -90 {}
C {lab_pin.sym} 1390 -90 0 1 {name=in4_b lab=vss}
