* tune: the loop's dual-path V-to-I, fine from vctl - vref directly, coarse of gain M near 6 behind an
* RC low-pass, both as currents sourced from vdd by PMOS into the VCO's pins.
*
* Topology: two identical NMOS two-tail degenerated pairs (fine core on vctl, coarse core on vlp).
* In each, the input device's drain goes to vdd and the vref-side device's drain to a PMOS diode,
* mirrored out to the VCO pin (fine 1:1, coarse 1:6). The rppd between the two sources carries
* (vin - vref) / (n R + 2/gm), so the vref-side current, and the output, fall as vin rises; the VCO
* takes ifine and icoarse into its latch tails, where less current means a higher frequency.
* The output is taken on the vref side because its gate, source (0.3 to 0.45 V) and drain (0.65 V)
* stay put over the input range, while the input device's drain at vdd keeps it saturated up to
* vctl = 0.9 V at vdd = 1.14 V; no PMOS pair fits that range at 1.14 V (see the failure note).
* Low-pass: vctl -> rppd -> vlp, cap_cmim from vlp to vss; the coarse core compares vlp with vrf,
* a copy of vref through the same rppd and cap_cmim, so that a fast move of vref (its source is the
* bias block's divider) reaches both coarse inputs alike. Open loop Gb(s)(M+1+sRC)/(1+sRC).
* One reference: rppd from vdd into an NMOS diode, mirrored 1:1 to the four tail sinks.
*
* Ports: vctl vref ifine icoarse vdd vss
*   vctl, vref  gates only (vctl: about 70 fF at 8 MHz, the fine input gate and the low-pass
*               resistor's end; 67 fF in the tune bench at tt); vref 0.57 to 0.63 V (vdd/2),
*               vctl = vref +- 0.3 V.
*   ifine       40 uA at vctl = vref (tt), falling as vctl rises (tune bench: -41 uA/V at tt,
*               -35 slow, -47 fast), into the VCO's pin (NMOS diode near 0.45 V).
*   icoarse     the coarse path: 244 uA, -256 uA/V at tt after the low-pass, M = 6.22 (tune bench
*               at tt with the 1:6 mirror; the output mirror's 1:6 plus the wider coarse pair's
*               higher gm); slow 201 uA, -221 uA/V, M 6.24; fast 308 uA, -293 uA/V, M 6.21 (tune
*               bench on this schematic).
*   vdd 1.2 V, vss: 0.49 mA at tt (outputs included; tune bench with the 1:6 mirror), 0.40 slow,
*               0.61 fast.
* Internal nodes: vlp (the low-pass capacitor, the coarse path's input; a lane deck starts it with
*   .ic v(x<tune>.vlp) = the bench's vlp_lock_v), vrf (vref's filtered copy, which settles to vref
*   from the operating point by itself).
*
* Sizes and reasons:
*   reference: rppd w=0.5 u l=41 u (about 21.5 kohm) from vdd into an NMOS diode m=16 (w=2 u, l=2 u),
*     about 40 uA; the same unit (m=16) for the four sinks, so each tail is 40 uA. 40 uA keeps the
*     sinks in weak inversion (saturated from about 0.1 V) and lets each side swing by 40 uA: the
*     0.3 V input range needs 12 uA in the fine core.
*   input devices: fine w=5 u l=0.5 u m=8 (40 u), about 1 uA/um, weak inversion for the largest gm
*     at this current; l=0.5 u keeps vctl's gate load near 60 fF. Coarse m=32 (160 u): 4 x wider,
*     which raises its sources by about 50 mV at the bottom of the range (gate cap behind the RC).
*   degeneration: rppd w=0.5 u l=36.5 u (about 19.1 kohm) in each core; with the body effect and
*     1/gm the core gives about 41 uA/V at tt. Fine Kvco = that x the VCO's current-to-frequency gain
*     (about 7.5 MHz/uA at the fine pin, tt) = near 300 MHz/V.
*   PMOS mirrors: unit w=4 u l=1 u; diodes m=8, fine output m=8 (1:1), coarse output m=48 (1:6).
*     The coarse output was m=40 (1:5, M = 5.18); 1:6 puts M near 6.2, which widens the VCO's
*     analog range by about 16 % so that the slow corner keeps margin on both range limits after
*     extraction: the vco bench at slow on the schematics went from fmin/fmax 4.597/5.475 GHz
*     (1:5) to 4.537/5.552 (1:6), and on the extracted vco and tune it gives 4.536/5.516.
*     Their drains sit near 0.65 V (diode) and at the pin (about 0.45 V); Vsd stays above 0.5 V.
*   low-pass: rppd w=0.5 u l=300 u b=0 (about 157 kohm, one straight strip for LVS) and cap_cmim
*     m=9 units of w=l=22.3 u (a 3 x 3 array, about 6.8 pF): 4476 um^2 against the single
*     67 x 67 u (4489 um^2) device it replaces, which the kit's Magic generator cannot draw (it
*     clamps w and l at 30 u); with more perimeter the total is within about 1.5 % of the old
*     capacitance. Corner 150 kHz at tt (tune bench, 150.1 kHz with the 3 x 3 array; 122.6 slow,
*     185.3 fast, against 123 and 185 with the one 67 u device), so the zero (M+1)/RC sits at 0.89
*     to 1.34 MHz (tune bench), under a sixth of the 8 MHz loop bandwidth. The same pair of
*     devices filters vref.
*   wire: none added; the cores sit beside the VCO's pins, and the lane adds vctl's wire.
* Layout: layout/tune.tcl (floorplan in its header; docs/layout-tune.png), 303 x 79.5 um. Extracted
*   (signoff extract, C only): 935 fF of wiring; vctl 24.6 fF (14.1 of it to vref), vlp 98.7 fF,
*   ifine 20.1 fF, icoarse 91.6 fF. The tune bench at tt with the extracted subcircuit in place of
*   this one: M 6.22, low-pass corner 148.6 kHz, vctl's input 84.3 fF at 8 MHz (67.3 here).
.subckt tune vctl vref ifine icoarse vdd vss
* reference: rppd from vdd into an NMOS diode; its unit (w=2u l=2u) is every tail sink's
xrr vdd nb vss rppd w=0.5u l=41u b=0
xmnb nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16
* fine core on vctl: f1 (vctl, drain to vdd), f2 (vref, drain to the PMOS diode fd2), sinks fs1/fs2
xfs1 fs1 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16
xfs2 fs2 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16
xf1 vdd vctl fs1 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=8
xf2 fd2 vref fs2 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=8
xfr fs1 fs2 vss rppd w=0.5u l=36.5u b=0
xfp fd2 fd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xfo ifine fd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
* low-pass: vctl to vlp, and vref to its filtered copy vrf, the same rppd and cap_cmim each
xrlp vctl vlp vss rppd w=0.5u l=300u b=0
xclp vlp vss cap_cmim w=22.3u l=22.3u m=9
xrlr vref vrf vss rppd w=0.5u l=300u b=0
xclr vrf vss cap_cmim w=22.3u l=22.3u m=9
* coarse core on vlp against vrf, output mirrored 1:6
xcs1 cs1 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16
xcs2 cs2 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=16
xc1 vdd vlp cs1 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=32
xc2 cd2 vrf cs2 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=32
xcr cs1 cs2 vss rppd w=0.5u l=36.5u b=0
xcp cd2 cd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xco icoarse cd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=48
.ends tune
