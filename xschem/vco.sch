v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: two-stage HBT CML ring oscillator at 5 GHz with quadrature outputs, its delay steered by the
tuning and centring currents; sized for low noise: about 7.7 times the previous ring's stage current
at the same swing (7 times its supply current), linear capacitance on its outputs, quiet filtered bias.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/vco.spice)
puts the prefix x in front of each kit device and subcircuit (qcia here is xqcia there).

Topology: two identical stages in a ring (vco_stage); stage A drives ip/in from qn/qp (the ring's
inversion), stage B drives qp/qn from ip/in, so Q lags I by a quarter period. Each stage is an npn13G2
input pair and a cross-coupled npn13G2 pair sharing rppd loads to vcc, each pair on its own tail; a
cap_cmim from each output to vcc (co..) sets 5 GHz. The tails are LV NMOS mirrors under npn13G2
cascodes whose bases sit at vdd (emitters sia sla sib slb at 0.35 to 0.40 V), so no LV MOS sees more
than about 0.5 V while the pairs' emitters sit near 1.4 to 1.5 V.
Tuning: the more current in the cross-coupled pair's tail against the input pair's, the longer each
stage regenerates and the lower the frequency. With the unit device w=2u l=2u in every mirror but the
fine family's (w=0.7u l=0.7u, the same W/L: see the pin families below):
  latch tail = 108/8 I(r) + 32/16 ifine + 64/16 icoarse   (13.5 I(r) + 2 ifine + 4 icoarse)
  input tail =  85/8 I(r) + 23/16 ifine + 72/8 icentre    (10.6 I(r) + 1.44 ifine + 9 icentre, filtered)
ifine and icoarse come from tune, falling as vctl rises, so they slow the ring: the frequency rises with
vctl. icentre comes from centre_dac and speeds the ring: the frequency rises with the code. ifine and
icoarse carry the loop's signal and reach the tails unfiltered; tune filters its coarse path itself.
No sinks: the previous ring also took the coarse and centring currents out of the other tail through
sinks at its fixed references x and y. With the fixed reference filtered at the tails' gates (below), a
sink there would put that filter (a pole near 30 kHz) into the loop's coarse path and the centring
current's settling behind a 5 us time constant, so the sinks are gone: icoarse goes into the latch tails
alone, icentre into the input tails alone, and their gains are set by the ratios. The stage's total then
moves with them: by about 4 % at the ends of the coarse range, and with the centring code, which the
corners use in the helpful direction (the slow corner, whose swing is smallest, locks at a high code
with more current; the fast corner at a low one). The fine current goes into both tails as before.
Quiet bias: one reference for all four fixed tails: rr (rppd w=1u l=46.2u) from vcc into the diode mr
(8 units), about 160 uA at tt, (vcc - Vgs) / R so that the tails follow the sheet resistance as the loads
do. Its gate voltage reaches the tails (rf) through rf1 .. rf4 (four rppd w=0.5u l=150u in series,
about 310 kohm; no DC flows) with cf (cap_cmim 2 x 30 x 30 um) and the tails' own gates: a pole at
32.7 kHz at tt, 28.8 slow, 36.8 fast (ac, schematic), so the reference resistor's and diode's noise,
which the mirrors would raise by their ratios of 13.5 and 10.6, reach the tails only where the loop tracks it. The
fixed tails are units of w=2u l=2u at about 20 uA (gm/I 5.6 /V at tt, where the previous w=2u l=1u
units at 18.6 uA had about 7.6; white drain noise 0.23 of 2qI, flicker corner near 0.6 MHz against 1.6 MHz),
as far into strong inversion as the 0.35 V that the cascodes leave allows.
Centre filter: re (rppd w=0.5u l=36u, about 18.6 kohm) from the pin diode mde to the centre outputs'
gates (ef), with mce (an NMOS capacitor: 16 of w=10u l=10u, source, drain and bulk at vss, about 18 pF)
and the outputs' own gates. The time to 63 % of a step of the pin current: 0.45 to 0.49 us at tt, 0.49
to 0.54 slow, 0.41 to 0.45 fast, for steps of one code and of the whole range, both ways, at both ends
(bench current source into icentre; schematic; within 1/2000 of the end value by 3.2 to 4.0 us, where
the logic waits 4.1 us). cap_cmim is not used there: its 10 % corners move with rppd's (both up at slow)
and spread RC by 1.5 where the window 0.4 to 0.55 us allows 1.375; the thin-oxide capacitor's corner
(tox 4 %) moves against the resistor's.

Ports: ifine icoarse icentre ip in qp qn vcc vdd vss
  ifine, icoarse, icentre  currents sourced into the VCO (by tune's and centre_dac's PMOS); each pin
                 an NMOS diode to vss of the same W/L as the previous ring's (so its voltage is the
                 same), at 0.49 to 0.66 V at each corner's lock code with vctl = vref (op of the lock run).
  ip/in, qp/qn   level D: high near vcc (vcc - 0.05 to 0.09 V at the peak), single-ended swing
                 0.26 to 0.38 V over the corners at 5 GHz (vco bench), I from stage A, Q from B.
                 Load assumed: clkbuf's npn pair bases and the bench's 20 fF of wire on each output.
  vcc 2.5 V (ring, reference), vdd 1.2 V (cascode bases only: their base currents), vss.} 3150 -1100 0 0 0.25 0.25 {}
T {Sizes and reasons (currents at tt, lock):
  ring current: each stage about 6.9 mA at lock (the previous ring 0.9 mA), the swing kept, so the loads
    are an eighth and every node carries about eight times the capacitance: the white noise of the loads and
    collectors falls by that factor in its effect on the period. Output-node sources alone (beryl.charac.vconoise's
    ring deck: ring_sources, trrandom_line, ring_deck, periods; x5, 109 periods; this ring's load and stage
    currents): 235 fs rms period jitter at tt, 204 slow, 271 fast; with the four tails' 2qI sources too 279 /
    253 / 322 fs. The previous ring on the same deck (schematic with 9 fF a side): 666 and 830 fs at tt.
  pairs: npn13G2 Nx=1 m=3 (vco_stage). Fewer, hotter units would add less junction capacitance, but m=2
    drifted the frequency by 0.3 % over the first 10 ns after an operating point (self-heating; 90.0 deg of
    quadrature with it off), enough that the vco bench's two frequency readings of one search trial
    disagreed (docs/failures/vco-self-heating-search.md).
  loads: rppd w=2u l=3.68u m=8 (vco_stage), about 64 ohm: 0.317 V at tt, 0.260 slow, 0.379 fast.
  output capacitors: cap_cmim 13.75 x 13.75 um (about 284 fF) from each output to vcc: with them 5 GHz
    sits at centring code 32 of 63 at tt (52 slow, 20 fast), where the previous ring locked at 33 / 57 / 20.
  cascodes: npn13G2 Nx=1 m=6, 0.6 mA a unit, so their Vbe and hence the mirrors' headroom stay near the
    previous ring's (at m=2 the emitters would fall to 0.29 V at tt); Vce 1.02 to 1.29 V over the corners, Vbc under -0.22 V.
  reference and fixed tails: see the topology note; mla mlb m=108 (latch), mia mib m=85 (input), 2.16 and
    1.70 mA each at tt before the pins' shares.
  pin families (one unit within each family, so ratios hold over corners; each diode the same W/L as before):
    ifine: unit w=0.7u l=0.7u; diode m=16, outputs m=32 into each latch tail (2 x) and m=23 into each
      input tail (1.44 x); tune's 320 uA at lock (its fine mirror is 1:8) puts 0.64 and 0.46 mA of DC
      into them. The family is in the loop's signal path: the diode's 1/gm against every gate of the
      family is the fine path's pole. At m=2 of w=2u l=2u (440 um^2 of gate on 40 uA) it sat at 8 MHz,
      inside the loop's band (docs/failures/vco-fine-input-pole.md); eight times the diode's current and
      units of an eighth of the gate area put it near 180 MHz on this sheet at tt (142 slow, 218 fast;
      beryl.charac.tuning's AC of vctl into this pin with tune and the DAC, schematic, 2026-12-25). The
      units' flicker rises with their smaller area; the model bench's noise at tt on that schematic (the
      pins' .noise, the tails' .noise and their conversion, the ring's own transient left out) gave the
      pin mirrors' share of the jitter through the loop 0.00816 UI rms against 0.00818 with the earlier
      units, in the same loop.
    icoarse: diode m=16, outputs m=64 (4 x) into each latch tail; about 200 uA.
    icentre: diode m=8, outputs m=72 (9 x) into each input tail through the filter; 44 to 242 uA over
      the codes (tt).
    The coarse and centre ratios are 8 x those of the ring before this one less about 10 % (the larger ring
    turns a microampere of tail current into less frequency than an eighth of the earlier one's), so that
    their pins' gains stayed; the fine pin's family takes tune's eight times larger current at an eighth of
    the ratio. Pins' gains at lock on the extraction (the model bench's noise gains, 2026-12-25): fine -1.079
    MHz/uA at tt (-1.145 slow, -0.965 fast) on 316 uA of pin current, coarse -6.98, centre +14.5.
  Figures on the drawn cell's extraction (layout/vco.tcl; `signoff sim signoff/lane.toml vco --corner C`, vco,
    tune and centre_dac extracted, 2026-12-25):
      tt   fmin 4.172 GHz, fmax 6.126, fine Kvco 414.5 MHz/V, code 286, vcc 14.10 mA
      slow fmin 4.378 GHz, fmax 5.879, fine Kvco 367.1 MHz/V, code 473, vcc 12.36 mA
      fast fmin 3.954 GHz, fmax 6.321, fine Kvco 429.0 MHz/V, code 178, vcc 16.42 mA
    fine Kvco max/min 1.169 (the goal 1.6); slow keeps 222 MHz on fmin and 479 MHz on fmax. The fine path's
    -3 dB frequency from vctl into this pin (beryl.charac.tuning, with tune and the DAC extracted): 262.9 MHz
    at tt, 169.1 slow, 349.5 fast. Ring noise (the model bench's ring deck on the extraction, parallel units
    merged): output-node and base sources 253 fs at tt, 231 slow, 289 fast.
  Device limits at the lock point (3 ns transient, terminal voltages, schematic): pairs' Vbc at most
    +0.325 V at tt, +0.267 slow, +0.387 fast (the latch pair's Vbc is the swing; +0.379 on the extraction
    at fast); every Vce at most 1.29 V.
  Supplies at lock (vco bench, VCO alone on vcc; VCO, tune and DAC on vdd): vcc 14.10 mA (35.3 mW) at tt
    on the extraction, where the ring before this one drew 1.99 mA (5.0 mW): 30.3 mW more, 3.0 pJ/bit at
    10 Gb/s; vdd 1.157 mA (1.39 mW), of it tune's fine current into this pin, 316 uA (its 1:8 mirror), and
    the cascodes' base currents.
  wire: none in this schematic. The drawn cell gives its own wiring through its extraction: about 40 fF
    on each of ip, in, qp, qn (17 to 18 fF of it to vss, the rest to the other outputs, the tails and vcc),
    where the schematic runs above assumed 20 fF to vss; 0.5 pF on ef and 0.65 pF on rf.} 4000 -1100 0 0 0.25 0.25 {}
C {ipin.sym} -100 -1000 0 0 {name=pin1 lab=ifine}
C {ipin.sym} -100 -970 0 0 {name=pin2 lab=icoarse}
C {ipin.sym} -100 -940 0 0 {name=pin3 lab=icentre}
C {opin.sym} -100 -910 0 0 {name=pin4 lab=ip}
C {opin.sym} -100 -880 0 0 {name=pin5 lab=in}
C {opin.sym} -100 -850 0 0 {name=pin6 lab=qp}
C {opin.sym} -100 -820 0 0 {name=pin7 lab=qn}
C {iopin.sym} -100 -790 0 0 {name=pin8 lab=vcc}
C {iopin.sym} -100 -760 0 0 {name=pin9 lab=vdd}
C {iopin.sym} -100 -730 0 0 {name=pin10 lab=vss}
T {ring: stage A (I) and stage B (Q), output capacitors to vcc} 200 -1050 0 0 0.3 0.3 {}
C {vco_stage.sym} 350 -920 0 0 {name=xsa}
C {lab_pin.sym} 250 -940 0 0 {name=xsa_inp lab=qn}
C {lab_pin.sym} 250 -900 0 0 {name=xsa_inn lab=qp}
C {lab_pin.sym} 450 -940 0 1 {name=xsa_outp lab=ip}
C {lab_pin.sym} 450 -900 0 1 {name=xsa_outn lab=in}
C {lab_pin.sym} 310 -840 0 1 {name=xsa_ti lab=tia}
C {lab_pin.sym} 390 -840 0 1 {name=xsa_tl lab=tla}
C {lab_pin.sym} 350 -1000 0 1 {name=xsa_vcc lab=vcc}
C {lab_pin.sym} 350 -840 0 1 {name=xsa_vss lab=vss}
C {vco_stage.sym} 800 -920 0 0 {name=xsb}
C {lab_pin.sym} 700 -940 0 0 {name=xsb_inp lab=ip}
C {lab_pin.sym} 700 -900 0 0 {name=xsb_inn lab=in}
C {lab_pin.sym} 900 -940 0 1 {name=xsb_outp lab=qp}
C {lab_pin.sym} 900 -900 0 1 {name=xsb_outn lab=qn}
C {lab_pin.sym} 760 -840 0 1 {name=xsb_ti lab=tib}
C {lab_pin.sym} 840 -840 0 1 {name=xsb_tl lab=tlb}
C {lab_pin.sym} 800 -1000 0 1 {name=xsb_vcc lab=vcc}
C {lab_pin.sym} 800 -840 0 1 {name=xsb_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -920 0 0 {name=coip model=cap_cmim w=13.75e-6 l=13.75e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1100 -950 0 0 {name=coip_p lab=ip}
C {lab_pin.sym} 1100 -890 0 0 {name=coip_m lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1250 -920 0 0 {name=coin model=cap_cmim w=13.75e-6 l=13.75e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1250 -950 0 0 {name=coin_p lab=in}
C {lab_pin.sym} 1250 -890 0 0 {name=coin_m lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1400 -920 0 0 {name=coqp model=cap_cmim w=13.75e-6 l=13.75e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1400 -950 0 0 {name=coqp_p lab=qp}
C {lab_pin.sym} 1400 -890 0 0 {name=coqp_m lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1550 -920 0 0 {name=coqn model=cap_cmim w=13.75e-6 l=13.75e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1550 -950 0 0 {name=coqn_p lab=qn}
C {lab_pin.sym} 1550 -890 0 0 {name=coqn_m lab=vcc}
T {cascodes, bases at vdd} 200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 250 -650 0 0 {name=qcia model=npn13G2 spiceprefix=x Nx=1 m=6 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 270 -680 270 -700 {}
C {lab_pin.sym} 270 -700 0 1 {name=qcia_c lab=tia}
C {lab_pin.sym} 230 -650 0 0 {name=qcia_b lab=vdd}
N 270 -620 270 -600 {}
C {lab_pin.sym} 270 -600 0 1 {name=qcia_e lab=sia}
N 270 -650 330 -650 {}
C {lab_pin.sym} 330 -650 0 1 {name=qcia_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -650 0 0 {name=qcla model=npn13G2 spiceprefix=x Nx=1 m=6 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 520 -680 520 -700 {}
C {lab_pin.sym} 520 -700 0 1 {name=qcla_c lab=tla}
C {lab_pin.sym} 480 -650 0 0 {name=qcla_b lab=vdd}
N 520 -620 520 -600 {}
C {lab_pin.sym} 520 -600 0 1 {name=qcla_e lab=sla}
N 520 -650 580 -650 {}
C {lab_pin.sym} 580 -650 0 1 {name=qcla_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -650 0 0 {name=qcib model=npn13G2 spiceprefix=x Nx=1 m=6 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 770 -680 770 -700 {}
C {lab_pin.sym} 770 -700 0 1 {name=qcib_c lab=tib}
C {lab_pin.sym} 730 -650 0 0 {name=qcib_b lab=vdd}
N 770 -620 770 -600 {}
C {lab_pin.sym} 770 -600 0 1 {name=qcib_e lab=sib}
N 770 -650 830 -650 {}
C {lab_pin.sym} 830 -650 0 1 {name=qcib_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -650 0 0 {name=qclb model=npn13G2 spiceprefix=x Nx=1 m=6 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 1020 -680 1020 -700 {}
C {lab_pin.sym} 1020 -700 0 1 {name=qclb_c lab=tlb}
C {lab_pin.sym} 980 -650 0 0 {name=qclb_b lab=vdd}
N 1020 -620 1020 -600 {}
C {lab_pin.sym} 1020 -600 0 1 {name=qclb_e lab=slb}
N 1020 -650 1080 -650 {}
C {lab_pin.sym} 1080 -650 0 1 {name=qclb_s lab=vss}
T {fixed reference and its gate filter (one for all fixed tails)} 1300 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1350 -650 0 0 {name=rr w=1u l=46.2u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1350 -680 0 0 {name=rr_p lab=vcc}
C {lab_pin.sym} 1350 -620 0 0 {name=rr_m lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -650 0 0 {name=mr w=2u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 1550 -680 1550 -700 {}
C {lab_pin.sym} 1550 -700 0 1 {name=mr_d lab=r}
C {lab_pin.sym} 1510 -650 0 0 {name=mr_g lab=r}
N 1550 -620 1550 -600 {}
C {lab_pin.sym} 1550 -600 0 1 {name=mr_s lab=vss}
N 1550 -650 1620 -650 {}
C {lab_pin.sym} 1620 -650 0 1 {name=mr_b lab=vss}
C {sg13g2_pr/rppd.sym} 1750 -650 0 0 {name=rf1 w=0.5u l=150u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1750 -680 0 0 {name=rf1_p lab=r}
C {lab_pin.sym} 1750 -620 0 0 {name=rf1_m lab=rfa}
C {sg13g2_pr/rppd.sym} 1880 -650 0 0 {name=rf2 w=0.5u l=150u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1880 -680 0 0 {name=rf2_p lab=rfa}
C {lab_pin.sym} 1880 -620 0 0 {name=rf2_m lab=rfb}
C {sg13g2_pr/rppd.sym} 2010 -650 0 0 {name=rf3 w=0.5u l=150u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2010 -680 0 0 {name=rf3_p lab=rfb}
C {lab_pin.sym} 2010 -620 0 0 {name=rf3_m lab=rfc}
C {sg13g2_pr/rppd.sym} 2140 -650 0 0 {name=rf4 w=0.5u l=150u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2140 -680 0 0 {name=rf4_p lab=rfc}
C {lab_pin.sym} 2140 -620 0 0 {name=rf4_m lab=rf}
C {sg13g2_pr/cap_cmim.sym} 2270 -650 0 0 {name=cf model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=x}
C {lab_pin.sym} 2270 -680 0 0 {name=cf_p lab=rf}
C {lab_pin.sym} 2270 -620 0 0 {name=cf_m lab=vss}
T {pin diodes; the centre pin gate filter} 2400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -650 0 0 {name=mdf w=0.7u l=0.7u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 2420 -680 2420 -700 {}
C {lab_pin.sym} 2420 -700 0 1 {name=mdf_d lab=ifine}
C {lab_pin.sym} 2380 -650 0 0 {name=mdf_g lab=ifine}
N 2420 -620 2420 -600 {}
C {lab_pin.sym} 2420 -600 0 1 {name=mdf_s lab=vss}
N 2420 -650 2490 -650 {}
C {lab_pin.sym} 2490 -650 0 1 {name=mdf_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -650 0 0 {name=mdc w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 2620 -680 2620 -700 {}
C {lab_pin.sym} 2620 -700 0 1 {name=mdc_d lab=icoarse}
C {lab_pin.sym} 2580 -650 0 0 {name=mdc_g lab=icoarse}
N 2620 -620 2620 -600 {}
C {lab_pin.sym} 2620 -600 0 1 {name=mdc_s lab=vss}
N 2620 -650 2690 -650 {}
C {lab_pin.sym} 2690 -650 0 1 {name=mdc_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -650 0 0 {name=mde w=2u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 2820 -680 2820 -700 {}
C {lab_pin.sym} 2820 -700 0 1 {name=mde_d lab=icentre}
C {lab_pin.sym} 2780 -650 0 0 {name=mde_g lab=icentre}
N 2820 -620 2820 -600 {}
C {lab_pin.sym} 2820 -600 0 1 {name=mde_s lab=vss}
N 2820 -650 2890 -650 {}
C {lab_pin.sym} 2890 -650 0 1 {name=mde_b lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -450 0 0 {name=re w=0.5u l=36u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 2400 -480 0 0 {name=re_p lab=icentre}
C {lab_pin.sym} 2400 -420 0 0 {name=re_m lab=ef}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -450 0 0 {name=mce w=10u l=10u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 2620 -480 2620 -500 {}
C {lab_pin.sym} 2620 -500 0 1 {name=mce_d lab=vss}
C {lab_pin.sym} 2580 -450 0 0 {name=mce_g lab=ef}
N 2620 -420 2620 -400 {}
C {lab_pin.sym} 2620 -400 0 1 {name=mce_s lab=vss}
N 2620 -450 2690 -450 {}
C {lab_pin.sym} 2690 -450 0 1 {name=mce_b lab=vss}
T {latch tails (sla, slb): fixed share from rf, ifine and icoarse shares} 150 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -420 0 0 {name=mla w=2u l=2u ng=1 m=108 model=sg13_lv_nmos spiceprefix=x}
N 220 -450 220 -470 {}
C {lab_pin.sym} 220 -470 0 1 {name=mla_d lab=sla}
C {lab_pin.sym} 180 -420 0 0 {name=mla_g lab=rf}
N 220 -390 220 -370 {}
C {lab_pin.sym} 220 -370 0 1 {name=mla_s lab=vss}
N 220 -420 290 -420 {}
C {lab_pin.sym} 290 -420 0 1 {name=mla_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -420 0 0 {name=mfa w=0.7u l=0.7u ng=1 m=32 model=sg13_lv_nmos spiceprefix=x}
N 470 -450 470 -470 {}
C {lab_pin.sym} 470 -470 0 1 {name=mfa_d lab=sla}
C {lab_pin.sym} 430 -420 0 0 {name=mfa_g lab=ifine}
N 470 -390 470 -370 {}
C {lab_pin.sym} 470 -370 0 1 {name=mfa_s lab=vss}
N 470 -420 540 -420 {}
C {lab_pin.sym} 540 -420 0 1 {name=mfa_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -420 0 0 {name=mca w=2u l=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=x}
N 720 -450 720 -470 {}
C {lab_pin.sym} 720 -470 0 1 {name=mca_d lab=sla}
C {lab_pin.sym} 680 -420 0 0 {name=mca_g lab=icoarse}
N 720 -390 720 -370 {}
C {lab_pin.sym} 720 -370 0 1 {name=mca_s lab=vss}
N 720 -420 790 -420 {}
C {lab_pin.sym} 790 -420 0 1 {name=mca_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -420 0 0 {name=mlb w=2u l=2u ng=1 m=108 model=sg13_lv_nmos spiceprefix=x}
N 970 -450 970 -470 {}
C {lab_pin.sym} 970 -470 0 1 {name=mlb_d lab=slb}
C {lab_pin.sym} 930 -420 0 0 {name=mlb_g lab=rf}
N 970 -390 970 -370 {}
C {lab_pin.sym} 970 -370 0 1 {name=mlb_s lab=vss}
N 970 -420 1040 -420 {}
C {lab_pin.sym} 1040 -420 0 1 {name=mlb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -420 0 0 {name=mfb w=0.7u l=0.7u ng=1 m=32 model=sg13_lv_nmos spiceprefix=x}
N 1220 -450 1220 -470 {}
C {lab_pin.sym} 1220 -470 0 1 {name=mfb_d lab=slb}
C {lab_pin.sym} 1180 -420 0 0 {name=mfb_g lab=ifine}
N 1220 -390 1220 -370 {}
C {lab_pin.sym} 1220 -370 0 1 {name=mfb_s lab=vss}
N 1220 -420 1290 -420 {}
C {lab_pin.sym} 1290 -420 0 1 {name=mfb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -420 0 0 {name=mcb w=2u l=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=x}
N 1470 -450 1470 -470 {}
C {lab_pin.sym} 1470 -470 0 1 {name=mcb_d lab=slb}
C {lab_pin.sym} 1430 -420 0 0 {name=mcb_g lab=icoarse}
N 1470 -390 1470 -370 {}
C {lab_pin.sym} 1470 -370 0 1 {name=mcb_s lab=vss}
N 1470 -420 1540 -420 {}
C {lab_pin.sym} 1540 -420 0 1 {name=mcb_b lab=vss}
T {input tails (sia, sib): fixed share from rf, ifine and icentre (filtered, ef) shares} 150 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=mia w=2u l=2u ng=1 m=85 model=sg13_lv_nmos spiceprefix=x}
N 220 -230 220 -250 {}
C {lab_pin.sym} 220 -250 0 1 {name=mia_d lab=sia}
C {lab_pin.sym} 180 -200 0 0 {name=mia_g lab=rf}
N 220 -170 220 -150 {}
C {lab_pin.sym} 220 -150 0 1 {name=mia_s lab=vss}
N 220 -200 290 -200 {}
C {lab_pin.sym} 290 -200 0 1 {name=mia_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=mfia w=0.7u l=0.7u ng=1 m=23 model=sg13_lv_nmos spiceprefix=x}
N 470 -230 470 -250 {}
C {lab_pin.sym} 470 -250 0 1 {name=mfia_d lab=sia}
C {lab_pin.sym} 430 -200 0 0 {name=mfia_g lab=ifine}
N 470 -170 470 -150 {}
C {lab_pin.sym} 470 -150 0 1 {name=mfia_s lab=vss}
N 470 -200 540 -200 {}
C {lab_pin.sym} 540 -200 0 1 {name=mfia_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=mea w=2u l=2u ng=1 m=72 model=sg13_lv_nmos spiceprefix=x}
N 720 -230 720 -250 {}
C {lab_pin.sym} 720 -250 0 1 {name=mea_d lab=sia}
C {lab_pin.sym} 680 -200 0 0 {name=mea_g lab=ef}
N 720 -170 720 -150 {}
C {lab_pin.sym} 720 -150 0 1 {name=mea_s lab=vss}
N 720 -200 790 -200 {}
C {lab_pin.sym} 790 -200 0 1 {name=mea_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -200 0 0 {name=mib w=2u l=2u ng=1 m=85 model=sg13_lv_nmos spiceprefix=x}
N 970 -230 970 -250 {}
C {lab_pin.sym} 970 -250 0 1 {name=mib_d lab=sib}
C {lab_pin.sym} 930 -200 0 0 {name=mib_g lab=rf}
N 970 -170 970 -150 {}
C {lab_pin.sym} 970 -150 0 1 {name=mib_s lab=vss}
N 970 -200 1040 -200 {}
C {lab_pin.sym} 1040 -200 0 1 {name=mib_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=mfib w=0.7u l=0.7u ng=1 m=23 model=sg13_lv_nmos spiceprefix=x}
N 1220 -230 1220 -250 {}
C {lab_pin.sym} 1220 -250 0 1 {name=mfib_d lab=sib}
C {lab_pin.sym} 1180 -200 0 0 {name=mfib_g lab=ifine}
N 1220 -170 1220 -150 {}
C {lab_pin.sym} 1220 -150 0 1 {name=mfib_s lab=vss}
N 1220 -200 1290 -200 {}
C {lab_pin.sym} 1290 -200 0 1 {name=mfib_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -200 0 0 {name=meb w=2u l=2u ng=1 m=72 model=sg13_lv_nmos spiceprefix=x}
N 1470 -230 1470 -250 {}
C {lab_pin.sym} 1470 -250 0 1 {name=meb_d lab=sib}
C {lab_pin.sym} 1430 -200 0 0 {name=meb_g lab=ef}
N 1470 -170 1470 -150 {}
C {lab_pin.sym} 1470 -150 0 1 {name=meb_s lab=vss}
N 1470 -200 1540 -200 {}
C {lab_pin.sym} 1540 -200 0 1 {name=meb_b lab=vss}
