v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: two-stage HBT CML ring oscillator at 5 GHz with quadrature outputs, its delay steered by the
tuning and centring currents.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/vco.spice)
puts the prefix x in front of each kit device and subcircuit (q1 here is xq1 there).

Topology: two identical stages in a ring (vco_stage); stage A drives ip/in from qn/qp (the ring's
inversion), stage B drives qp/qn from ip/in, so Q lags I by a quarter period (88.7 to 89.2 deg over
the corners in the vco bench). Each stage is an npn13G2 input pair and a cross-coupled npn13G2
pair (negative resistance) sharing rppd loads to vcc; each pair has its own tail. The tails are
LV NMOS mirrors under npn13G2 cascodes whose bases sit at vdd (emitters near 0.36 to 0.44 V), so no
LV MOS sees more than about 0.5 V while the pairs' emitters sit near 1.45 to 1.55 V.
Tuning is current steering between the two tails of each stage: the more current in the
cross-coupled pair (and the less in the input pair), the longer each stage regenerates and the
lower the frequency. Steering was chosen over tail-current tuning with load compensation because
the total current per stage, hence the swing at level D and the supply current, stays put while
the frequency moves (the swing moves only with the ratio, by about 1 % over the analog range).
  latch tail  = 22/6 x I(x) + 14/8 x ifine + icoarse / 4
  input tail  = 16/5 x I(y) + 10/8 x ifine + icentre / 2
  and the sinks at x and y take icentre / 8 and icoarse / 16 back, so the centring and coarse
  currents steer (each stage's total moves by under 0.05 x their own current), while the fine
  current goes into both tails (fine split, under Sizes): the total moves by 3 x the fine
  current's change, about 4 % at the ends of the fine range (vctl - vref = -+0.3 V).
ifine and icoarse come from tune, falling as vctl rises (its output is the vref-side device of
each pair, the one whose headroom is safe), so they slow the ring: the frequency rises with vctl.
icentre comes from centre_dac and speeds the ring: the frequency rises with the code.
The fixed part of the bias is two kit-resistor references from vcc into NMOS diodes (x, y):
(vcc - Vgs) / R, so the tails follow the sheet resistance as the loads do (the swing is then
R-ratio x (vcc - Vgs)), and vary with vcc by about 1.2 x its own 5 %.

Ports: ifine icoarse icentre ip in qp qn vcc vdd vss
  ifine, icoarse, icentre  currents sourced into the VCO (by tune's and centre_dac's PMOS); each
                 pin is an NMOS diode to vss, at 0.47 to 0.68 V at each corner's lock code with
                 vctl = vlp = vref -+0.3 V (op, vco and tune extracted, 2026-12-20).
  ip/in, qp/qn   level D: high near vcc (vcc - 0.04 to 0.07 V at the peak), single-ended swing
                 0.25 to 0.40 V over the corners at 5 GHz (vco bench), I from stage A, Q from B.
                 Load assumed: clkbuf's npn pair bases and 20 fF (200 um) of wire on each output.
  vcc 2.5 V (ring, references), vdd 1.2 V (cascode bases only; no vdd current), vss.} 2690 -900 0 0 0.25 0.25 {}
T {Sizes and reasons (currents at tt, lock):
  pairs: npn13G2 Nx=1, about 0.45 mA (input) and 0.46 mA (latch) per stage at lock: the smallest device,
    whose junctions add least to the stage's own load; its fT is far above what a 5 GHz ring needs.
  loads: rppd w=2 u l=3.68 u (about 490 ohm with the heads), with about 0.9 mA a stage: 0.32 V
    single-ended swing at tt (0.25 V slow, 0.40 V fast: the window's two ends). The stage's RC with clkbuf's bases and 25 fF of wire (5 fF of it inside the cell, see wire:) puts 5 GHz at a
    steering ratio near 0.5, where the latch still regenerates the swing to within 10 % of I x R.
    Wider swing would pass Vbc = +0.4 V at the fast corner (the latch pair's Vbc is the swing).
  cascodes: npn13G2 Nx=1, bases at vdd; Vce 1.0 to 1.2 V, under the kit's 1.6 V.
  references: rx rppd w=1 u l=70.8 u (about 18.4 kohm) and ry l=67.4 u (about 17.5 kohm) from
    vcc, about 111 and 115 uA, into diodes of m=6 and m=5 units (w=2 u, l=1 u); tails m=22 and m=16:
    latch 0.41 mA and input 0.37 mA fixed per stage before the pins' share, 60 uA under the
    0.47 and 0.43 mA that the fine path's steering alone needed, because the fine path now adds
    70 uA (latch) and 50 uA (input) of DC at tt; the stage's total, hence the swing, stays where
    it was (vco bench, extracted: 0.314 / 0.244 / 0.389 V tt / slow / fast).
  pin families (each a count of one unit device, so ratios hold over corners):
    ifine: unit w=0.5 u l=2 u; diode m=8, outputs m=14 into each latch tail (14/8) and m=10 into
      each input tail (10/8), no sink. 40 uA at lock (tune's fine DC) puts the pin near 0.58 V
      (0.50 to 0.67 V over the corners and vctl - vref = -+0.3 V; op, extracted).
    icoarse: unit w=1 u l=2 u; diode m=32, outputs m=8 (1/4), sink m=2 at y (1/16, which the y
      mirror's 16/5 makes 0.2 x icoarse out of each input tail); about 200 uA.
    icentre: unit w=1 u l=2 u; diode m=16, outputs m=8 into each input tail (1/2), sink m=2 at x
      (1/8, which the x mirror's 22/6 makes 0.46 x icentre out of each latch tail); 44 to 242 uA
      over the codes (tt).
  fine split: at the lock point a microampere more in each latch tail slows the ring by 18.2 /
    17.2 / 15.3 MHz (fast / tt / slow) and one more in each input tail speeds it by 18.6 / 16.9 /
    14.9 MHz (the vco bench's lock point with bench sinks added on the tails, the extracted
    steering-only design, 2026-12-20): both fall where the corner locks at a higher centring code
    (codes 21 / 34 / 56), while their sum, the effect of the stage's total, goes from +0.4 to -0.4.
    The fine current that only steered (1/4 in, 1/4 out) gave a fine Kvco with max/min 1.68 over
    the corners, on top of the V-to-I's own 1.34 (rppd degeneration); one that goes into both
    tails, 14/8 to the latch and 10/8 to the input, sets the sum's trend against the fall, and
    max/min is 1.47. Its gain is the difference of the two terms, hence the mirror's larger ratios.
  The centring weight is twice the coarse path's steering weight so that the DAC's 63 steps of
    about 3 uA span 2.1 to 4.0 GHz over the corners (30 to 63 MHz a step), while the fine path's
    41 uA/V gives 335.9 MHz/V at tt, 259.1 slow, 381.5 fast (max/min 1.47; vco bench, vco and tune
    extracted, 2026-12-20; centring codes 33 / 57 / 20).
  Supplies at lock (vco bench, extracted, VCO alone on vcc; VCO, tune and DAC on vdd): vcc 1.99 mA
    (5.0 mW) at tt, 1.66 slow, 2.43 fast; vdd 0.66 mA (0.79 mW) at tt.
  wire: none in this schematic. The drawn cell (layout/vco.tcl, cell vco) gives its own wire
    capacitance through its extraction (signoff extract signoff/vco.toml vco): about 9 fF on each
    of ip, in, qp, qn inside the cell (the bus, the cross-coupling and the next stage's bases),
    where the sizing above assumed 5 fF (50 um) before the cell was drawn; the tails' nodes sit
    within the cluster of their devices.} 3432 -900 0 0 0.25 0.25 {}
T {ring: stage A (I) and stage B (Q)} 200 -850 0 0 0.3 0.3 {}
T {cascodes, bases at vdd} 200 -560 0 0 0.3 0.3 {}
T {references} 1250 -880 0 0 0.3 0.3 {}
T {pin diodes} 1750 -720 0 0 0.3 0.3 {}
T {latch tails (sla, slb): x mirror, ifine and icoarse shares} 150 -360 0 0 0.3 0.3 {}
T {input tails (sia, sib): y mirror and icentre share; sinks at y and x} 150 -180 0 0 0.3 0.3 {}
C {ipin.sym} -100 -800 0 0 {name=pin1 lab=ifine}
C {ipin.sym} -100 -770 0 0 {name=pin2 lab=icoarse}
C {ipin.sym} -100 -740 0 0 {name=pin3 lab=icentre}
C {opin.sym} -100 -690 0 0 {name=pin4 lab=ip}
C {opin.sym} -100 -660 0 0 {name=pin5 lab=in}
C {opin.sym} -100 -630 0 0 {name=pin6 lab=qp}
C {opin.sym} -100 -600 0 0 {name=pin7 lab=qn}
C {iopin.sym} -100 -550 0 0 {name=pin8 lab=vcc}
C {iopin.sym} -100 -520 0 0 {name=pin9 lab=vdd}
C {iopin.sym} -100 -490 0 0 {name=pin10 lab=vss}
C {vco_stage.sym} 350 -720 0 0 {name=xsa}
C {lab_pin.sym} 250 -740 0 0 {name=xsa_inp lab=qn}
C {lab_pin.sym} 250 -700 0 0 {name=xsa_inn lab=qp}
C {lab_pin.sym} 450 -740 0 1 {name=xsa_outp lab=ip}
C {lab_pin.sym} 450 -700 0 1 {name=xsa_outn lab=in}
C {lab_pin.sym} 310 -640 0 1 {name=xsa_ti lab=tia}
C {lab_pin.sym} 390 -640 0 1 {name=xsa_tl lab=tla}
C {lab_pin.sym} 350 -800 0 1 {name=xsa_vcc lab=vcc}
C {lab_pin.sym} 350 -640 0 1 {name=xsa_vss lab=vss}
C {vco_stage.sym} 800 -720 0 0 {name=xsb}
C {lab_pin.sym} 700 -740 0 0 {name=xsb_inp lab=ip}
C {lab_pin.sym} 700 -700 0 0 {name=xsb_inn lab=in}
C {lab_pin.sym} 900 -740 0 1 {name=xsb_outp lab=qp}
C {lab_pin.sym} 900 -700 0 1 {name=xsb_outn lab=qn}
C {lab_pin.sym} 760 -640 0 1 {name=xsb_ti lab=tib}
C {lab_pin.sym} 840 -640 0 1 {name=xsb_tl lab=tlb}
C {lab_pin.sym} 800 -800 0 1 {name=xsb_vcc lab=vcc}
C {lab_pin.sym} 800 -640 0 1 {name=xsb_vss lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 -450 0 0 {name=qcia model=npn13G2 spiceprefix=x Nx=1}
N 270 -480 270 -500 {}
C {lab_pin.sym} 270 -500 0 1 {name=qcia_c lab=tia}
C {lab_pin.sym} 230 -450 0 0 {name=qcia_b lab=vdd}
N 270 -420 270 -400 {}
C {lab_pin.sym} 270 -400 0 1 {name=qcia_e lab=sia}
N 270 -450 330 -450 {}
C {lab_pin.sym} 330 -450 0 1 {name=qcia_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -450 0 0 {name=qcla model=npn13G2 spiceprefix=x Nx=1}
N 520 -480 520 -500 {}
C {lab_pin.sym} 520 -500 0 1 {name=qcla_c lab=tla}
C {lab_pin.sym} 480 -450 0 0 {name=qcla_b lab=vdd}
N 520 -420 520 -400 {}
C {lab_pin.sym} 520 -400 0 1 {name=qcla_e lab=sla}
N 520 -450 580 -450 {}
C {lab_pin.sym} 580 -450 0 1 {name=qcla_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -450 0 0 {name=qcib model=npn13G2 spiceprefix=x Nx=1}
N 770 -480 770 -500 {}
C {lab_pin.sym} 770 -500 0 1 {name=qcib_c lab=tib}
C {lab_pin.sym} 730 -450 0 0 {name=qcib_b lab=vdd}
N 770 -420 770 -400 {}
C {lab_pin.sym} 770 -400 0 1 {name=qcib_e lab=sib}
N 770 -450 830 -450 {}
C {lab_pin.sym} 830 -450 0 1 {name=qcib_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -450 0 0 {name=qclb model=npn13G2 spiceprefix=x Nx=1}
N 1020 -480 1020 -500 {}
C {lab_pin.sym} 1020 -500 0 1 {name=qclb_c lab=tlb}
C {lab_pin.sym} 980 -450 0 0 {name=qclb_b lab=vdd}
N 1020 -420 1020 -400 {}
C {lab_pin.sym} 1020 -400 0 1 {name=qclb_e lab=slb}
N 1020 -450 1080 -450 {}
C {lab_pin.sym} 1080 -450 0 1 {name=qclb_s lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -770 0 0 {name=rx w=1u l=70.8u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1300 -800 0 0 {name=rx_p lab=vcc}
C {lab_pin.sym} 1300 -740 0 0 {name=rx_m lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=mdx w=2u l=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=x}
N 1300 -630 1300 -650 {}
C {lab_pin.sym} 1300 -650 0 1 {name=mdx_d lab=x}
C {lab_pin.sym} 1260 -600 0 0 {name=mdx_g lab=x}
N 1300 -570 1300 -550 {}
C {lab_pin.sym} 1300 -550 0 1 {name=mdx_s lab=vss}
N 1300 -600 1370 -600 {}
C {lab_pin.sym} 1370 -600 0 1 {name=mdx_b lab=vss}
C {sg13g2_pr/rppd.sym} 1550 -770 0 0 {name=ry w=1u l=67.4u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 1550 -800 0 0 {name=ry_p lab=vcc}
C {lab_pin.sym} 1550 -740 0 0 {name=ry_m lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -600 0 0 {name=mdy w=2u l=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=x}
N 1550 -630 1550 -650 {}
C {lab_pin.sym} 1550 -650 0 1 {name=mdy_d lab=y}
C {lab_pin.sym} 1510 -600 0 0 {name=mdy_g lab=y}
N 1550 -570 1550 -550 {}
C {lab_pin.sym} 1550 -550 0 1 {name=mdy_s lab=vss}
N 1550 -600 1620 -600 {}
C {lab_pin.sym} 1620 -600 0 1 {name=mdy_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=mdf w=0.5u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 1820 -630 1820 -650 {}
C {lab_pin.sym} 1820 -650 0 1 {name=mdf_d lab=ifine}
C {lab_pin.sym} 1780 -600 0 0 {name=mdf_g lab=ifine}
N 1820 -570 1820 -550 {}
C {lab_pin.sym} 1820 -550 0 1 {name=mdf_s lab=vss}
N 1820 -600 1890 -600 {}
C {lab_pin.sym} 1890 -600 0 1 {name=mdf_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -600 0 0 {name=mdc w=1u l=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=x}
N 2070 -630 2070 -650 {}
C {lab_pin.sym} 2070 -650 0 1 {name=mdc_d lab=icoarse}
C {lab_pin.sym} 2030 -600 0 0 {name=mdc_g lab=icoarse}
N 2070 -570 2070 -550 {}
C {lab_pin.sym} 2070 -550 0 1 {name=mdc_s lab=vss}
N 2070 -600 2140 -600 {}
C {lab_pin.sym} 2140 -600 0 1 {name=mdc_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=mde w=1u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 2320 -630 2320 -650 {}
C {lab_pin.sym} 2320 -650 0 1 {name=mde_d lab=icentre}
C {lab_pin.sym} 2280 -600 0 0 {name=mde_g lab=icentre}
N 2320 -570 2320 -550 {}
C {lab_pin.sym} 2320 -550 0 1 {name=mde_s lab=vss}
N 2320 -600 2390 -600 {}
C {lab_pin.sym} 2390 -600 0 1 {name=mde_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=mla w=2u l=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=x}
N 220 -290 220 -310 {}
C {lab_pin.sym} 220 -310 0 1 {name=mla_d lab=sla}
C {lab_pin.sym} 180 -260 0 0 {name=mla_g lab=x}
N 220 -230 220 -210 {}
C {lab_pin.sym} 220 -210 0 1 {name=mla_s lab=vss}
N 220 -260 290 -260 {}
C {lab_pin.sym} 290 -260 0 1 {name=mla_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -260 0 0 {name=mfa w=0.5u l=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=x}
N 470 -290 470 -310 {}
C {lab_pin.sym} 470 -310 0 1 {name=mfa_d lab=sla}
C {lab_pin.sym} 430 -260 0 0 {name=mfa_g lab=ifine}
N 470 -230 470 -210 {}
C {lab_pin.sym} 470 -210 0 1 {name=mfa_s lab=vss}
N 470 -260 540 -260 {}
C {lab_pin.sym} 540 -260 0 1 {name=mfa_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=mca w=1u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 720 -290 720 -310 {}
C {lab_pin.sym} 720 -310 0 1 {name=mca_d lab=sla}
C {lab_pin.sym} 680 -260 0 0 {name=mca_g lab=icoarse}
N 720 -230 720 -210 {}
C {lab_pin.sym} 720 -210 0 1 {name=mca_s lab=vss}
N 720 -260 790 -260 {}
C {lab_pin.sym} 790 -260 0 1 {name=mca_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -260 0 0 {name=mlb w=2u l=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=x}
N 970 -290 970 -310 {}
C {lab_pin.sym} 970 -310 0 1 {name=mlb_d lab=slb}
C {lab_pin.sym} 930 -260 0 0 {name=mlb_g lab=x}
N 970 -230 970 -210 {}
C {lab_pin.sym} 970 -210 0 1 {name=mlb_s lab=vss}
N 970 -260 1040 -260 {}
C {lab_pin.sym} 1040 -260 0 1 {name=mlb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=mfb w=0.5u l=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=x}
N 1220 -290 1220 -310 {}
C {lab_pin.sym} 1220 -310 0 1 {name=mfb_d lab=slb}
C {lab_pin.sym} 1180 -260 0 0 {name=mfb_g lab=ifine}
N 1220 -230 1220 -210 {}
C {lab_pin.sym} 1220 -210 0 1 {name=mfb_s lab=vss}
N 1220 -260 1290 -260 {}
C {lab_pin.sym} 1290 -260 0 1 {name=mfb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -260 0 0 {name=mcb w=1u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 1470 -290 1470 -310 {}
C {lab_pin.sym} 1470 -310 0 1 {name=mcb_d lab=slb}
C {lab_pin.sym} 1430 -260 0 0 {name=mcb_g lab=icoarse}
N 1470 -230 1470 -210 {}
C {lab_pin.sym} 1470 -210 0 1 {name=mcb_s lab=vss}
N 1470 -260 1540 -260 {}
C {lab_pin.sym} 1540 -260 0 1 {name=mcb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=mya w=2u l=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 220 -110 220 -130 {}
C {lab_pin.sym} 220 -130 0 1 {name=mya_d lab=sia}
C {lab_pin.sym} 180 -80 0 0 {name=mya_g lab=y}
N 220 -50 220 -30 {}
C {lab_pin.sym} 220 -30 0 1 {name=mya_s lab=vss}
N 220 -80 290 -80 {}
C {lab_pin.sym} 290 -80 0 1 {name=mya_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -80 0 0 {name=mea w=1u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 470 -110 470 -130 {}
C {lab_pin.sym} 470 -130 0 1 {name=mea_d lab=sia}
C {lab_pin.sym} 430 -80 0 0 {name=mea_g lab=icentre}
N 470 -50 470 -30 {}
C {lab_pin.sym} 470 -30 0 1 {name=mea_s lab=vss}
N 470 -80 540 -80 {}
C {lab_pin.sym} 540 -80 0 1 {name=mea_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=myb w=2u l=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=x}
N 720 -110 720 -130 {}
C {lab_pin.sym} 720 -130 0 1 {name=myb_d lab=sib}
C {lab_pin.sym} 680 -80 0 0 {name=myb_g lab=y}
N 720 -50 720 -30 {}
C {lab_pin.sym} 720 -30 0 1 {name=myb_s lab=vss}
N 720 -80 790 -80 {}
C {lab_pin.sym} 790 -80 0 1 {name=myb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -80 0 0 {name=meb w=1u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=x}
N 970 -110 970 -130 {}
C {lab_pin.sym} 970 -130 0 1 {name=meb_d lab=sib}
C {lab_pin.sym} 930 -80 0 0 {name=meb_g lab=icentre}
N 970 -50 970 -30 {}
C {lab_pin.sym} 970 -30 0 1 {name=meb_s lab=vss}
N 970 -80 1040 -80 {}
C {lab_pin.sym} 1040 -80 0 1 {name=meb_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=mfia w=0.5u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=x}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=mfia_d lab=sia}
C {lab_pin.sym} 1180 -80 0 0 {name=mfia_g lab=ifine}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=mfia_s lab=vss}
N 1220 -80 1290 -80 {}
C {lab_pin.sym} 1290 -80 0 1 {name=mfia_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -80 0 0 {name=mfib w=0.5u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=x}
N 1970 -110 1970 -130 {}
C {lab_pin.sym} 1970 -130 0 1 {name=mfib_d lab=sib}
C {lab_pin.sym} 1930 -80 0 0 {name=mfib_g lab=ifine}
N 1970 -50 1970 -30 {}
C {lab_pin.sym} 1970 -30 0 1 {name=mfib_s lab=vss}
N 1970 -80 2040 -80 {}
C {lab_pin.sym} 2040 -80 0 1 {name=mfib_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -80 0 0 {name=mcy w=1u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=x}
N 1470 -110 1470 -130 {}
C {lab_pin.sym} 1470 -130 0 1 {name=mcy_d lab=y}
C {lab_pin.sym} 1430 -80 0 0 {name=mcy_g lab=icoarse}
N 1470 -50 1470 -30 {}
C {lab_pin.sym} 1470 -30 0 1 {name=mcy_s lab=vss}
N 1470 -80 1540 -80 {}
C {lab_pin.sym} 1540 -80 0 1 {name=mcy_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -80 0 0 {name=mex w=1u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=x}
N 1720 -110 1720 -130 {}
C {lab_pin.sym} 1720 -130 0 1 {name=mex_d lab=x}
C {lab_pin.sym} 1680 -80 0 0 {name=mex_g lab=icentre}
N 1720 -50 1720 -30 {}
C {lab_pin.sym} 1720 -30 0 1 {name=mex_s lab=vss}
N 1720 -80 1790 -80 {}
C {lab_pin.sym} 1790 -80 0 1 {name=mex_b lab=vss}
