v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune: the loop's dual-path V-to-I, both paths from vctl - vref directly: fine unfiltered, coarse of
gain M near 9 with its RC low-pass behind its V-to-I, both as currents sourced from vdd by PMOS into
the VCO's pins.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/tune.spice)
puts the prefix x in front of each kit device and subcircuit (c1 here is xc1 there).

Topology: two NMOS two-tail degenerated pairs on vctl and vref (fine core f1/f2, coarse core c1/c2).
In each, the input device's drain goes to vdd and the vref-side device's drain to a PMOS diode; the
rppd between the two sources carries (vctl - vref) / (n R + 2/gm), so the vref-side current falls
as vctl rises; the VCO takes ifine and icoarse into its latch tails, where less current means a
higher frequency. The output is taken on the vref side because its gate, source and drain stay put
over the input range, while the input device's drain at vdd keeps it saturated up to vctl = 0.9 V
at vdd = 1.14 V (see the failure note on the input headroom).
Fine: diode fp mirrored 1:8 by fo to ifine, no filtering (it carries the loop's signal to the
ripple pole and beyond: -7.1 deg at 30 MHz into the tune bench's held pin, at tt). The 1:8 lets the
VCO's fine diode carry eight times the current with units of an eighth of the gate, which puts the
fine path's pole from vctl into the VCO's mirrors near 180 MHz (vco's sheet).
Coarse (Rhee et al., Section III.3, eq. 1 and 2: one pole, so the open loop stays
Gb(s)(M+1+s tau)/(1+s tau)): the core's vref-side current into the diode cp; cp's gate -> rppd cf ->
vcg, the output's gate, cap_cmim cc from vcg to vdd; output co, 1:4.17 (12:50 units) to icoarse.
The low-pass is behind the V-to-I, so the noise of the core, its sinks, the diode, the bias and of
cf itself reaches the pin through the pole; only co's own noise is unfiltered, and co runs at low
gm/I. The cap goes to vdd so that co's source-gate voltage holds above the pole.
Bias: one reference, rppd rr from vdd into the NMOS diode mnb, then rppd rb (157 kohm) into the
four sinks' gates (nbf): rb and the sinks' gate capacitance (about 25 pF) filter the reference and
rb itself at 39.4 kHz (tune bench at tt), so the fine sinks, whose noise goes to ifine unfiltered,
get a quiet bias. The sinks and mnb are one unit (w=6 u, l=8 u).

Ports: vctl vref ifine icoarse vdd vss
  vctl, vref  gates only: both cores' input gates (vctl: 128.5 fF at 8 MHz, tune bench at tt);
              vref 0.57 to 0.63 V (vdd/2), vctl = vref +- 0.3 V.
  ifine       318 uA at vctl = vref (tt), falling as vctl rises: -384 uA/V at tt, -327 slow,
              -441 fast (263 and 394 uA; tune bench, pins held at 0.58 V and 0.54 V), into the
              VCO's pin (an NMOS diode of 16 units, 0.58 V at 320 uA at tt).
  icoarse     245.7 uA at vctl = vref (tt), -421.9 uA/V, tune's own ratio 10.32 (slow 203.7 uA,
              -358.0 uA/V, 10.19; fast 302.1 uA, -482.2 uA/V, 10.33); over vctl - vref = -0.3 ..
              +0.3 V it swings from 362.4 to 121.2 uA at tt (297.9 to 98.5 slow, 442.2 to 159.1
              fast), into the VCO's pin (an NMOS diode, 0.54 V at 244 uA at tt; 0.64 V at 300 uA
              at slow). M = Kvco coarse / fine at lock, VCO bench: schematic 8.93 at tt
              (3096.1 / 346.7 MHz/V), 8.29 slow (2332.3 / 281.4), 10.18 fast (3914.9 / 384.7);
              extracted vco and tune 8.69 at tt (2890.7 / 332.5), 8.33 slow (2129.1 / 255.6),
              9.58 fast (3610.9 / 376.9). The VCO's range there (GHz, fmin / fmax): schematic
              4.099 / 6.089 tt, 4.355 / 5.823 slow, 3.751 / 6.326 fast; extracted 4.144 / 6.001,
              4.407 / 5.743, 3.861 / 6.237 (signoff sim signoff/vco.toml vco, 2026-12-20; the
              schematic's slow run with cf at 170 u, the same DC circuit, as the one with 160 u
              stopped in the bench's search: see the failure note on the VCO bench's search).
  vdd 1.2 V, vss: 0.814 mA at tt (outputs included; tune bench), 0.677 slow, 0.999 fast.
Internal node vcg: the coarse node (co's filtered gate). At DC it follows vctl; a deck that holds
  the coarse state u (volts of vctl - vref) writes .ic v(x<tune>.vcg) at the voltage of the coarse
  map at u (beryl/charac/vcosearch.py: an operating-point sweep of tune alone at the corner; tt: 0.4350,
  0.5138, 0.6247 V at u = -0.3, 0, +0.3 V).} 2300 -1100 0 0 0.25 0.25 {}
T {Sizes and reasons (figures: tune bench, benches/tune.sp, schematic, and the runs named):
  Why this topology: in the earlier tune the low-pass (rppd 157 kohm + 6.8 pF) sat before the coarse
    core, on vctl, so the core's, its sinks', the 1:6 diode's and the reference's noise reached icoarse
    unfiltered and multiplied by the mirror: tune gave 0.033 UI of the 0.038 UI rms pin jitter at the
    sampler (model bench at tt, schematic; a per-device split of its pin .noise). With the pole behind
    the V-to-I, the model bench's weighting (|1 - H|^2 / f^2, H with the coarse path's (M+1) below its
    pole) takes those sources down to a few 1e-4 UI each.
  reference: rppd rr w=0.5 u l=41 u (about 21.5 kohm) from vdd into mnb (16 units of w=6 u l=8 u),
    about 40 uA; the sinks are the same unit (fine 16 + 16, coarse 24 + 24 units), so each fine tail
    is 40 uA and each coarse tail 60 uA. Unit W/L 0.75 (16 units: W/L 12, vgt near 0.14 V at tt,
    0.16 V slow): as low a gm/I as the slow corner leaves room for, the fine vref-side sink keeping
    40 to 80 mV over vdsat at slow (vctl - vref = -0.3 .. +0.3 V; PSP's vsat); its noise into ifine,
    0.0030 UI (below), is about that of the earlier weak-inversion 2/2 u units (W/L 16). l=8 u: low
    flicker, matching, and a large gate area, which is the reference filter's capacitance.
  reference filter: rppd rb w=0.5 u l=300 u (157 kohm) from nb to the sinks' gates nbf; with the
    gates (about 25 pF) the corner is 39.4 kHz at tt (37.2 slow, 41.4 fast). A cap_cmim beside it
    was tried: 3 pF more moved the corner to 35 kHz and the pin jitter by under 1e-4 UI.
  input devices: w=5 u l=0.5 u, fine m=8 (40 u, about 1 uA/um, weak inversion), coarse m=12 (60 u at
    60 uA, the same current density, so both cores' sources sit alike); l=0.5 u keeps vctl's load at
    128.5 fF at 8 MHz (the earlier tune: 67 fF with the coarse core behind the low-pass).
  degeneration: fine rppd w=0.5 u l=30 u (about 15.7 kohm): the core gives -48.0 uA/V at tt,
    x 8 at the output (-384 uA/V). Shorter than the earlier l=36.5 u (-40.9 uA/V): the measured fine
    path falls by 6 % above 40 kHz (the sinks' gate node nbf follows the vctl-side sources through
    their gate-drain capacitance above its filter's corner) and that much more gain at DC puts the
    fine Kvco at the loop's crossover back where the loop was designed (vco bench, schematic, tt:
    397 MHz/V at DC). Coarse rppd w=0.5 u l=13.5 u: the core gives about 101 uA/V at tt,
    x 4.17 at the output, tune's own ratio 10.32 at tt (10.19 slow, 10.33 fast), which with the
    VCO's pin gains puts M near 9 at tt (VCO bench, schematic: 8.93 at tt, 8.29 slow, 10.18 fast;
    see the failure note on M at fast).
  fine mirror: PMOS w=0.7 u l=0.35 u, diode fp m=5, output fo m=40 (1:8, W/L 10 and 80). The mirror is in
    the loop's signal path: fd2's pole is fp's gm against the 45 units' gates, so the units are small;
    l=0.35 u, not shorter: at l=0.25 u (w=0.5 u) tune's noise at 1 MHz was twice the earlier mirror's and raised
    the random jitter at the sampler by 0.00014 UI rms (the model bench's noise at tt, schematic,
    2026-12-25, the ring's own transient left out), at l=0.35 u tune's share was 0.00963 UI against
    0.00963 with the earlier 2/1 u 1:1 mirror and fine diode, in the same loop. The fine current is
    7.1 deg behind at 30 MHz into the held pin (tune bench at tt; 9.5 slow, 5.8 fast).
  coarse mirror: PMOS w=4 u l=4 u, diode cp m=12, output co m=50 (1:4.17): co carries the VCO's
    coarse DC (245.7 uA at tt) at vgt near 0.34 V, the lowest gm/I that the pin and the core leave
    room for: at slow, vctl - vref = -0.3 V (the most current), co keeps 0.13 V over vdsat with the
    pin at 0.64 V, and the coarse pair's vref-side device c2, whose drain is cp's gate, is just at
    the edge of saturation (which is where the coarse slope compresses to 71 %). l=4 u: co's
    flicker is 2 % of its noise in the model's weighting, and its gate (about 8 pF with cp's) adds
    to the low-pass capacitance.
  coarse low-pass: rppd cf w=0.5 u l=160 u b=0 (about 84 kohm, one straight strip for LVS) from cp's
    gate to vcg, cap_cmim cc m=18 units of w=l=22.3 u (two 3 x 3 arrays, about 13.6 pF) from vcg to
    vdd, with co's and cp's gates (about 8 pF): tau 1.83 us, corner 86.9 kHz at tt (74.4 slow, 101.8
    fast), zero (M+1)/(2 pi tau) with the VCO bench's M 863 kHz at tt, 691 slow, 1138 fast (on the
    extraction: corner 86.0 / 73.6 / 100.8 kHz, zero 833 / 687 / 1066 kHz), under 1.3 MHz and under
    a sixth of the 8 MHz loop bandwidth. At 170 u the extracted zero at tt was 787 kHz.
  wire: none added; the cores sit beside the VCO's pins, and the lane adds vctl's wire.
Noise (the model bench's pin .noise at tt, schematic, split per device, weighted as the model does):
  tune 0.0092 UI rms of the pins' 0.0227 UI at the sampler (16 % of their power; the earlier tune
  gave 0.0327 of 0.0383, 72 %): co 0.0065, fo 0.0036, fp 0.0035, fs2 0.0030, cf 0.0020, rb 0.0015,
  fr 0.0011, every other device of tune under 0.0006 (signoff sim signoff/lane.toml model --corner tt
  --schematic, 2026-12-20, the VCO of that revision; centre_dac 0.019 UI of the pins' figure). On the
  extracted vco and tune (the same command without --schematic): tune 0.0089 of the pins' 0.0251 UI,
  co 0.0061, random jitter 0.0808 UI rms at the sampler (the whole run before: 0.0855). A
  first-order weighting 1/(f^2 + fb^2) at the loop bandwidth, which leaves out the loop's (M+1) below
  the coarse pole, gives tune 0.0142 UI (rb 0.0099, co 0.0058, cf 0.0052): there the filtered
  sources count, and the model's loop takes them down.
Layout: layout/tune.tcl (floorplan in its header; docs/layout-tune.png), 392 x 97.5 um (the earlier
  tune 303 x 79.5): the 96 sink units of 6/8 um and the 62 units of the coarse mirror set its width.
  The fine mirror's 45 units of 0.7/0.35 um in three rows of 15 at 1.6 um, its 5 diode units about the
  array's centre. Extracted (signoff's pex, C only, 2026-12-25): 1979 fF of wiring; vctl 46.4 fF (its
  gate tracks over both pairs), vcg 293 fF, fd2 48.1 fF, ifine 36.5 fF, icoarse 147 fF.} 3100 -1100 0 0 0.25 0.25 {}
T {reference and its RC filter} 120 -900 0 0 0.3 0.3 {}
T {fine core (vctl - vref), its PMOS mirror} 450 -900 0 0 0.3 0.3 {}
T {coarse core (vctl - vref), its PMOS diode} 1050 -900 0 0 0.3 0.3 {}
T {low-pass behind the V-to-I, output} 1600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -100 -800 0 0 {name=pin1 lab=vctl}
C {ipin.sym} -100 -770 0 0 {name=pin2 lab=vref}
C {iopin.sym} -100 -720 0 0 {name=pin3 lab=ifine}
C {iopin.sym} -100 -690 0 0 {name=pin4 lab=icoarse}
C {iopin.sym} -100 -640 0 0 {name=pin5 lab=vdd}
C {iopin.sym} -100 -610 0 0 {name=pin6 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=rr w=0.5u l=41u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 200 -830 0 0 {name=rr_p lab=vdd}
C {lab_pin.sym} 200 -770 0 0 {name=rr_m lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -640 0 0 {name=mnb w=6u l=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 200 -670 200 -690 {}
C {lab_pin.sym} 200 -690 0 1 {name=mnb_d lab=nb}
C {lab_pin.sym} 160 -640 0 0 {name=mnb_g lab=nb}
N 200 -610 200 -590 {}
C {lab_pin.sym} 200 -590 0 1 {name=mnb_s lab=vss}
N 200 -640 270 -640 {}
C {lab_pin.sym} 270 -640 0 1 {name=mnb_b lab=vss}
C {sg13g2_pr/rppd.sym} 200 -480 0 0 {name=rb w=0.5u l=300u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 200 -510 0 0 {name=rb_p lab=nb}
C {lab_pin.sym} 200 -450 0 0 {name=rb_m lab=nbf}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=fp w=0.7u l=0.35u ng=1 m=5 model=sg13_lv_pmos spiceprefix=x}
N 520 -830 520 -850 {}
C {lab_pin.sym} 520 -850 0 1 {name=fp_s lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=fp_g lab=fd2}
N 520 -770 520 -750 {}
C {lab_pin.sym} 520 -750 0 1 {name=fp_d lab=fd2}
N 520 -800 590 -800 {}
C {lab_pin.sym} 590 -800 0 1 {name=fp_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -800 0 0 {name=fo w=0.7u l=0.35u ng=1 m=40 model=sg13_lv_pmos spiceprefix=x}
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
C {sg13g2_pr/rppd.sym} 650 -480 0 0 {name=fr w=0.5u l=29u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 650 -510 0 0 {name=fr_p lab=fs1}
C {lab_pin.sym} 650 -450 0 0 {name=fr_m lab=fs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=fs1 w=6u l=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 520 -370 520 -390 {}
C {lab_pin.sym} 520 -390 0 1 {name=fs1_d lab=fs1}
C {lab_pin.sym} 480 -340 0 0 {name=fs1_g lab=nbf}
N 520 -310 520 -290 {}
C {lab_pin.sym} 520 -290 0 1 {name=fs1_s lab=vss}
N 520 -340 590 -340 {}
C {lab_pin.sym} 590 -340 0 1 {name=fs1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -340 0 0 {name=fs2 w=6u l=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 770 -370 770 -390 {}
C {lab_pin.sym} 770 -390 0 1 {name=fs2_d lab=fs2}
C {lab_pin.sym} 730 -340 0 0 {name=fs2_g lab=nbf}
N 770 -310 770 -290 {}
C {lab_pin.sym} 770 -290 0 1 {name=fs2_s lab=vss}
N 770 -340 840 -340 {}
C {lab_pin.sym} 840 -340 0 1 {name=fs2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=cp w=4u l=4u ng=1 m=12 model=sg13_lv_pmos spiceprefix=x}
N 1120 -830 1120 -850 {}
C {lab_pin.sym} 1120 -850 0 1 {name=cp_s lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=cp_g lab=cd2}
N 1120 -770 1120 -750 {}
C {lab_pin.sym} 1120 -750 0 1 {name=cp_d lab=cd2}
N 1120 -800 1190 -800 {}
C {lab_pin.sym} 1190 -800 0 1 {name=cp_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -620 0 0 {name=c1 w=5u l=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=x}
N 1120 -650 1120 -670 {}
C {lab_pin.sym} 1120 -670 0 1 {name=c1_d lab=vdd}
C {lab_pin.sym} 1080 -620 0 0 {name=c1_g lab=vctl}
N 1120 -590 1120 -570 {}
C {lab_pin.sym} 1120 -570 0 1 {name=c1_s lab=cs1}
N 1120 -620 1190 -620 {}
C {lab_pin.sym} 1190 -620 0 1 {name=c1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -620 0 0 {name=c2 w=5u l=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=x}
N 1370 -650 1370 -670 {}
C {lab_pin.sym} 1370 -670 0 1 {name=c2_d lab=cd2}
C {lab_pin.sym} 1330 -620 0 0 {name=c2_g lab=vref}
N 1370 -590 1370 -570 {}
C {lab_pin.sym} 1370 -570 0 1 {name=c2_s lab=cs2}
N 1370 -620 1440 -620 {}
C {lab_pin.sym} 1440 -620 0 1 {name=c2_b lab=vss}
C {sg13g2_pr/rppd.sym} 1250 -480 0 0 {name=cr w=0.5u l=13.5u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1250 -510 0 0 {name=cr_p lab=cs1}
C {lab_pin.sym} 1250 -450 0 0 {name=cr_m lab=cs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=cs1 w=6u l=8u ng=1 m=24 model=sg13_lv_nmos spiceprefix=x}
N 1120 -370 1120 -390 {}
C {lab_pin.sym} 1120 -390 0 1 {name=cs1_d lab=cs1}
C {lab_pin.sym} 1080 -340 0 0 {name=cs1_g lab=nbf}
N 1120 -310 1120 -290 {}
C {lab_pin.sym} 1120 -290 0 1 {name=cs1_s lab=vss}
N 1120 -340 1190 -340 {}
C {lab_pin.sym} 1190 -340 0 1 {name=cs1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -340 0 0 {name=cs2 w=6u l=8u ng=1 m=24 model=sg13_lv_nmos spiceprefix=x}
N 1370 -370 1370 -390 {}
C {lab_pin.sym} 1370 -390 0 1 {name=cs2_d lab=cs2}
C {lab_pin.sym} 1330 -340 0 0 {name=cs2_g lab=nbf}
N 1370 -310 1370 -290 {}
C {lab_pin.sym} 1370 -290 0 1 {name=cs2_s lab=vss}
N 1370 -340 1440 -340 {}
C {lab_pin.sym} 1440 -340 0 1 {name=cs2_b lab=vss}
C {sg13g2_pr/rppd.sym} 1650 -800 0 0 {name=cf w=0.5u l=160u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1650 -830 0 0 {name=cf_p lab=cd2}
C {lab_pin.sym} 1650 -770 0 0 {name=cf_m lab=vcg}
C {sg13g2_pr/cap_cmim.sym} 1650 -620 0 0 {name=cc model=cap_cmim w=22.3u l=22.3u m=18 spiceprefix=x}
C {lab_pin.sym} 1650 -650 0 0 {name=cc_p lab=vcg}
C {lab_pin.sym} 1650 -590 0 0 {name=cc_m lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -800 0 0 {name=co w=4u l=4u ng=1 m=50 model=sg13_lv_pmos spiceprefix=x}
N 1900 -830 1900 -850 {}
C {lab_pin.sym} 1900 -850 0 1 {name=co_s lab=vdd}
C {lab_pin.sym} 1860 -800 0 0 {name=co_g lab=vcg}
N 1900 -770 1900 -750 {}
C {lab_pin.sym} 1900 -750 0 1 {name=co_d lab=icoarse}
N 1900 -800 1970 -800 {}
C {lab_pin.sym} 1970 -800 0 1 {name=co_b lab=vdd}
