v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {centre_dac: nine-bit binary-weighted PMOS current DAC that centres the VCO, from a kit-resistor
reference filtered at the sources' gates, its unit sources steered between the VCO's icentre pin and
vss, sourcing its current into the pin.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/centre_dac.spice)
puts the prefix x in front of each kit device and subcircuit (b0 here is xb0 there).

Topology:
  reference: rr (rppd) from vdd into the NMOS diode mn; mnm mirrors it 1:1 out of the PMOS diode md,
    whose gate pg is the unit sources' bias: Iref = (vdd - Vgs(mn)) / R(rr).
  filter: rf (rppd) from pg to pgf, cf (cap_cmim) from pgf to vdd, with the unit sources' own gate
    capacitance on pgf: the sources' gates see the reference through a low-pass.
  always-on: mo, 112 unit sources into icentre.
  bit k (centre_dac_bit, n = 2^k): 2^k unit sources steered by a PMOS pair, to icentre while the bit
    is 1 and to vss while it is 0; every unit source always conducts.
  icentre = (112 + code) x Iu, Iu = Iref / 102 (md is 102 units).
Every source and md is the same unit (w=0.3 u, l=8 u), so every weight is a count of identical devices.

Ports: code_0..code_8 icentre vdd vss
  code_k  CMOS (0 / vdd), code_0 the LSB; static during operation (set by the logic's frequency
          acquisition, or by a deck's sources).
  icentre sourced into the VCO's pin, which holds it at 0.40 to 0.66 V at tt (its diode: 0.43 to
          0.71 V slow, 0.36 to 0.60 V fast). Figures (centre_dac bench, into 0.42 V):
          tt   44.2 uA at code 0, 0.394 uA a step, 245.7 uA at code 511
          slow 35.5 uA, 0.316 uA a step, 197.1 uA; fast 54.8 uA, 0.489 uA a step, 304.7 uA
          monotonic at every corner: every step within 2e-5 LSB of one LSB (nominal devices)
          (the six-bit DAC it replaces: 44.2 / 3.14 / 242.2 uA at tt, 35.9 .. 196.6 slow, 55.5 ..
          304.3 fast; code 8 c here is code c there, and its top code is 63 7/8 of those steps).
  vdd 1.2 V, vss.

Sizes and reasons:
  unit source w=0.3 u l=8 u, about 0.39 uA at Vsg 0.79 V (tt): gm/I about 4.3 /V (the six-bit DAC's
    units ran at about 9.5 /V), since the sources' own channel noise, 4kT gamma gm, is unfiltered and
    scales with gm/I at a given current; long for output resistance and matching. Vdsat about 0.4 V:
    with the pin at 0.71 V at slow's top code (vdd 1.14 V) the source keeps about 0.4 V; at code 511
    a pin at 0.70 V takes 99.0 % of the current at 0.42 V at slow (99.6 % tt, 99.7 % fast).
  reference: rr rppd w=1 u l=73.4 u (about 19 kohm) into mn, NMOS w=4 u l=8 u m=8, 40 uA; mnm the
    same, 1:1, into md (102 units, 40 uA, the units' own density). The NMOS diode's Vgs (0.43 V at
    tt) and the rppd give the corner spread of the six-bit DAC's PMOS-diode reference within 1.5 %
    (full scale slow / fast 0.80 / 1.24 of tt, against 0.81 / 1.26: the VCO's range over the codes
    kept); a PMOS-diode reference of the low-gm/I unit (Vsg 0.79 V) spread it to 0.75 / 1.31. mn and
    mnm long (w = 4 u, l = 8 u, m = 8 each, 5 uA a device), for low flicker noise.
  filter: rf rppd w=0.5 u l=28.1 u (about 14 kohm), cf cap_cmim 25 x 25 um m=9 (8.4 pF), with the
    sources' gates (about 13 pF): tau 0.42 us at tt (0.50 slow, 0.37 fast; AC from pg to the pin).
    It carries no signal: a code change steers currents and leaves pgf nearly still, so the DAC
    settles in tens of ns and the VCO's pin (its own filter) sets the settling. After a step of code
    0 to 256 the current is -0.05 LSB from its end value 100 ns later and -0.006 LSB 1 us later at
    tt (-0.05 / -0.008 slow, -0.05 / -0.004 fast); after 256 to 255 (all nine bits change), 0.002
    and 0.0003 LSB (centre_dac bench). The noise of rr, mn, mnm and md reaches the pin only below the filter's corner; rf's
    own is kT/C over that band, hence the large C.
  noise (centre_dac .noise, current into a source at 0.42 V, weighted by |1 - H|^2 / f^2 with a
    first-order H at 8 MHz, the loop's band; a scratch deck): 0.29 / 0.26 / 0.23 times the six-bit
    DAC's at the same currents (codes 168 / 272 / 448 against 21 / 34 / 56, tt); at 272 the units
    54 %, the reference chain and filter the rest. The six-bit DAC's was 63 % its reference diode.
  steering pair: PMOS w=0.5 u l=0.13 u a unit each (sw's gate from the bit's inverter, sd's the code
    line itself): on, the switch drops a few mV; the dump side holds its unit's drain near 0.51 V,
    close to the pin's, so the source's operating point hardly moves when the bit changes.
  devices: 49 MOS (five a bit and four), against the six-bit DAC's 26; a VCO transient deck of the
    schematic vco and tune (beryl.charac.vcosearch's lock deck, tt) took 36 s of CPU with the six-bit DAC
    and 57 s with this one.
  vdd current: 0.33 mA at tt (0.26 slow, 0.40 fast), the same at every code (the units are
    steered, never turned off; the six-bit DAC drew 0.08 to 0.27 mA at tt).
  wire: none added (a compact array beside the VCO's pin).} 1500 -1100 0 0 0.25 0.25 {}
T {reference: rppd into an NMOS diode, mirrored 1:1 into the PMOS diode} 150 -1000 0 0 0.3 0.3 {}
T {filter: rppd and cap_cmim at the sources' gates; always-on sources} 900 -1000 0 0 0.3 0.3 {}
T {bits: 2^k steered units each} 150 -380 0 0 0.3 0.3 {}
C {ipin.sym} -100 -700 0 0 {name=p1 lab=code_0}
C {ipin.sym} -100 -670 0 0 {name=p2 lab=code_1}
C {ipin.sym} -100 -640 0 0 {name=p3 lab=code_2}
C {ipin.sym} -100 -610 0 0 {name=p4 lab=code_3}
C {ipin.sym} -100 -580 0 0 {name=p5 lab=code_4}
C {ipin.sym} -100 -550 0 0 {name=p6 lab=code_5}
C {ipin.sym} -100 -520 0 0 {name=p7 lab=code_6}
C {ipin.sym} -100 -490 0 0 {name=p8 lab=code_7}
C {ipin.sym} -100 -460 0 0 {name=p9 lab=code_8}
C {iopin.sym} -100 -410 0 0 {name=p10 lab=icentre}
C {iopin.sym} -100 -380 0 0 {name=p11 lab=vdd}
C {iopin.sym} -100 -350 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 220 -880 0 0 {name=rr w=1u l=73.4u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 220 -910 0 0 {name=rr_p lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=rr_m lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -740 0 0 {name=mn w=4u l=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 220 -770 220 -790 {}
C {lab_pin.sym} 220 -790 0 1 {name=mn_d lab=ng}
C {lab_pin.sym} 180 -740 0 0 {name=mn_g lab=ng}
N 220 -710 220 -690 {}
C {lab_pin.sym} 220 -690 0 1 {name=mn_s lab=vss}
N 220 -740 290 -740 {}
C {lab_pin.sym} 290 -740 0 1 {name=mn_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -740 0 0 {name=mnm w=4u l=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 520 -770 520 -790 {}
C {lab_pin.sym} 520 -790 0 1 {name=mnm_d lab=pg}
C {lab_pin.sym} 480 -740 0 0 {name=mnm_g lab=ng}
N 520 -710 520 -690 {}
C {lab_pin.sym} 520 -690 0 1 {name=mnm_s lab=vss}
N 520 -740 590 -740 {}
C {lab_pin.sym} 590 -740 0 1 {name=mnm_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -900 0 0 {name=md w=0.3u l=8u ng=1 m=102 model=sg13_lv_pmos spiceprefix=x}
N 520 -930 520 -950 {}
C {lab_pin.sym} 520 -950 0 1 {name=md_s lab=vdd}
C {lab_pin.sym} 480 -900 0 0 {name=md_g lab=pg}
N 520 -870 520 -850 {}
C {lab_pin.sym} 520 -850 0 1 {name=md_d lab=pg}
N 520 -900 590 -900 {}
C {lab_pin.sym} 590 -900 0 1 {name=md_b lab=vdd}
C {sg13g2_pr/rppd.sym} 900 -880 0 0 {name=rf w=0.5u l=28.1u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 900 -910 0 0 {name=rf_p lab=pg}
C {lab_pin.sym} 900 -850 0 0 {name=rf_m lab=pgf}
C {sg13g2_pr/cap_cmim.sym} 1100 -880 0 0 {name=cf model=cap_cmim w=25u l=25u m=9 spiceprefix=x}
C {lab_pin.sym} 1100 -910 0 0 {name=cf_p lab=pgf}
C {lab_pin.sym} 1100 -850 0 0 {name=cf_m lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -880 0 0 {name=mo w=0.3u l=8u ng=1 m=112 model=sg13_lv_pmos spiceprefix=x}
N 1320 -910 1320 -930 {}
C {lab_pin.sym} 1320 -930 0 1 {name=mo_s lab=vdd}
C {lab_pin.sym} 1280 -880 0 0 {name=mo_g lab=pgf}
N 1320 -850 1320 -830 {}
C {lab_pin.sym} 1320 -830 0 1 {name=mo_d lab=icentre}
N 1320 -880 1390 -880 {}
C {lab_pin.sym} 1390 -880 0 1 {name=mo_b lab=vdd}
C {centre_dac_bit.sym} 250 -250 0 0 {name=xb0 n=1}
C {lab_pin.sym} 170 -270 0 0 {name=xb0_c lab=code_0}
C {lab_pin.sym} 170 -230 0 0 {name=xb0_pg lab=pgf}
C {lab_pin.sym} 330 -250 0 1 {name=xb0_out lab=icentre}
C {lab_pin.sym} 250 -320 0 1 {name=xb0_vdd lab=vdd}
C {lab_pin.sym} 250 -180 0 1 {name=xb0_vss lab=vss}
C {centre_dac_bit.sym} 550 -250 0 0 {name=xb1 n=2}
C {lab_pin.sym} 470 -270 0 0 {name=xb1_c lab=code_1}
C {lab_pin.sym} 470 -230 0 0 {name=xb1_pg lab=pgf}
C {lab_pin.sym} 630 -250 0 1 {name=xb1_out lab=icentre}
C {lab_pin.sym} 550 -320 0 1 {name=xb1_vdd lab=vdd}
C {lab_pin.sym} 550 -180 0 1 {name=xb1_vss lab=vss}
C {centre_dac_bit.sym} 850 -250 0 0 {name=xb2 n=4}
C {lab_pin.sym} 770 -270 0 0 {name=xb2_c lab=code_2}
C {lab_pin.sym} 770 -230 0 0 {name=xb2_pg lab=pgf}
C {lab_pin.sym} 930 -250 0 1 {name=xb2_out lab=icentre}
C {lab_pin.sym} 850 -320 0 1 {name=xb2_vdd lab=vdd}
C {lab_pin.sym} 850 -180 0 1 {name=xb2_vss lab=vss}
C {centre_dac_bit.sym} 250 -50 0 0 {name=xb3 n=8}
C {lab_pin.sym} 170 -70 0 0 {name=xb3_c lab=code_3}
C {lab_pin.sym} 170 -30 0 0 {name=xb3_pg lab=pgf}
C {lab_pin.sym} 330 -50 0 1 {name=xb3_out lab=icentre}
C {lab_pin.sym} 250 -120 0 1 {name=xb3_vdd lab=vdd}
C {lab_pin.sym} 250 20 0 1 {name=xb3_vss lab=vss}
C {centre_dac_bit.sym} 550 -50 0 0 {name=xb4 n=16}
C {lab_pin.sym} 470 -70 0 0 {name=xb4_c lab=code_4}
C {lab_pin.sym} 470 -30 0 0 {name=xb4_pg lab=pgf}
C {lab_pin.sym} 630 -50 0 1 {name=xb4_out lab=icentre}
C {lab_pin.sym} 550 -120 0 1 {name=xb4_vdd lab=vdd}
C {lab_pin.sym} 550 20 0 1 {name=xb4_vss lab=vss}
C {centre_dac_bit.sym} 850 -50 0 0 {name=xb5 n=32}
C {lab_pin.sym} 770 -70 0 0 {name=xb5_c lab=code_5}
C {lab_pin.sym} 770 -30 0 0 {name=xb5_pg lab=pgf}
C {lab_pin.sym} 930 -50 0 1 {name=xb5_out lab=icentre}
C {lab_pin.sym} 850 -120 0 1 {name=xb5_vdd lab=vdd}
C {lab_pin.sym} 850 20 0 1 {name=xb5_vss lab=vss}
C {centre_dac_bit.sym} 250 150 0 0 {name=xb6 n=64}
C {lab_pin.sym} 170 130 0 0 {name=xb6_c lab=code_6}
C {lab_pin.sym} 170 170 0 0 {name=xb6_pg lab=pgf}
C {lab_pin.sym} 330 150 0 1 {name=xb6_out lab=icentre}
C {lab_pin.sym} 250 80 0 1 {name=xb6_vdd lab=vdd}
C {lab_pin.sym} 250 220 0 1 {name=xb6_vss lab=vss}
C {centre_dac_bit.sym} 550 150 0 0 {name=xb7 n=128}
C {lab_pin.sym} 470 130 0 0 {name=xb7_c lab=code_7}
C {lab_pin.sym} 470 170 0 0 {name=xb7_pg lab=pgf}
C {lab_pin.sym} 630 150 0 1 {name=xb7_out lab=icentre}
C {lab_pin.sym} 550 80 0 1 {name=xb7_vdd lab=vdd}
C {lab_pin.sym} 550 220 0 1 {name=xb7_vss lab=vss}
C {centre_dac_bit.sym} 850 150 0 0 {name=xb8 n=256}
C {lab_pin.sym} 770 130 0 0 {name=xb8_c lab=code_8}
C {lab_pin.sym} 770 170 0 0 {name=xb8_pg lab=pgf}
C {lab_pin.sym} 930 150 0 1 {name=xb8_out lab=icentre}
C {lab_pin.sym} 850 80 0 1 {name=xb8_vdd lab=vdd}
C {lab_pin.sym} 850 220 0 1 {name=xb8_vss lab=vss}
