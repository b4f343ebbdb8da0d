* lanerx: the beryl-lock receiver lane without its reference loop: everything of the lane (circuits/lane.spice)
* but div40 and the PFD, which the single lane holds beside it and the two-lane slice (circuits/lanes2.spice)
* shares between two of these. 10 Gb/s NRZ with its own clock recovery, and a 5 Gb/s half-speed mode.
*
* Data path: rxp/rxn pads (pad_esd, ESD rail on vcc) -> 100 ohm termination with trim (term) -> CTLE ->
* half-rate linear (Hogge) detector on CML latches (hogge_pd), which also retimes the even and odd bits ->
* two CML 1:4 demultiplexers (demux14) clocked at 2.5 GHz and 1.25 GHz -> eight CML-to-CMOS converters ->
* CMOS 1:5 (demux15) -> q_0..q_39 at 250 MHz (q_0 the earliest bit), with clk250. The last 1:2 to 80 bits is RTL.
* Clock recovery: hogge_pd up/dn -> charge pump (cp, current set by icp_1..0, enabled by en) into the
* resistive loop-filter node vctl (lpf: rppd to vref, small cmim) -> tune: fine V-to-I from vctl and a
* coarse V-to-I of gain M behind an RC low-pass -> two-stage CML ring VCO at 5 GHz with quadrature, centred
* by centre_dac (code_8..0) -> clkbuf -> cki (I) and ckq (Q) -> ckhalf (xhalf) -> pdi (I) and pdq (Q), the
* detector's clocks: cki/ckq themselves through ckhalf's CML selections at full rate (half = 0), or ckhalf's
* quadrature divide-by-2 of cki at half rate (half = 1).
* The two modes' clocks:   full rate (half = 0)    half rate (half = 1)
*   data                   10 Gb/s, UI 100 ps      5 Gb/s, UI 200 ps
*   VCO, cki/ckq, div40    5 GHz                   5 GHz (the reference loop locks it at 5 GHz in both)
*   pdi/pdq (detector)     5 GHz                   2.5 GHz
*   ck25 (demux14 first)   2.5 GHz                 1.25 GHz
*   k2, ck1g25             1.25 GHz                625 MHz
*   q_0..q_39, clk250      40 bits at 250 MHz      40 bits at 125 MHz
* Clock division: div2 xd25 on pdi gives ck25 (2.5 GHz at full rate) for both demux14; a second div2, xd125, clocked on
* ck25's falling edges, gives the one 1.25 GHz clock k2 that both demux14 split on and that a cml2cmos turns
* (inverted) into ck1g25 for demux15, so the even and odd streams and demux15 share one divider. rstdiv
* resets xd25, xd125 and ckhalf's divider; they start dividing from their reset state when it falls (div40's
* two div2, in the level above, take its rstref instead).
* Frequency acquisition (in the level above): div40 on ckq (ckq_p/ckq_n, out of this subcircuit; div40's CML
* sits on a switched rail of its own there, vsw_f, which refoff turns off after the handover) gives 125 MHz, which the PFD compares with refclk;
* up/dn go to the logic, which sets code and then hands over with en.
* Termination calibration: term_cal holds a replica leg at the same trim against the bench precision
* resistor on rext; its StrongARM result is cmp, sampled on calclk.
*
* Ports: rxp rxn        pads, from the channel (AC-coupled on the bench)
*        rext           397 ohm 0.1 % precision resistor from rext to vdd (Kelvin to the lane's vdd)
*        calclk         CMOS clock of the calibration comparator (logic)
*        trim_0..4      termination trim code (logic); code_0..8 VCO centring code (logic)
*        icp_0, icp_1   charge-pump current code (logic); en: 1 = the phase detector drives the loop
*        rstdiv         CMOS (logic): 1 = the clock dividers (xd25, xd125, ckhalf's) held in reset; they
*                       start dividing about 0.9 ns after it falls. The logic holds it high through
*                       power-up until the VCO runs and drops it once; only gates load it.
*        half           CMOS (logic): 1 = the 5 Gb/s half-speed mode (ckhalf divides the detector's clock by
*                       2); 0 = full rate. Static: set before rstdiv falls. Only gates load it.
*        idle           CMOS (logic): 1 = idle: the five rail switches (railsw) open; only three
*                       gates in each load it (about 10 fF a switch), a static line with no wire load
*        q_0..q_39      recovered word, CMOS, q_0 earliest; clk250 its clock
*        cmp            calibration comparator output
*        ckq_p, ckq_n   clkbuf's Q clock, for the reference loop's div40 (15 fF of wire each here, to
*                       ckhalf and div40 150 um; a level above adds its own route)
*        vsw_k          the dividers' switched rail (idle = 1 clamps it to vss), out for the benches that read
*                       it; nothing above loads it since the single lane's div40 moved onto its own vsw_f
*        vcc 2.5 V (HBT), vdd 1.2 V (CMOS), vss
*
* Idle (idle = 1; the logic's IDLE state also holds en = 0 and rstdiv = 1, and keeps every code):
*   Off: five railsw switches from vcc feed switched rails, one a block group, each at most about 8 mA at tt
*   (railsw's header: the drop, about 18 mV at tt and 24 mV slow at its bench's 8 mA, is sized for
*   the data path's headroom at the slow corner's 2.375 V): vsw_d the CTLE and hogge_pd; vsw_e and
*   vsw_o each demux14 with the four cml2cmos of its outputs; vsw_k the CML dividers xd25, xd125 (their own div2
*   switches stay on, in series) and the cml2cmos of ck1g25, about 4.4 mA since div40 left it; vsw_h ckhalf,
*   4.1 mA (6.5 mA in the half mode) (the single
*   lane's div40 sits on its own vsw_f in the level above, which refoff holds off in idle as well). These are every tail of the data path, the detector, the demultiplexers, the dividers and the detector's clock selections. With a rail off, railsw's
*   clamp holds it at vss (a floating rail left the lane with no operating point in idle:
*   docs/failures/lane-idle-floating-rails.md), and its blocks carry no current; every input that a block on
*   a switched rail takes from a block that stays on goes into a stacked pair (the CTLE's input pair
*   from the pads, the detector's and xd25's clock pairs from clkbuf, div40's from ckq), whose
*   collector node reaches the dead rail only through another junction in reverse (the CTLE's
*   cascodes, the latches' data pairs), so no current flows from a block that is on into a rail
*   that is off (the idle bench's idle power shows it).
*   On, and why: bias (vcm holds the pads' common mode, vref the loop's reference: the coarse node
*   relaxes to it), term and pad_esd (the line stays terminated at the trimmed 100 ohm for the link
*   partner; the trim switches are static), term_cal (static; it draws only while calclk runs), cp
*   (en = 0 turns the pump's outputs off; its small bias stays), lpf, tune and centre_dac (they hold
*   the VCO's currents at the kept centring code), the VCO (it keeps running, as the wake model
*   assumes, so wake needs no ring start; cutting its ring through its cascodes' bases, its vdd pin, was
*   simulated and left: the tails' gate charge moves the filtered bias by 86 mV, docs/failures/
*   vco-idle-cascode-cut.md) and clkbuf (its input pairs hang on the running VCO's
*   outputs at level D: with its rail off their base-collector junctions would conduct from the VCO
*   into the dead rail), demux15 and the PFD (CMOS on vdd, static while their clocks stop), and the
*   CMOS stages of the nine cml2cmos and of div40's converter on vdd. The cml2cmos' CMOS stages lose
*   their tail bias with their CML rail, so their inner node floats and drifts on leakage, and their
*   inverters draw a slowly changing current from vdd while it passes their threshold (in the idle
*   bench at tt, vdd's power rose by about 0.03 mW a ns, 0.15 % of the idle power, 8 to 12 ns after
*   idle, 3.19 to 3.27 mW). A switch on their vdd (railsw with its supply pin at vdd) was tried: its hv devices,
*   driven from 1.2 V, took more than 10 ns to open and the rail had fallen only to 0.8 V 14 ns after
*   idle, so it was taken out (docs/failures/lane-idle-floating-rails.md); a pull-up on that node in
*   cml2cmos is the fix left open.
*   Kept: the codes are the logic's registers, on the pins throughout; the loop keeps the VCO's
*   frequency at f_code plus the coarse node, which relaxes towards vref with tune's time constant
*   (beryl/model/wake.py). The idle bench (benches/idle.py) measures idle power over active power.
*   Into idle, the rails fall below a tenth of vcc within 4 to 7 ns of idle (railsw bench, fast to
*   slow; in the lane at tt within about 6.5 ns, the idle bench); at wake, idle falls and the rails
*   return within twice their drop of vcc in 3 to 6 ns, then the logic drops rstdiv and raises en.
*
* Wire loads between blocks: cparasitic at 0.1 fF/um on the lower metals, lengths estimated from a
* floorplan with the pads on the west edge, the data path in a row eastwards and the VCO in the middle:
* pad to termination and CTLE 40 um (4 fF), CTLE to detector 100 um (10 fF), clock buffers to ckhalf and
* div40 150 um (15 fF on each of cki/ckq), ckhalf to the detector and xd25 150 um (15 fF on each of pdi/pdq),
* VCO to clock buffers 200 um (20 fF, as benches/vco.py assumes),
* detector to demultiplexers 150 um (15 fF), xd25 to both demux14 and xd125 100 um (10 fF a side on ck25),
* xd125 (between the two demux14) to both demux14 and to the cml2cmos of ck1g25 150 um (15 fF a side on k2),
* demux14 to cml2cmos 50 um (5 fF), cml2cmos to demux15 100 um (10 fF), charge pump to vctl and tune 60 um
* (6 fF); each switched rail 200 um from its switch to its blocks (20 fF; a wide rail, whose resistance,
* well under the switch's 2.2 ohm, is not modelled); rstdiv, half and idle, static CMOS lines, carry no
* wire load.
.subckt lanerx rxp rxn rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp ckq_p ckq_n vsw_k vcc vdd vss

* ---- pads, termination, calibration, bias
xpadp rxp rxp_c vcc vss pad_esd
xpadn rxn rxn_c vcc vss pad_esd
xbias vcm vref vcc vdd vss bias
xterm rxp_c rxn_c vcm trim_0 trim_1 trim_2 trim_3 trim_4 vdd vss term
xcal rext trim_0 trim_1 trim_2 trim_3 trim_4 calclk cmp vdd vss term_cal
Cw_rxp rxp_c vss {4e-15*cap_cpara}
Cw_rxn rxn_c vss {4e-15*cap_cpara}
* ---- idle: five rail switches (railsw) from vcc, one a block group, each at most about 8 mA at tt; idle = 1
*      opens them and clamps the rails to vss. vsw_d: ctle and hogge_pd; vsw_e and vsw_o: each demux14 with the four cml2cmos of
*      its outputs; vsw_k: the clock dividers xd25 and xd125, and the cml2cmos of ck1g25; vsw_h: ckhalf.
xsd idle vsw_d vcc vdd vss railsw
xse idle vsw_e vcc vdd vss railsw
xso idle vsw_o vcc vdd vss railsw
xsk idle vsw_k vcc vdd vss railsw
*     (xsh, vsw_h's switch for ckhalf, is the receiver's last instance, below)
Cw_swd vsw_d vss {20e-15*cap_cpara}
Cw_swe vsw_e vss {20e-15*cap_cpara}
Cw_swo vsw_o vss {20e-15*cap_cpara}
Cw_swk vsw_k vss {20e-15*cap_cpara}
* ---- equaliser and phase detector
xctle rxp_c rxn_c ctp ctn vsw_d vss ctle
Cw_ctp ctp vss {10e-15*cap_cpara}
Cw_ctn ctn vss {10e-15*cap_cpara}
xpd ctp ctn pdi_p pdi_n pdq_p pdq_n upp upn dnp dnn evp evn odp odn vsw_d vss hogge_pd

* ---- loop: charge pump, resistive node, dual-path tuning, centring, VCO, clock buffers
xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd vss cp
xlpf vctl vref vss lpf
Cw_vctl vctl vss {6e-15*cap_cpara}
xtune vctl vref ifine icoarse vdd vss tune
xdac code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icentre vdd vss centre_dac
xvco ifine icoarse icentre vip vin vqp vqn vcc vdd vss vco
xckb vip vin vqp vqn cki_p cki_n ckq_p ckq_n vcc vss clkbuf
Cw_vip vip vss {20e-15*cap_cpara}
Cw_vin vin vss {20e-15*cap_cpara}
Cw_vqp vqp vss {20e-15*cap_cpara}
Cw_vqn vqn vss {20e-15*cap_cpara}
Cw_cip cki_p vss {15e-15*cap_cpara}
Cw_cin cki_n vss {15e-15*cap_cpara}
Cw_cqp ckq_p vss {15e-15*cap_cpara}
Cw_cqn ckq_n vss {15e-15*cap_cpara}
* ---- the detector's clocks: cki/ckq (half = 0) or cki divided by 2 in quadrature (half = 1); its divider
*      is reset with the others by rstdiv. On a switched rail of its own, vsw_h (xsh), so idle turns it off:
*      it feeds only the detector and xd25, both off in idle, and its inputs from clkbuf, which stays on,
*      go into stacked pairs (the selections' pairs under their cascodes, whose bases fall with the rail;
*      the divider latches' clock pairs under their data pairs), so no current flows from clkbuf into the
*      dead rail. Its 4.1 mA at tt (6.5 mA in the half mode, 7.8 at fast) are within railsw's 8 mA. On
*      vsw_k beside the dividers (about 9 mA at tt) the lane at fast had no transient through its start
*      ("timestep too small" at 2.44 ns of the first open-loop run, 2026-12-23), and with a switch of its
*      own it ran (docs/failures/lane-fast-ckhalf-on-vsw-k.md)
xhalf cki_p cki_n ckq_p ckq_n half rstdiv pdi_p pdi_n pdq_p pdq_n vsw_h vss ckhalf
Cw_pip pdi_p vss {15e-15*cap_cpara}
Cw_pin pdi_n vss {15e-15*cap_cpara}
Cw_pqp pdq_p vss {15e-15*cap_cpara}
Cw_pqn pdq_n vss {15e-15*cap_cpara}
* ---- dividers: ck25 (2.5 GHz at full rate, edges after pdi_p's rising edges) for the demultiplexers' first
*      stages; k2 (1.25 GHz at full rate, edges after ck25's falling edges) for their second stages and demux15
xd25 pdi_p pdi_n vdd rstdiv ck25p ck25n vsw_k vss div2
xd125 ck25n ck25p vdd rstdiv k2p k2n vsw_k vss div2_lp
Cw_c25p ck25p vss {10e-15*cap_cpara}
Cw_c25n ck25n vss {10e-15*cap_cpara}
Cw_k2p k2p vss {15e-15*cap_cpara}
Cw_k2n k2n vss {15e-15*cap_cpara}
* ---- CML 1:4, even and odd
Cw_evp evp vss {15e-15*cap_cpara}
Cw_evn evn vss {15e-15*cap_cpara}
Cw_odp odp vss {15e-15*cap_cpara}
Cw_odn odn vss {15e-15*cap_cpara}
xdme evp evn ck25p ck25n k2p k2n qe0p qe0n qe1p qe1n qe2p qe2n qe3p qe3n vsw_e vss demux14
xdmo odp odn ck25p ck25n k2p k2n qo0p qo0n qo1p qo1n qo2p qo2n qo3p qo3n vsw_o vss demux14

* ---- to CMOS: d_2j = odd q_j, d_2j+1 = even q_j. hogge_pd's od holds the bit sent one UI
*      before ev's (od is sampled on cki's rising edge, half a clock period before ev's falling
*      edge), and both demux14 split at the same clock edges (ck25 and the one k2), so of each pair
*      od is the earlier. ck1g25 is k2 inverted (xcck takes k2n on its + input): demux14's outputs
*      change just after k2 rises, and ck1g25 rises at k2's falling edges, half a 1.25 GHz period
*      later, which centres demux15's sampling in the data (benches/demux_chain.sp).
xc0 qo0p qo0n d_0 vsw_o vdd vss cml2cmos
xc1 qe0p qe0n d_1 vsw_e vdd vss cml2cmos
xc2 qo1p qo1n d_2 vsw_o vdd vss cml2cmos
xc3 qe1p qe1n d_3 vsw_e vdd vss cml2cmos
xc4 qo2p qo2n d_4 vsw_o vdd vss cml2cmos
xc5 qe2p qe2n d_5 vsw_e vdd vss cml2cmos
xc6 qo3p qo3n d_6 vsw_o vdd vss cml2cmos
xc7 qe3p qe3n d_7 vsw_e vdd vss cml2cmos
xcck k2n k2p ck1g25 vsw_k vdd vss cml2cmos
Cw_d0 d_0 vss {10e-15*cap_cpara}
Cw_d1 d_1 vss {10e-15*cap_cpara}
Cw_d2 d_2 vss {10e-15*cap_cpara}
Cw_d3 d_3 vss {10e-15*cap_cpara}
Cw_d4 d_4 vss {10e-15*cap_cpara}
Cw_d5 d_5 vss {10e-15*cap_cpara}
Cw_d6 d_6 vss {10e-15*cap_cpara}
Cw_d7 d_7 vss {10e-15*cap_cpara}
Cw_ck ck1g25 vss {10e-15*cap_cpara}
* ---- CMOS 1:5
xdm15 d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck1g25
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 vdd vss demux15
* ---- ckhalf's rail switch (railsw; idle = 1 opens it): the receiver's last instance. The kit draws
*      mismatch in the order ngspice expands the instances (beryl/mismatch/draws.py), so a device put in
*      ahead of others moves their draws and makes every fixed mismatch sample another sample; last, it
*      leaves the draws of every block that was here before as they were
*      (docs/failures/lane-mismatch-samples-rerolled.md)
xsh idle vsw_h vcc vdd vss railsw
Cw_swh vsw_h vss {20e-15*cap_cpara}
.ends lanerx
