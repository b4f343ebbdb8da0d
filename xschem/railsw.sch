v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {railsw: the idle rail switch, one supply switch from vcc to a switched rail vsw of the lane's data path.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/railsw.spice)
puts the prefix x in front of each kit device (sw here is xsw there).

Ports: idle vsw vcc vdd vss
  idle  CMOS (0 / vdd, the logic's pin): 0 = the rail is on (active), 1 = off (idle). Only the
        input inverter's two gates (1.5 um x 0.13 um, about 3 fF) load it; it draws nothing static.
  vsw   the switched rail: vcc less the switch's drop while on; falls to the leakage level of what it
        feeds (about 0.5 V or less, no current) while off.
  vcc   2.5 V, the switch's source and the level shifter's pull-up.  vdd 1.2 V, the input inverter.

Topology: as div2's `half` switch (circuits/div2.spice), with the sense of idle: an lv CMOS inverter
(ip, in) on vdd makes idlen = not idle; an sg13_hv_nmos (nh) on idlen pulls the switch's gate gsw to
vss against an rhigh pull-up (rpu) to vcc, so gsw is a level shifter's output from vss to vcc; the
switch (sw) is an sg13_hv_pmos from vcc to vsw with its body at vcc, on while gsw is low. A cap_cmim
(cdec) decouples vsw to vss. No ideal source. Every device sees at most vcc: the hv devices between
vcc and vss (as hv devices may), the lv inverter only vdd.

Sizes and reasons (figures: the railsw block bench, benches/railsw.sp, tt / slow / fast, each copy
loaded by a 310 ohm bench resistor, 8.0 / 7.6 / 8.4 mA):
  sw: sg13_hv_pmos w=3000 u l=0.45 u ng=150 (20 um fingers). Each of the lane's four switched rails
    carries about 8 mA at tt (about 9.6 mA fast): vsw_d the CTLE and the detector (7.8 mA), vsw_e and
    vsw_o a demux14 and four cml2cmos each (8.0 mA), vsw_k the CML dividers and ck1g25's cml2cmos
    (8.6 mA). The limit on the drop is the data path's headroom at the slow corner, where vcc is
    2.375 V: every CML stage on the rail (rppd loads, HBT pairs over npn tails, followers over sinks)
    loses the drop from its tail's and sink's Vce, and the CML levels it gives the next block move
    down by as much against the unswitched clock buffers' levels. A drop of about 1 % of vcc (a tenth
    of the 0.3 V swing, and under the 18 mV that div2's own switch already takes) keeps the blocks'
    bench levels. Measured: on-resistance 2.22 / 3.19 / 1.71 ohm, drop 17.8 / 24.2 / 14.4 mV at the
    bench's load (about 6.6 kohm x um at |Vgs| = vcc at tt, as in div2). Gate about 6.4 pF.
  nh: sg13_hv_nmos w=8 u l=0.45 u ng=2: holds gsw at 11 / 18 / 11 mV against the pull-up, so the
    switch sees |Vgs| near vcc; it discharges the switch's gate in about 20 ns at wake (below).
  rpu: rhigh w=0.5 u l=37 u, about 120 kohm: 21 / 19 / 27 uA from vcc while on, none while off. It
    sets the turn-off: 120 kohm into the 6.4 pF gate, the rail below vcc / 2 about 1 us after idle
    rises (998 / 959 / 908 ns); entering idle is not timed, and a stronger pull-up would cost its
    current for as long as the lane is active.
  ip, in: sg13_lv_pmos w=1 u, sg13_lv_nmos w=0.5 u, l=0.13 u: drive the 8 um NMOS gate (about 10 fF).
  cdec: cap_cmim 30 u x 30 u, m=4 (about 5.5 pF), at the switch's drain: the rail's charge for its
    blocks' current steps within the switch's own time constant (2.2 ohm x 5.5 pF, about 12 ps); the
    rail's blocks add their own capacitance.
  Turn-on: idle falling to vsw within twice its drop of vcc 18.6 / 30.6 / 12.8 ns (the NMOS pulling
    the gate down, then the decoupling charged through the switch), inside the logic's WAKE_SETTLE.
  Off: vsw 0.06 uV / 2.8 uV / 0.35 uV into the bench load; 0.18 / 9.1 / 1.1 nA from vcc in all;
    the inverter draws under 0.2 nA from vdd in either state.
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
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -540 0 0 {name=nh w=8e-6 l=0.45e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=x}
N 620 -570 620 -590 {}
C {lab_pin.sym} 620 -590 0 1 {name=nh_d lab=gsw}
C {lab_pin.sym} 580 -540 0 0 {name=nh_g lab=idlen}
N 620 -510 620 -490 {}
C {lab_pin.sym} 620 -490 0 1 {name=nh_s lab=vss}
N 620 -540 690 -540 {}
C {lab_pin.sym} 690 -540 0 1 {name=nh_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=sw w=3000e-6 l=0.45e-6 ng=150 m=1 model=sg13_hv_pmos spiceprefix=x}
N 920 -730 920 -750 {}
C {lab_pin.sym} 920 -750 0 1 {name=sw_s lab=vcc}
C {lab_pin.sym} 880 -700 0 0 {name=sw_g lab=gsw}
N 920 -670 920 -650 {}
C {lab_pin.sym} 920 -650 0 1 {name=sw_d lab=vsw}
N 920 -700 990 -700 {}
C {lab_pin.sym} 990 -700 0 1 {name=sw_b lab=vcc}
C {sg13g2_pr/rhigh.sym} 620 -800 0 0 {name=rpu w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 620 -830 0 0 {name=rpu_p lab=vcc}
C {lab_pin.sym} 620 -770 0 0 {name=rpu_m lab=gsw}
C {sg13g2_pr/cap_cmim.sym} 1200 -700 0 0 {name=cdec model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=x}
C {lab_pin.sym} 1200 -730 1 0 {name=cdec_p lab=vsw}
C {lab_pin.sym} 1200 -670 3 0 {name=cdec_m lab=vss}
C {capa.sym} 1350 -700 0 0 {name=Cwg m=1 value=\{5f*cap_cpara\}}
C {lab_pin.sym} 1350 -730 1 0 {name=cwg_p lab=gsw}
C {lab_pin.sym} 1350 -670 3 0 {name=cwg_m lab=vss}
C {capa.sym} 1500 -700 0 0 {name=Cwr m=1 value=\{10f*cap_cpara\}}
C {lab_pin.sym} 1500 -730 1 0 {name=cwr_p lab=vsw}
C {lab_pin.sym} 1500 -670 3 0 {name=cwr_m lab=vss}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=idle}
C {iopin.sym} -100 -860 0 0 {name=p2 lab=vsw}
C {iopin.sym} -100 -820 0 0 {name=p3 lab=vcc}
C {iopin.sym} -100 -780 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -740 0 0 {name=p5 lab=vss}
