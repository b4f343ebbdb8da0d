v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: one-stage continuous-time linear equaliser, npn13G2 differential pair with split tails and
source (emitter) degeneration, cascoded, rppd loads to vcc.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/ctle.spice)
puts the prefix x in front of each kit device and subcircuit (cb here is xcb there).

Topology: pair q1 (base inp) and q2 (base inn), each emitter on its own tail (mt1, mt2);
between the emitters the degeneration, rppd Rs (rs) in parallel with cap_cmim Cs (cs): Rs sets
the DC gain, Cs shorts it above the zero 1/(2 pi Rs Cs) and gives the peaking. Common-base
cascodes (qc1, qc2) on the collectors, their bases on a divider of vcc (rb1, rb2, bypassed by
cb); rppd loads (rl1, rl2) to vcc. The tails are lv NMOS mirrored (10:1) from a reference
branch inside the block: rppd rr from vcc into the diode-connected mr. outp is on q2's side,
so outp - outn follows inp - inn (no inversion). No bias port, no ideal source.

Ports: inp inn outp outn vcc vss
  inp/inn   the pad nodes, common mode vcm (0.46 vcc: 1.09 V slow, 1.15 V tt, 1.21 V fast, from
            bias through the termination's legs), up to +-0.2 V a side of signal
  outp/outn level D: high = vcc, common mode vcc - 0.25 V at tt (vcc - 0.23 slow, vcc - 0.28
            fast), swing up to +-0.25 V a side (the tail steered fully); into hogge_pd's data
            input (two cml_latch data pairs) and the lane's 10 fF of wire
  vcc 2.5 V, vss ground

Headroom (tt, at balance; the ctle bench prints the worst of balance and a +-0.4 V DC input):
  emitters at vcm - Vbe = 0.33 V (0.34 slow, 0.37 fast): the tails' Vds, above their 0.15 V
    saturation voltage with the emitters' +-0.1 V of low-frequency signal.
  cascode bases at 0.79 vcc = 1.98 V, so the pair's collectors sit at 1.16 V: pair Vce 0.83 V,
    pair Vbc = vcm + 0.2 - 1.16 = +0.19 V at most (kit limit +0.4 V).
  cascode Vce = out - 1.16 V: 1.09 V at balance, 1.34 V with its side off (output at vcc),
    1.38 V at the fast corner, under the kit's 1.6 V. Without the cascode the pair's Vce would
    be vcc - 0.25 - 0.33 = 1.9 V at tt.} 1600 -1200 0 0 0.25 0.25 {}
T {Sizes and reasons (tt):
  tails 0.97 mA each (1.95 mA in all): the reference is (vcc - Vgs)/Rref = 0.10 mA, and the tail
    devices are ten of the reference device (mt1, mt2 w = 50 um, ng = 10 each, against mr w = 5 um; l = 0.3 um
    for output resistance); the tails' Vds is 0.33 V against the reference's 0.51 V, so the
    ratio is a little under 10. With RL from the same rppd as Rref, the load drop I RL follows
    (vcc - Vgs) RL / (10 Rref) and not the sheet resistance.
  rr rppd w = 0.5 um, l = 36.5 um, about 19 kohm: (2.5 - 0.51) V / 19 kohm = 0.10 mA.
  cng cap_cmim 10 x 10 um (150 fF) on the mirror gate: with Rref a 55 MHz low-pass for vcc's
    noise into the tails.
  loads RL rppd w = 5 um, l = 4.67 um, about 250 ohm: 0.97 mA x 250 ohm = 0.24 V of common-mode
    drop, so the output sits at vcc - 0.25 V and its swing, fully steered (0 to 1.95 mA), spans
    vcc to vcc - 0.48 V: level D, +-0.24 V a side. With the load (hogge_pd's two latch inputs,
    about 13 fF tracking and 4.5 fF holding, and 14 fF of wire) and the cascode's collector
    (about 8 fF), RL x C puts the output pole near 15 GHz.
  pair and cascodes npn13G2 Nx = 1 m = 4 (four units of the kit's cell, the only size it draws): re = 7 ohm; at 0.97 mA fT is near 200 GHz. The high-frequency
    gain is RL / (1/gm + re) = 250 / 34 = 7.4 in theory (the bench gives about 4.5 with rb and
    the output pole).
  Rs rppd w = 3 um, l = 4.87 um, about 433 ohm: the half-circuit degeneration Rs/2 = 216 ohm
    against 1/gm + re = 34 ohm sets the DC gain near 1 (0 to 1 dB) and the ideal boost
    1 + (Rs/2)/(1/gm + re) = 7.4 (17 dB) of which about 11 dB is reached at 5 GHz. The pair stays
    linear (gain within 5 %) to +-0.4 V of differential input at low frequency, the pad's
    long-run level (0.8 Vppd sent, less the channel's 0.9 dB of DC loss). w = 3 um keeps Rs's
    signal current (up to 0.97 mA) under 0.35 mA/um.
  Cs cap_cmim 16 x 16 um, 386 fF: zero at 1/(2 pi 433 ohm 386 fF) = 0.95 GHz, degeneration pole
    about 7.4 times higher (7 GHz); boost 10.8 to 11.3 dB from DC to 5 GHz over the corners,
    against the channel's 14 dB (15 dB at 5 GHz, 0.9 dB at DC). The cmim's bottom plate to
    substrate is not in the kit's model (its extraction adds it).
  cascode bias: rb1 rppd w = 0.5 um l = 7.5 um (4.0 kohm) from vcc, rb2 l = 30 um (15.6 kohm)
    to vss: 0.13 mA, vcb = 0.796 vcc less the cascodes' base currents (a few mV); cb cap_cmim
    20 x 20 um (600 fF) holds it at high frequency against the cascodes' common-mode currents.
  wire: no estimate on the sheet; the drawn cell (layout/ctle.tcl) gives it, from its extraction
    (signoff extract, Magic, capacitance only), each net's total: outp, outn 5.4 fF each (2.3 of
    them the npn13G2 cells' own collector metal), c1, c2 9.6 fF (6.7 the kit cells' metal of the
    pair collectors and cascode emitters), e1 15.1 fF and e2 18.0 fF (4.4 the pair's emitters; e2
    also carries cs's bottom plate, about 3 fF to substrate), inp, inn 4.4 fF, vcb 19.0 fF, ng
    18.1 fF (both held by cb and cng). The lane adds its 10 fF of wire to the detector.

At tt the block draws about 2.2 mA from vcc (5.5 mW): tails 1.9 mA, reference 0.10 mA, cascode
divider 0.13 mA. Input capacitance (differential mode, each side, 5 GHz): about 20 fF tt, 28 fF
slow, 15 fF fast (the ctle bench prints it).} 2348 -1200 0 0 0.25 0.25 {}
T {loads} 520 -1000 0 0 0.3 0.3 {}
T {cascodes} 520 -820 0 0 0.3 0.3 {}
T {pair, degeneration Rs // Cs} 440 -640 0 0 0.3 0.3 {}
T {tails} 520 -380 0 0 0.3 0.3 {}
T {mirror reference} 1050 -580 0 0 0.3 0.3 {}
T {cascode bias} 1050 -980 0 0 0.3 0.3 {}
C {ipin.sym} -100 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 -870 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -820 0 0 {name=p3 lab=outp}
C {opin.sym} -100 -790 0 0 {name=p4 lab=outn}
C {iopin.sym} -100 -740 0 0 {name=p5 lab=vcc}
C {iopin.sym} -100 -710 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=rl1 w=5e-6 l=4.67e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 400 -930 0 0 {name=rl1_p lab=vcc}
C {lab_pin.sym} 400 -870 0 0 {name=rl1_m lab=outn}
C {sg13g2_pr/rppd.sym} 800 -900 0 0 {name=rl2 w=5e-6 l=4.67e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 800 -930 0 0 {name=rl2_p lab=vcc}
C {lab_pin.sym} 800 -870 0 0 {name=rl2_m lab=outp}
C {sg13g2_pr/npn13G2.sym} 380 -740 0 0 {name=qc1 model=npn13G2 spiceprefix=x Nx=1 m=4 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 400 -770 400 -790 {}
C {lab_pin.sym} 400 -790 0 1 {name=qc1_c lab=outn}
C {lab_pin.sym} 360 -740 0 0 {name=qc1_b lab=vcb}
N 400 -710 400 -690 {}
C {lab_pin.sym} 400 -690 0 1 {name=qc1_e lab=c1}
N 400 -740 460 -740 {}
C {lab_pin.sym} 460 -740 0 1 {name=qc1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 -740 0 0 {name=qc2 model=npn13G2 spiceprefix=x Nx=1 m=4 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 800 -770 800 -790 {}
C {lab_pin.sym} 800 -790 0 1 {name=qc2_c lab=outp}
C {lab_pin.sym} 760 -740 0 0 {name=qc2_b lab=vcb}
N 800 -710 800 -690 {}
C {lab_pin.sym} 800 -690 0 1 {name=qc2_e lab=c2}
N 800 -740 860 -740 {}
C {lab_pin.sym} 860 -740 0 1 {name=qc2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 380 -560 0 0 {name=q1 model=npn13G2 spiceprefix=x Nx=1 m=4 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 400 -590 400 -610 {}
C {lab_pin.sym} 400 -610 0 1 {name=q1_c lab=c1}
C {lab_pin.sym} 360 -560 0 0 {name=q1_b lab=inp}
N 400 -530 400 -510 {}
C {lab_pin.sym} 400 -510 0 1 {name=q1_e lab=e1}
N 400 -560 460 -560 {}
C {lab_pin.sym} 460 -560 0 1 {name=q1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 -560 0 0 {name=q2 model=npn13G2 spiceprefix=x Nx=1 m=4 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 800 -590 800 -610 {}
C {lab_pin.sym} 800 -610 0 1 {name=q2_c lab=c2}
C {lab_pin.sym} 760 -560 0 0 {name=q2_b lab=inn}
N 800 -530 800 -510 {}
C {lab_pin.sym} 800 -510 0 1 {name=q2_e lab=e2}
N 800 -560 860 -560 {}
C {lab_pin.sym} 860 -560 0 1 {name=q2_s lab=vss}
C {sg13g2_pr/rppd.sym} 560 -460 0 0 {name=rs w=3e-6 l=4.87e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 560 -490 0 0 {name=rs_p lab=e1}
C {lab_pin.sym} 560 -430 0 0 {name=rs_m lab=e2}
C {sg13g2_pr/cap_cmim.sym} 680 -460 0 0 {name=cs model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 680 -490 0 0 {name=cs_p lab=e1}
C {lab_pin.sym} 680 -430 0 0 {name=cs_m lab=e2}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=mt1 w=50e-6 l=0.3e-6 ng=10 m=1 model=sg13_lv_nmos spiceprefix=x}
N 400 -330 400 -350 {}
C {lab_pin.sym} 400 -350 0 1 {name=mt1_d lab=e1}
C {lab_pin.sym} 360 -300 0 0 {name=mt1_g lab=ng}
N 400 -270 400 -250 {}
C {lab_pin.sym} 400 -250 0 1 {name=mt1_s lab=vss}
N 400 -300 470 -300 {}
C {lab_pin.sym} 470 -300 0 1 {name=mt1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=mt2 w=50e-6 l=0.3e-6 ng=10 m=1 model=sg13_lv_nmos spiceprefix=x}
N 800 -330 800 -350 {}
C {lab_pin.sym} 800 -350 0 1 {name=mt2_d lab=e2}
C {lab_pin.sym} 760 -300 0 0 {name=mt2_g lab=ng}
N 800 -270 800 -250 {}
C {lab_pin.sym} 800 -250 0 1 {name=mt2_s lab=vss}
N 800 -300 870 -300 {}
C {lab_pin.sym} 870 -300 0 1 {name=mt2_b lab=vss}
C {sg13g2_pr/rppd.sym} 1120 -480 0 0 {name=rr w=0.5e-6 l=36.5e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1120 -510 0 0 {name=rr_p lab=vcc}
C {lab_pin.sym} 1120 -450 0 0 {name=rr_m lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=mr w=5e-6 l=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=x}
N 1120 -330 1120 -350 {}
C {lab_pin.sym} 1120 -350 0 1 {name=mr_d lab=ng}
C {lab_pin.sym} 1080 -300 0 0 {name=mr_g lab=ng}
N 1120 -270 1120 -250 {}
C {lab_pin.sym} 1120 -250 0 1 {name=mr_s lab=vss}
N 1120 -300 1190 -300 {}
C {lab_pin.sym} 1190 -300 0 1 {name=mr_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=cng model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1300 -330 0 0 {name=cng_p lab=ng}
C {lab_pin.sym} 1300 -270 0 0 {name=cng_m lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -880 0 0 {name=rb1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1100 -910 0 0 {name=rb1_p lab=vcc}
C {lab_pin.sym} 1100 -850 0 0 {name=rb1_m lab=vcb}
C {sg13g2_pr/rppd.sym} 1100 -730 0 0 {name=rb2 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1100 -760 0 0 {name=rb2_p lab=vcb}
C {lab_pin.sym} 1100 -700 0 0 {name=rb2_m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -730 0 0 {name=cb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 1300 -760 0 0 {name=cb_p lab=vcb}
C {lab_pin.sym} 1300 -700 0 0 {name=cb_m lab=vss}
