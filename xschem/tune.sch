v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune: the loop's dual-path V-to-I, fine from vctl - vref directly, coarse of gain M near 6 behind an
RC low-pass, both as currents sourced from vdd by PMOS into the VCO's pins.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/tune.spice)
puts the prefix x in front of each kit device and subcircuit (c1 here is xc1 there).

Topology: two identical NMOS two-tail degenerated pairs (fine core on vctl, coarse core on vlp).
In each, the input device's drain goes to vdd and the vref-side device's drain to a PMOS diode,
mirrored out to the VCO pin (fine 1:1, coarse 1:6). The rppd between the two sources carries
(vin - vref) / (n R + 2/gm), so the vref-side current, and the output, fall as vin rises; the VCO
takes ifine and icoarse into its latch tails, where less current means a higher frequency.
The output is taken on the vref side because its gate, source (0.3 to 0.45 V) and drain (0.65 V)
stay put over the input range, while the input device's drain at vdd keeps it saturated up to
vctl = 0.9 V at vdd = 1.14 V; no PMOS pair fits that range at 1.14 V (see the failure note).
Low-pass: vctl -> rppd -> vlp, cap_cmim from vlp to vss; the coarse core compares vlp with vrf,
a copy of vref through the same rppd and cap_cmim, so that a fast move of vref (its source is the
bias block's divider) reaches both coarse inputs alike. Open loop Gb(s)(M+1+sRC)/(1+sRC).
One reference: rppd from vdd into an NMOS diode, mirrored 1:1 to the four tail sinks.

Ports: vctl vref ifine icoarse vdd vss
  vctl, vref  gates only (vctl: about 70 fF at 8 MHz, the fine input gate and the low-pass
              resistor's end; 67 fF in the tune bench at tt); vref 0.57 to 0.63 V (vdd/2),
              vctl = vref +- 0.3 V.
  ifine       40 uA at vctl = vref (tt), falling as vctl rises (tune bench: -41 uA/V at tt,
              -35 slow, -47 fast), into the VCO's pin (NMOS diode near 0.45 V).
  icoarse     the coarse path: 244 uA, -256 uA/V at tt after the low-pass, M = 6.22 (tune bench
              at tt with the 1:6 mirror; the output mirror's 1:6 plus the wider coarse pair's
              higher gm); slow 201 uA, -221 uA/V, M 6.24; fast 308 uA, -293 uA/V, M 6.21 (tune
              bench on this schematic).
  vdd 1.2 V, vss: 0.49 mA at tt (outputs included; tune bench with the 1:6 mirror), 0.40 slow,
              0.61 fast.
Internal nodes: vlp (the low-pass capacitor, the coarse path's input; a lane deck starts it with
  .ic v(x<tune>.vlp) = the bench's vlp_lock_v), vrf (vref's filtered copy, which settles to vref
  from the operating point by itself).} 2200 -1100 0 0 0.25 0.25 {}
T {Sizes and reasons:
  reference: rppd w=0.5 u l=41 u (about 21.5 kohm) from vdd into an NMOS diode m=16 (w=2 u, l=2 u),
    about 40 uA; the same unit (m=16) for the four sinks, so each tail is 40 uA. 40 uA keeps the
    sinks in weak inversion (saturated from about 0.1 V) and lets each side swing by 40 uA: the
    0.3 V input range needs 12 uA in the fine core.
  input devices: fine w=5 u l=0.5 u m=8 (40 u), about 1 uA/um, weak inversion for the largest gm
    at this current; l=0.5 u keeps vctl's gate load near 60 fF. Coarse m=32 (160 u): 4 x wider,
    which raises its sources by about 50 mV at the bottom of the range (gate cap behind the RC).
  degeneration: rppd w=0.5 u l=36.5 u (about 19.1 kohm) in each core; with the body effect and
    1/gm the core gives about 41 uA/V at tt. Fine Kvco = that x the VCO's current-to-frequency gain
    (about 7.5 MHz/uA at the fine pin, tt) = near 300 MHz/V.
  PMOS mirrors: unit w=4 u l=1 u; diodes m=8, fine output m=8 (1:1), coarse output m=48 (1:6).
    The coarse output was m=40 (1:5, M = 5.18); 1:6 puts M near 6.2, which widens the VCO's
    analog range by about 16 % so that the slow corner keeps margin on both range limits after
    extraction: the vco bench at slow on the schematics went from fmin/fmax 4.597/5.475 GHz
    (1:5) to 4.537/5.552 (1:6), and on the extracted vco and tune it gives 4.536/5.516.
    Their drains sit near 0.65 V (diode) and at the pin (about 0.45 V); Vsd stays above 0.5 V.
  low-pass: rppd w=0.5 u l=300 u b=0 (about 157 kohm, one straight strip for LVS) and cap_cmim
    m=9 units of w=l=22.3 u (a 3 x 3 array, about 6.8 pF): 4476 um^2 against the single
    67 x 67 u (4489 um^2) device it replaces, which the kit's Magic generator cannot draw (it
    clamps w and l at 30 u); with more perimeter the total is within about 1.5 % of the old
    capacitance. Corner 150 kHz at tt (tune bench, 150.1 kHz with the 3 x 3 array; 122.6 slow,
    185.3 fast, against 123 and 185 with the one 67 u device), so the zero (M+1)/RC sits at 0.89
    to 1.34 MHz (tune bench), under a sixth of the 8 MHz loop bandwidth. The same pair of
    devices filters vref.
  wire: none added; the cores sit beside the VCO's pins, and the lane adds vctl's wire.
Layout: layout/tune.tcl (floorplan in its header; docs/layout-tune.png), 303 x 79.5 um. Extracted
  (signoff extract, C only): 935 fF of wiring; vctl 24.6 fF (14.1 of it to vref), vlp 98.7 fF,
  ifine 20.1 fF, icoarse 91.6 fF. The tune bench at tt with the extracted subcircuit in place of
  this one: M 6.22, low-pass corner 148.6 kHz, vctl's input 84.3 fF at 8 MHz (67.3 here).} 2948 -1100 0 0 0.25 0.25 {}
T {reference} 150 -900 0 0 0.3 0.3 {}
T {fine core (vctl - vref)} 450 -900 0 0 0.3 0.3 {}
T {coarse core (vlp - vrf)} 1050 -900 0 0 0.3 0.3 {}
T {low-pass of vctl and of vref} 1650 -900 0 0 0.3 0.3 {}
C {ipin.sym} -100 -800 0 0 {name=pin1 lab=vctl}
C {ipin.sym} -100 -770 0 0 {name=pin2 lab=vref}
C {iopin.sym} -100 -720 0 0 {name=pin3 lab=ifine}
C {iopin.sym} -100 -690 0 0 {name=pin4 lab=icoarse}
C {iopin.sym} -100 -640 0 0 {name=pin5 lab=vdd}
C {iopin.sym} -100 -610 0 0 {name=pin6 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=rr w=0.5u l=41u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 200 -830 0 0 {name=rr_p lab=vdd}
C {lab_pin.sym} 200 -770 0 0 {name=rr_m lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -640 0 0 {name=mnb w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 200 -670 200 -690 {}
C {lab_pin.sym} 200 -690 0 1 {name=mnb_d lab=nb}
C {lab_pin.sym} 160 -640 0 0 {name=mnb_g lab=nb}
N 200 -610 200 -590 {}
C {lab_pin.sym} 200 -590 0 1 {name=mnb_s lab=vss}
N 200 -640 270 -640 {}
C {lab_pin.sym} 270 -640 0 1 {name=mnb_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=fp w=4u l=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=x}
N 520 -830 520 -850 {}
C {lab_pin.sym} 520 -850 0 1 {name=fp_s lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=fp_g lab=fd2}
N 520 -770 520 -750 {}
C {lab_pin.sym} 520 -750 0 1 {name=fp_d lab=fd2}
N 520 -800 590 -800 {}
C {lab_pin.sym} 590 -800 0 1 {name=fp_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -800 0 0 {name=fo w=4u l=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=x}
N 770 -830 770 -850 {}
C {lab_pin.sym} 770 -850 0 1 {name=fo_s lab=vdd}
C {lab_pin.sym} 730 -800 0 0 {name=fo_g lab=fd2}
N 770 -770 770 -750 {}
C {lab_pin.sym} 770 -750 0 1 {name=fo_d lab=ifine}
N 770 -800 840 -800 {}
C {lab_pin.sym} 840 -800 0 1 {name=fo_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -620 0 0 {name=f1 w=5u l=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 520 -650 520 -670 {}
C {lab_pin.sym} 520 -670 0 1 {name=f1_d lab=vdd}
C {lab_pin.sym} 480 -620 0 0 {name=f1_g lab=vctl}
N 520 -590 520 -570 {}
C {lab_pin.sym} 520 -570 0 1 {name=f1_s lab=fs1}
N 520 -620 590 -620 {}
C {lab_pin.sym} 590 -620 0 1 {name=f1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -620 0 0 {name=f2 w=5u l=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 770 -650 770 -670 {}
C {lab_pin.sym} 770 -670 0 1 {name=f2_d lab=fd2}
C {lab_pin.sym} 730 -620 0 0 {name=f2_g lab=vref}
N 770 -590 770 -570 {}
C {lab_pin.sym} 770 -570 0 1 {name=f2_s lab=fs2}
N 770 -620 840 -620 {}
C {lab_pin.sym} 840 -620 0 1 {name=f2_b lab=vss}
C {sg13g2_pr/rppd.sym} 650 -480 0 0 {name=fr w=0.5u l=36.5u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 650 -510 0 0 {name=fr_p lab=fs1}
C {lab_pin.sym} 650 -450 0 0 {name=fr_m lab=fs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=fs1 w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 520 -370 520 -390 {}
C {lab_pin.sym} 520 -390 0 1 {name=fs1_d lab=fs1}
C {lab_pin.sym} 480 -340 0 0 {name=fs1_g lab=nb}
N 520 -310 520 -290 {}
C {lab_pin.sym} 520 -290 0 1 {name=fs1_s lab=vss}
N 520 -340 590 -340 {}
C {lab_pin.sym} 590 -340 0 1 {name=fs1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -340 0 0 {name=fs2 w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 770 -370 770 -390 {}
C {lab_pin.sym} 770 -390 0 1 {name=fs2_d lab=fs2}
C {lab_pin.sym} 730 -340 0 0 {name=fs2_g lab=nb}
N 770 -310 770 -290 {}
C {lab_pin.sym} 770 -290 0 1 {name=fs2_s lab=vss}
N 770 -340 840 -340 {}
C {lab_pin.sym} 840 -340 0 1 {name=fs2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=cp w=4u l=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=x}
N 1120 -830 1120 -850 {}
C {lab_pin.sym} 1120 -850 0 1 {name=cp_s lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=cp_g lab=cd2}
N 1120 -770 1120 -750 {}
C {lab_pin.sym} 1120 -750 0 1 {name=cp_d lab=cd2}
N 1120 -800 1190 -800 {}
C {lab_pin.sym} 1190 -800 0 1 {name=cp_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -800 0 0 {name=co w=4u l=1u ng=1 m=48 model=sg13_lv_pmos spiceprefix=x}
N 1370 -830 1370 -850 {}
C {lab_pin.sym} 1370 -850 0 1 {name=co_s lab=vdd}
C {lab_pin.sym} 1330 -800 0 0 {name=co_g lab=cd2}
N 1370 -770 1370 -750 {}
C {lab_pin.sym} 1370 -750 0 1 {name=co_d lab=icoarse}
N 1370 -800 1440 -800 {}
C {lab_pin.sym} 1440 -800 0 1 {name=co_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -620 0 0 {name=c1 w=5u l=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=x}
N 1120 -650 1120 -670 {}
C {lab_pin.sym} 1120 -670 0 1 {name=c1_d lab=vdd}
C {lab_pin.sym} 1080 -620 0 0 {name=c1_g lab=vlp}
N 1120 -590 1120 -570 {}
C {lab_pin.sym} 1120 -570 0 1 {name=c1_s lab=cs1}
N 1120 -620 1190 -620 {}
C {lab_pin.sym} 1190 -620 0 1 {name=c1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -620 0 0 {name=c2 w=5u l=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=x}
N 1370 -650 1370 -670 {}
C {lab_pin.sym} 1370 -670 0 1 {name=c2_d lab=cd2}
C {lab_pin.sym} 1330 -620 0 0 {name=c2_g lab=vrf}
N 1370 -590 1370 -570 {}
C {lab_pin.sym} 1370 -570 0 1 {name=c2_s lab=cs2}
N 1370 -620 1440 -620 {}
C {lab_pin.sym} 1440 -620 0 1 {name=c2_b lab=vss}
C {sg13g2_pr/rppd.sym} 1250 -480 0 0 {name=cr w=0.5u l=36.5u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1250 -510 0 0 {name=cr_p lab=cs1}
C {lab_pin.sym} 1250 -450 0 0 {name=cr_m lab=cs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=cs1 w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 1120 -370 1120 -390 {}
C {lab_pin.sym} 1120 -390 0 1 {name=cs1_d lab=cs1}
C {lab_pin.sym} 1080 -340 0 0 {name=cs1_g lab=nb}
N 1120 -310 1120 -290 {}
C {lab_pin.sym} 1120 -290 0 1 {name=cs1_s lab=vss}
N 1120 -340 1190 -340 {}
C {lab_pin.sym} 1190 -340 0 1 {name=cs1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -340 0 0 {name=cs2 w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 1370 -370 1370 -390 {}
C {lab_pin.sym} 1370 -390 0 1 {name=cs2_d lab=cs2}
C {lab_pin.sym} 1330 -340 0 0 {name=cs2_g lab=nb}
N 1370 -310 1370 -290 {}
C {lab_pin.sym} 1370 -290 0 1 {name=cs2_s lab=vss}
N 1370 -340 1440 -340 {}
C {lab_pin.sym} 1440 -340 0 1 {name=cs2_b lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -720 0 0 {name=rlp w=0.5u l=300u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1700 -750 0 0 {name=rlp_p lab=vctl}
C {lab_pin.sym} 1700 -690 0 0 {name=rlp_m lab=vlp}
C {sg13g2_pr/cap_cmim.sym} 1700 -560 0 0 {name=clp model=cap_cmim w=22.3u l=22.3u m=9 spiceprefix=x}
C {lab_pin.sym} 1700 -590 0 0 {name=clp_p lab=vlp}
C {lab_pin.sym} 1700 -530 0 0 {name=clp_m lab=vss}
C {sg13g2_pr/rppd.sym} 1950 -720 0 0 {name=rlr w=0.5u l=300u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1950 -750 0 0 {name=rlr_p lab=vref}
C {lab_pin.sym} 1950 -690 0 0 {name=rlr_m lab=vrf}
C {sg13g2_pr/cap_cmim.sym} 1950 -560 0 0 {name=clr model=cap_cmim w=22.3u l=22.3u m=9 spiceprefix=x}
C {lab_pin.sym} 1950 -590 0 0 {name=clr_p lab=vrf}
C {lab_pin.sym} 1950 -530 0 0 {name=clr_m lab=vss}
