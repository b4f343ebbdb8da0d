v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_comp: StrongARM latch comparator with reset and an SR output latch, vdd domain.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/sa_comp.spice)
puts the prefix x in front of each kit device and subcircuit (m1 here is xm1 there).

Topology: a clocked NMOS tail (mt) under an NMOS input pair (m1 on inp, m2 on inn) whose drains
dip/din feed a cross-coupled inverter pair (m3/m5 on ln, m4/m6 on lp). While clk is low four
PMOS (m7..m10) hold ln, lp, dip and din at vdd; when clk rises the pair discharges dip and din
at rates set by inp and inn, and the cross-coupled pair regenerates: inp > inn pulls ln low
and leaves lp high. An inverter on each of ln and lp gives set and rst (both 0 during reset),
and a NOR2 SR latch holds the decision through the reset phase, so outp/outn change once per
clock, just after clk rises. The inverters keep the SR latch's state-dependent load off ln and
lp (a NAND latch on them directly repeated its last decision; a failure note records it).

Ports: inp inn clk outp outn vdd vss
  inp, inn   analog inputs in the vdd domain; common mode about 0.6 V to vdd (the pair needs
             its Vgs and the tail's Vds). In term_cal they sit at 0.87 to 0.91 V.
  clk        CMOS; high = evaluate, low = reset. term_cal and the bench run it at the logic's
             125 MHz (4 ns to decide; the slowest decision in the bench takes 1.9 ns).
  outp/outn  CMOS, complementary: outp = 1 when inp > inn at the last rising edge of clk;
             valid about 1.2 ns after the edge for a 5 mV input (tt; 1.9 ns slow, 0.9 ns
             fast), until the next edge.
  vdd, vss   1.2 V and ground.

Sizes:
  mt     nmos w = 1 um, l = 0.13 um: a current-limited tail, so the pair integrates at a small
         overdrive (0.15 to 0.2 V) and gives gain before the latch pair takes over; with a 4 um
         tail the offset was about twice as large.
  m1/m2  nmos w = 32 um (16 fingers), l = 1 um: 32 um2 of gate each for a small Vt spread (the
         kit's 3.9 mV um / sqrt(WL) gives 0.7 mV a device).
  m3/m4  nmos w = 8 um (4 fingers), l = 0.5 um: their mismatch reaches the input divided by the
         pair's gain; at 2/0.13 um they dominated the offset.
  m5/m6  pmos w = 4 um (2 fingers), l = 0.3 um: 8/0.5 um made no difference to the offset.
  m7..m10 reset pmos w = 1 um, l = 0.13 um: reset of ln, lp (about 20 fF) and dip, din (about
         60 fF with the pair's drains) well within the 4 ns low phase.
  buffers nmos 0.5/0.13, pmos 1/0.13; SR latch NOR2 nmos 0.5/0.13, pmos 2/0.13 (two in series).
  wire: none in this schematic (the drawn cell, layout/sa_comp.tcl, gives it through its extraction:
  115 fF in all; ln 10.2, lp 10.4, outp 9.9, outn 9.7 fF, where this sheet's estimates were 2, 2, 5, 5).
Figures (sa_comp bench, tt): offset 2.5 mV rms over eight mismatch samples (seeds 1 to 8, one a
  run), clock to output 1.25 ns at +-5 mV, no static current; 74 uA average from vdd at 125 MHz
  with a changing input.} 2990 -1010 0 0 0.25 0.25 {}
T {StrongARM core: reset PMOS, cross-coupled pair, input pair, clocked tail} 150 -960 0 0 0.3 0.3 {}
T {buffers: set, rst} 1200 -960 0 0 0.3 0.3 {}
T {NOR2 SR latch} 1750 -960 0 0 0.3 0.3 {}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 -870 0 0 {name=p2 lab=inn}
C {ipin.sym} -100 -840 0 0 {name=p3 lab=clk}
C {opin.sym} -100 -790 0 0 {name=p4 lab=outp}
C {opin.sym} -100 -760 0 0 {name=p5 lab=outn}
C {iopin.sym} -100 -710 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 -680 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -860 0 0 {name=m7 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 220 -890 220 -910 {}
C {lab_pin.sym} 220 -910 0 1 {name=m7_s lab=vdd}
C {lab_pin.sym} 180 -860 0 0 {name=m7_g lab=clk}
N 220 -830 220 -810 {}
C {lab_pin.sym} 220 -810 0 1 {name=m7_d lab=ln}
N 220 -860 290 -860 {}
C {lab_pin.sym} 290 -860 0 1 {name=m7_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -860 0 0 {name=m5 w=4e-6 l=0.3e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=x}
N 470 -890 470 -910 {}
C {lab_pin.sym} 470 -910 0 1 {name=m5_s lab=vdd}
C {lab_pin.sym} 430 -860 0 0 {name=m5_g lab=lp}
N 470 -830 470 -810 {}
C {lab_pin.sym} 470 -810 0 1 {name=m5_d lab=ln}
N 470 -860 540 -860 {}
C {lab_pin.sym} 540 -860 0 1 {name=m5_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -860 0 0 {name=m6 w=4e-6 l=0.3e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=x}
N 720 -890 720 -910 {}
C {lab_pin.sym} 720 -910 0 1 {name=m6_s lab=vdd}
C {lab_pin.sym} 680 -860 0 0 {name=m6_g lab=ln}
N 720 -830 720 -810 {}
C {lab_pin.sym} 720 -810 0 1 {name=m6_d lab=lp}
N 720 -860 790 -860 {}
C {lab_pin.sym} 790 -860 0 1 {name=m6_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -860 0 0 {name=m8 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 970 -890 970 -910 {}
C {lab_pin.sym} 970 -910 0 1 {name=m8_s lab=vdd}
C {lab_pin.sym} 930 -860 0 0 {name=m8_g lab=clk}
N 970 -830 970 -810 {}
C {lab_pin.sym} 970 -810 0 1 {name=m8_d lab=lp}
N 970 -860 1040 -860 {}
C {lab_pin.sym} 1040 -860 0 1 {name=m8_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=m9 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 220 -730 220 -750 {}
C {lab_pin.sym} 220 -750 0 1 {name=m9_s lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=m9_g lab=clk}
N 220 -670 220 -650 {}
C {lab_pin.sym} 220 -650 0 1 {name=m9_d lab=dip}
N 220 -700 290 -700 {}
C {lab_pin.sym} 290 -700 0 1 {name=m9_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -700 0 0 {name=m3 w=8e-6 l=0.5e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=x}
N 470 -730 470 -750 {}
C {lab_pin.sym} 470 -750 0 1 {name=m3_d lab=ln}
C {lab_pin.sym} 430 -700 0 0 {name=m3_g lab=lp}
N 470 -670 470 -650 {}
C {lab_pin.sym} 470 -650 0 1 {name=m3_s lab=dip}
N 470 -700 540 -700 {}
C {lab_pin.sym} 540 -700 0 1 {name=m3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=m4 w=8e-6 l=0.5e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=x}
N 720 -730 720 -750 {}
C {lab_pin.sym} 720 -750 0 1 {name=m4_d lab=lp}
C {lab_pin.sym} 680 -700 0 0 {name=m4_g lab=ln}
N 720 -670 720 -650 {}
C {lab_pin.sym} 720 -650 0 1 {name=m4_s lab=din}
N 720 -700 790 -700 {}
C {lab_pin.sym} 790 -700 0 1 {name=m4_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -700 0 0 {name=m10 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 970 -730 970 -750 {}
C {lab_pin.sym} 970 -750 0 1 {name=m10_s lab=vdd}
C {lab_pin.sym} 930 -700 0 0 {name=m10_g lab=clk}
N 970 -670 970 -650 {}
C {lab_pin.sym} 970 -650 0 1 {name=m10_d lab=din}
N 970 -700 1040 -700 {}
C {lab_pin.sym} 1040 -700 0 1 {name=m10_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -540 0 0 {name=m1 w=32e-6 l=1e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=x}
N 470 -570 470 -590 {}
C {lab_pin.sym} 470 -590 0 1 {name=m1_d lab=dip}
C {lab_pin.sym} 430 -540 0 0 {name=m1_g lab=inp}
N 470 -510 470 -490 {}
C {lab_pin.sym} 470 -490 0 1 {name=m1_s lab=tail}
N 470 -540 540 -540 {}
C {lab_pin.sym} 540 -540 0 1 {name=m1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -540 0 0 {name=m2 w=32e-6 l=1e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=x}
N 720 -570 720 -590 {}
C {lab_pin.sym} 720 -590 0 1 {name=m2_d lab=din}
C {lab_pin.sym} 680 -540 0 0 {name=m2_g lab=inn}
N 720 -510 720 -490 {}
C {lab_pin.sym} 720 -490 0 1 {name=m2_s lab=tail}
N 720 -540 790 -540 {}
C {lab_pin.sym} 790 -540 0 1 {name=m2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 575 -380 0 0 {name=mt w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 595 -410 595 -430 {}
C {lab_pin.sym} 595 -430 0 1 {name=mt_d lab=tail}
C {lab_pin.sym} 555 -380 0 0 {name=mt_g lab=clk}
N 595 -350 595 -330 {}
C {lab_pin.sym} 595 -330 0 1 {name=mt_s lab=vss}
N 595 -380 665 -380 {}
C {lab_pin.sym} 665 -380 0 1 {name=mt_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -860 0 0 {name=bi2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1270 -890 1270 -910 {}
C {lab_pin.sym} 1270 -910 0 1 {name=bi2_s lab=vdd}
C {lab_pin.sym} 1230 -860 0 0 {name=bi2_g lab=ln}
N 1270 -830 1270 -810 {}
C {lab_pin.sym} 1270 -810 0 1 {name=bi2_d lab=set}
N 1270 -860 1340 -860 {}
C {lab_pin.sym} 1340 -860 0 1 {name=bi2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -700 0 0 {name=bi1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1270 -730 1270 -750 {}
C {lab_pin.sym} 1270 -750 0 1 {name=bi1_d lab=set}
C {lab_pin.sym} 1230 -700 0 0 {name=bi1_g lab=ln}
N 1270 -670 1270 -650 {}
C {lab_pin.sym} 1270 -650 0 1 {name=bi1_s lab=vss}
N 1270 -700 1340 -700 {}
C {lab_pin.sym} 1340 -700 0 1 {name=bi1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -860 0 0 {name=bi4 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1520 -890 1520 -910 {}
C {lab_pin.sym} 1520 -910 0 1 {name=bi4_s lab=vdd}
C {lab_pin.sym} 1480 -860 0 0 {name=bi4_g lab=lp}
N 1520 -830 1520 -810 {}
C {lab_pin.sym} 1520 -810 0 1 {name=bi4_d lab=rst}
N 1520 -860 1590 -860 {}
C {lab_pin.sym} 1590 -860 0 1 {name=bi4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=bi3 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1520 -730 1520 -750 {}
C {lab_pin.sym} 1520 -750 0 1 {name=bi3_d lab=rst}
C {lab_pin.sym} 1480 -700 0 0 {name=bi3_g lab=lp}
N 1520 -670 1520 -650 {}
C {lab_pin.sym} 1520 -650 0 1 {name=bi3_s lab=vss}
N 1520 -700 1590 -700 {}
C {lab_pin.sym} 1590 -700 0 1 {name=bi3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -860 0 0 {name=sa1 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1820 -890 1820 -910 {}
C {lab_pin.sym} 1820 -910 0 1 {name=sa1_s lab=vdd}
C {lab_pin.sym} 1780 -860 0 0 {name=sa1_g lab=set}
N 1820 -830 1820 -810 {}
C {lab_pin.sym} 1820 -810 0 1 {name=sa1_d lab=sa1}
N 1820 -860 1890 -860 {}
C {lab_pin.sym} 1890 -860 0 1 {name=sa1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=sa2 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 1820 -730 1820 -750 {}
C {lab_pin.sym} 1820 -750 0 1 {name=sa2_s lab=sa1}
C {lab_pin.sym} 1780 -700 0 0 {name=sa2_g lab=outp}
N 1820 -670 1820 -650 {}
C {lab_pin.sym} 1820 -650 0 1 {name=sa2_d lab=outn}
N 1820 -700 1890 -700 {}
C {lab_pin.sym} 1890 -700 0 1 {name=sa2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -540 0 0 {name=sa3 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1820 -570 1820 -590 {}
C {lab_pin.sym} 1820 -590 0 1 {name=sa3_d lab=outn}
C {lab_pin.sym} 1780 -540 0 0 {name=sa3_g lab=set}
N 1820 -510 1820 -490 {}
C {lab_pin.sym} 1820 -490 0 1 {name=sa3_s lab=vss}
N 1820 -540 1890 -540 {}
C {lab_pin.sym} 1890 -540 0 1 {name=sa3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -540 0 0 {name=sa4 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2070 -570 2070 -590 {}
C {lab_pin.sym} 2070 -590 0 1 {name=sa4_d lab=outn}
C {lab_pin.sym} 2030 -540 0 0 {name=sa4_g lab=outp}
N 2070 -510 2070 -490 {}
C {lab_pin.sym} 2070 -490 0 1 {name=sa4_s lab=vss}
N 2070 -540 2140 -540 {}
C {lab_pin.sym} 2140 -540 0 1 {name=sa4_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -860 0 0 {name=sb1 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2370 -890 2370 -910 {}
C {lab_pin.sym} 2370 -910 0 1 {name=sb1_s lab=vdd}
C {lab_pin.sym} 2330 -860 0 0 {name=sb1_g lab=rst}
N 2370 -830 2370 -810 {}
C {lab_pin.sym} 2370 -810 0 1 {name=sb1_d lab=sb1}
N 2370 -860 2440 -860 {}
C {lab_pin.sym} 2440 -860 0 1 {name=sb1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -700 0 0 {name=sb2 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 2370 -730 2370 -750 {}
C {lab_pin.sym} 2370 -750 0 1 {name=sb2_s lab=sb1}
C {lab_pin.sym} 2330 -700 0 0 {name=sb2_g lab=outn}
N 2370 -670 2370 -650 {}
C {lab_pin.sym} 2370 -650 0 1 {name=sb2_d lab=outp}
N 2370 -700 2440 -700 {}
C {lab_pin.sym} 2440 -700 0 1 {name=sb2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -540 0 0 {name=sb3 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2370 -570 2370 -590 {}
C {lab_pin.sym} 2370 -590 0 1 {name=sb3_d lab=outp}
C {lab_pin.sym} 2330 -540 0 0 {name=sb3_g lab=rst}
N 2370 -510 2370 -490 {}
C {lab_pin.sym} 2370 -490 0 1 {name=sb3_s lab=vss}
N 2370 -540 2440 -540 {}
C {lab_pin.sym} 2440 -540 0 1 {name=sb3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -540 0 0 {name=sb4 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 2620 -570 2620 -590 {}
C {lab_pin.sym} 2620 -590 0 1 {name=sb4_d lab=outp}
C {lab_pin.sym} 2580 -540 0 0 {name=sb4_g lab=outn}
N 2620 -510 2620 -490 {}
C {lab_pin.sym} 2620 -490 0 1 {name=sb4_s lab=vss}
N 2620 -540 2690 -540 {}
C {lab_pin.sym} 2690 -540 0 1 {name=sb4_b lab=vss}
