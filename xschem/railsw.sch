v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {railsw: the idle rail switch, one supply switch from vcc to a switched rail vsw of the lane's data path,
with a clamp that holds the rail at vss while it is off.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/railsw.spice)
puts the prefix x in front of each kit device (sw here is xsw there).

Ports: idle vsw vcc vdd vss
  idle  CMOS (0 / vdd, the logic's pin): 0 = the rail is on (active), 1 = off (idle). Only three
        gates load it (the input inverter's and na's, about 8 fF); it draws nothing static.
  vsw   the switched rail: vcc less the switch's drop while on; held at vss by the clamp while off.
  vcc   2.5 V, the supply switched, and the level shifter's and buffer's.
  vdd   1.2 V: the input inverter.

Topology: an lv CMOS inverter (ip, in) on vdd makes idlen = not idle. A cross-coupled level shifter
to vcc: sg13_hv_nmos na (gate idle) and nb (gate idlen) pull a or b to vss, sg13_hv_pmos pa and pb,
each gated by the other side, pull the other node to vcc; a = 0 in idle, vcc when active, and the
shifter draws no static current (div2's `half` shifter, an rhigh pull-up, draws vcc / R while on and
turns off with its R times the switch's gate: about 1 us at this switch's size). An hv CMOS
inverter (pd, nd) on vcc buffers a to gsw (vcc in idle, 0 when active), the gate of the switch and of
the clamp. The switch (sw) is an sg13_hv_pmos from vcc to vsw, body at vcc, on while gsw is 0; the
clamp (cl) an sg13_hv_nmos from vsw to vss, on while gsw is high, so the rail off is at vss and not
floating: without it the lane's operating point in idle did not converge (docs/failures/
lane-idle-floating-rails.md). A cap_cmim (cdec) decouples vsw to vss. No ideal source. Every device
sees at most vcc: the hv devices between vcc and vss (as hv devices may), the lv inverter only vdd.

Sizes and reasons (figures: the railsw block bench, benches/railsw.sp, tt / slow / fast, each copy
loaded by a 310 ohm bench resistor, 8.0 / 7.6 / 8.4 mA):
  sw: sg13_hv_pmos, 150 units (m=150) of w=20 u l=0.45 u ng=1, 3000 um in all. Each of the lane's four switched rails
    carries about 8 mA at tt (about 9.6 mA fast): vsw_d the CTLE and the detector (7.8 mA), vsw_e and
    vsw_o a demux14 and four cml2cmos each (8.0 mA), vsw_k the CML dividers and ck1g25's cml2cmos
    (8.6 mA). The limit on the drop is the data path's headroom at the slow corner, where vcc is
    2.375 V: every CML stage on the rail (rppd loads, HBT pairs over npn tails, followers over sinks)
    loses the drop from its tail's and sink's Vce, and the CML levels it gives the next block move
    down by as much against the unswitched clock buffers' levels. A drop of about 1 % of vcc (a tenth
    of the 0.3 V swing, and under the 18 mV that div2's own switch already takes) keeps the blocks'
    bench levels. Measured: on-resistance 2.22 / 3.17 / 1.70 ohm, drop 17.7 / 24.1 / 14.3 mV at the
    bench's load (about 6.6 kohm x um at |Vgs| = vcc at tt, as in div2). Gate about 6.4 pF.
  pd, nd: sg13_hv_pmos w=40 u, sg13_hv_nmos w=20 u (l=0.45 u, ng=2): drive the switch's and the
    clamp's gates (about 6.5 pF) in a few ns. The gate sits at vss (under 15 uV) while on, so the
    switch sees |Vgs| = vcc, and at vcc while off.
  cl: sg13_hv_nmos w=40 u l=0.45 u ng=2: discharges the rail's decoupling and its blocks' nodes in
    a few ns and then holds vsw at 7 nV / 0.46 uV / 35 nV. While gsw crosses between the
    thresholds, switch and clamp are both partly on: that, the gates' charge and the decoupling's
    cost 109 / 99 / 126 pJ from vcc for one wake and one entry into idle together, nothing in
    between.
  na, nb: sg13_hv_nmos w=8 u, pa, pb: sg13_hv_pmos w=1 u (l=0.45 u): the NMOS, its gate at only
    vdd, must overturn the PMOS, whose gate swings the full vcc. With 4 u against 2 u the flip took
    about 5 ns at tt (the rail below vcc / 10 7.1 ns after idle rose, 15.1 ns slow; in the idle
    bench's first run the lane's rails began to fall 5 ns after idle); with 8 u against 1 u, 4.9 ns
    in all (6.8 ns slow), most of it the rail's discharge.
  ip, in: sg13_lv_pmos w=1 u, sg13_lv_nmos w=0.5 u, l=0.13 u: drive nb's gate.
  cdec: cap_cmim 30 u x 30 u, m=4 (about 5.5 pF), at the switch's drain: the rail's charge for its
    blocks' current steps within the switch's own time constant (2.2 ohm x 5.5 pF, about 12 ps); the
    rail's blocks add their own capacitance.
  Timing: idle falling to vsw within twice its drop of vcc 4.2 / 5.6 / 3.5 ns; idle rising to vsw
    below vcc / 10 4.9 / 6.8 / 3.9 ns, both with the bench's load and decoupling only.
  On vdd (the bench's copy 4, the cell's vcc pin at vdd, 1.5 kohm load, 0.8 mA), tried for the
    cml2cmos' CMOS stages and not used: the switch sees only |Vgs| = vdd (5.6 / 7.7 / 4.2 ohm), and
    the buffer, its hv devices driven from 1.2 V, moves the 6.4 pF gate slowly: on within twice the
    drop in 15 / 23 / 11 ns, off below vdd / 10 in 14 / 20 / 10 ns with the bench's load, and in the
    lane, where the load draws almost nothing once its CML side is off, still at 0.8 V 14 ns after
    idle (docs/failures/lane-idle-floating-rails.md).
  Static: 0.2 / 9.2 / 1.1 nA from vcc while off; while on, no current but the load's (under 0.2 nA
    more); the inverter under 0.2 nA from vdd in either state.
  Wire: 5 fF (50 um) on gsw across the switch's fingers, 10 fF (100 um) on vsw inside the cell.} 740 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=ip w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=x}
N 320 -730 320 -750 {}
C {lab_pin.sym} 320 -750 0 1 {name=ip_s lab=vdd}
C {lab_pin.sym} 280 -700 0 0 {name=ip_g lab=idle}
N 320 -670 320 -650 {}
C {lab_pin.sym} 320 -650 0 1 {name=ip_d lab=idlen}
N 320 -700 390 -700 {}
C {lab_pin.sym} 390 -700 0 1 {name=ip_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -540 0 0 {name=in w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 320 -570 320 -590 {}
C {lab_pin.sym} 320 -590 0 1 {name=in_d lab=idlen}
C {lab_pin.sym} 280 -540 0 0 {name=in_g lab=idle}
N 320 -510 320 -490 {}
C {lab_pin.sym} 320 -490 0 1 {name=in_s lab=vss}
N 320 -540 390 -540 {}
C {lab_pin.sym} 390 -540 0 1 {name=in_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=pa w=1e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=x}
N 620 -730 620 -750 {}
C {lab_pin.sym} 620 -750 0 1 {name=pa_s lab=vcc}
C {lab_pin.sym} 580 -700 0 0 {name=pa_g lab=b}
N 620 -670 620 -650 {}
C {lab_pin.sym} 620 -650 0 1 {name=pa_d lab=a}
N 620 -700 690 -700 {}
C {lab_pin.sym} 690 -700 0 1 {name=pa_b lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -540 0 0 {name=na w=8e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=x}
N 620 -570 620 -590 {}
C {lab_pin.sym} 620 -590 0 1 {name=na_d lab=a}
C {lab_pin.sym} 580 -540 0 0 {name=na_g lab=idle}
N 620 -510 620 -490 {}
C {lab_pin.sym} 620 -490 0 1 {name=na_s lab=vss}
N 620 -540 690 -540 {}
C {lab_pin.sym} 690 -540 0 1 {name=na_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=pb w=1e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=x}
N 820 -730 820 -750 {}
C {lab_pin.sym} 820 -750 0 1 {name=pb_s lab=vcc}
C {lab_pin.sym} 780 -700 0 0 {name=pb_g lab=a}
N 820 -670 820 -650 {}
C {lab_pin.sym} 820 -650 0 1 {name=pb_d lab=b}
N 820 -700 890 -700 {}
C {lab_pin.sym} 890 -700 0 1 {name=pb_b lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -540 0 0 {name=nb w=8e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=x}
N 820 -570 820 -590 {}
C {lab_pin.sym} 820 -590 0 1 {name=nb_d lab=b}
C {lab_pin.sym} 780 -540 0 0 {name=nb_g lab=idlen}
N 820 -510 820 -490 {}
C {lab_pin.sym} 820 -490 0 1 {name=nb_s lab=vss}
N 820 -540 890 -540 {}
C {lab_pin.sym} 890 -540 0 1 {name=nb_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=pd w=40e-6 l=0.45e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=x}
N 1020 -730 1020 -750 {}
C {lab_pin.sym} 1020 -750 0 1 {name=pd_s lab=vcc}
C {lab_pin.sym} 980 -700 0 0 {name=pd_g lab=a}
N 1020 -670 1020 -650 {}
C {lab_pin.sym} 1020 -650 0 1 {name=pd_d lab=gsw}
N 1020 -700 1090 -700 {}
C {lab_pin.sym} 1090 -700 0 1 {name=pd_b lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -540 0 0 {name=nd w=20e-6 l=0.45e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=x}
N 1020 -570 1020 -590 {}
C {lab_pin.sym} 1020 -590 0 1 {name=nd_d lab=gsw}
C {lab_pin.sym} 980 -540 0 0 {name=nd_g lab=a}
N 1020 -510 1020 -490 {}
C {lab_pin.sym} 1020 -490 0 1 {name=nd_s lab=vss}
N 1020 -540 1090 -540 {}
C {lab_pin.sym} 1090 -540 0 1 {name=nd_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=sw w=20e-6 l=0.45e-6 ng=1 m=150 model=sg13_hv_pmos spiceprefix=x}
N 1220 -730 1220 -750 {}
C {lab_pin.sym} 1220 -750 0 1 {name=sw_s lab=vcc}
C {lab_pin.sym} 1180 -700 0 0 {name=sw_g lab=gsw}
N 1220 -670 1220 -650 {}
C {lab_pin.sym} 1220 -650 0 1 {name=sw_d lab=vsw}
N 1220 -700 1290 -700 {}
C {lab_pin.sym} 1290 -700 0 1 {name=sw_b lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -540 0 0 {name=cl w=40e-6 l=0.45e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=x}
N 1220 -570 1220 -590 {}
C {lab_pin.sym} 1220 -590 0 1 {name=cl_d lab=vsw}
C {lab_pin.sym} 1180 -540 0 0 {name=cl_g lab=gsw}
N 1220 -510 1220 -490 {}
C {lab_pin.sym} 1220 -490 0 1 {name=cl_s lab=vss}
N 1220 -540 1290 -540 {}
C {lab_pin.sym} 1290 -540 0 1 {name=cl_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -700 0 0 {name=cdec model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=x}
C {lab_pin.sym} 1400 -730 1 0 {name=cdec_p lab=vsw}
C {lab_pin.sym} 1400 -670 3 0 {name=cdec_m lab=vss}
C {capa.sym} 1550 -700 0 0 {name=Cwg m=1 value=\{5f*cap_cpara\}}
C {lab_pin.sym} 1550 -730 1 0 {name=cwg_p lab=gsw}
C {lab_pin.sym} 1550 -670 3 0 {name=cwg_m lab=vss}
C {capa.sym} 1700 -700 0 0 {name=Cwr m=1 value=\{10f*cap_cpara\}}
C {lab_pin.sym} 1700 -730 1 0 {name=cwr_p lab=vsw}
C {lab_pin.sym} 1700 -670 3 0 {name=cwr_m lab=vss}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=idle}
C {iopin.sym} -100 -860 0 0 {name=p2 lab=vsw}
C {iopin.sym} -100 -820 0 0 {name=p3 lab=vcc}
C {iopin.sym} -100 -780 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -740 0 0 {name=p5 lab=vss}
