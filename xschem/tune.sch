v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune: the loop's dual-path V-to-I, fine from vctl - vref directly, coarse of gain M near 6 behind an RC
low-pass, both as currents sourced from vdd by PMOS into the VCO's pins.

Topology: two identical NMOS two-tail degenerated pairs (fine core on vctl, coarse core on vlp). In each,
the input device's drain goes to vdd and the vref-side device's drain to a PMOS diode, mirrored out to the
VCO pin (fine 1:1, coarse 1:6). The rppd between the two sources carries (vin - vref) / (n R + 2/gm), so
the vref-side current, and the output, fall as vin rises. The output is taken on the vref side because
its gate, source and drain stay put over the input range.
Low-pass: vctl -> rppd -> vlp, cap_cmim from vlp to vss; the coarse core compares vlp with vrf, a copy of
vref through the same rppd and cap_cmim. Open loop Gb(s)(M+1+sRC)/(1+sRC).
One reference: rppd from vdd into an NMOS diode, mirrored 1:1 to the four tail sinks.

Ports: vctl vref ifine icoarse vdd vss
  vctl, vref  gates only; vref 0.57 to 0.63 V (vdd/2), vctl = vref +- 0.3 V.
  ifine       40 uA at vctl = vref (tt), -41 uA/V at tt (-35 slow, -47 fast), into the VCO's pin.
  icoarse     244 uA, -256 uA/V at tt after the low-pass, M = 6.22 (slow 6.24, fast 6.21).
  vdd 1.2 V, vss: 0.49 mA at tt.
Internal nodes: vlp (the low-pass capacitor; a lane deck starts it with .ic), vrf (vref's filtered copy).

Sizes and reasons:
  reference: rppd w=0.5u l=41u (about 21.5 kohm) into an NMOS diode m=16 (w=2u, l=2u), about 40 uA; the
    same unit (m=16) for the four sinks, so each tail is 40 uA (weak inversion).
  input devices: fine w=5u l=0.5u m=8 (40u); coarse m=32 (160u), 4 x wider.
  degeneration: rppd w=0.5u l=36.5u (about 19.1 kohm) in each core: about 41 uA/V at tt.
  PMOS mirrors: unit w=4u l=1u; diodes m=8, fine output m=8 (1:1), coarse output m=48 (1:6).
  low-pass: rppd w=0.5u l=300u b=0 (about 157 kohm, one straight strip for LVS) and cap_cmim m=9 units of
    w=l=22.3u (a 3 x 3 array, about 6.8 pF): corner 150 kHz at tt (122.6 slow, 185.3 fast).
  wire: none added; the cores sit beside the VCO's pins, and the lane adds vctl's wire.} 2200 -1100 0 0 0.25 0.25 {}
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
