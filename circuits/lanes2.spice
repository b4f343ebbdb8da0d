* lanes2: the two-lane slice of beryl-lock: two receiver lanes (lanerx, circuits/lanerx.spice: each with its
* pads, termination and its calibration, bias, CTLE, detector, pump, loop node, tuning, centring DAC, VCO,
* clock buffers, ckhalf, dividers, demultiplexers and word clock) and one reference loop shared between
* them: refsel (the CML 2:1 selection of the two lanes' Q clocks), one div40 and one PFD against the 125 MHz
* reference. The logic (rtl/beryl_logic2.sv) acquires each lane's VCO in turn through the shared loop, with
* sel choosing the lane, then hands that lane to its own clock recovery (en) and frees the loop; lock
* detect in LOCK and DATA counts each lane's own word clock, so the lane that does not hold the loop needs
* nothing of it.
*
* What is shared, and why:
*   refsel, div40, PFD   the frequency acquisition, which each lane needs only between its power-up and
*                        the handover, and again after a lost lock: one loop serves both in turn.
*                        refsel keeps both input pairs on and steers the deselected one into vcc, so a
*                        lane's clock buffer sees the same load selected or not (refsel's bench: 5 GHz
*                        input current deselected over selected 1.004 / 1.002 / 1.005 at tt / slow / fast)
*                        and the lane carrying data is not disturbed when the other is selected; a
*                        deselected lane's clock is -61 / -57 / -63 dB under the selected one at div40.
*   vcc, vdd, vss        the supplies, one pin each (the bench's ideal sources: no supply or ground
*                        impedance, package or shared-rail coupling is modelled; see docs/two-lane-slice.md).
* What is not shared, and why:
*   bias                 each lane's vref is the return of its own loop node (lpf's resistor and tune's
*                        reference): shared, one lane's pump current would move the other lane's VCO.
*   term_cal             each lane's termination has its own local mismatch, calibrated against its own
*                        replica; a shared calibration would give both lanes one trim code.
*   the rail switches    each lane idles on its own (railsw, four a lane). The shared div40's CML stages
*                        have a switch of their own (xsf, rail vsw_f from vcc) that the slice's refoff
*                        opens: the logic holds refoff = 1 whenever neither lane needs the loop (both
*                        handed over, in LOCK or DATA, or idle), so two lanes carrying data pay none of
*                        div40's CML current (10.5 mW at tt, div40's bench); it falls for a (re-)
*                        acquisition. refsel stays on vcc, unswitched (2.1 mA at tt): its input pairs
*                        hang on both lanes' running clock buffers, so its rail off would leave their
*                        base-collector junctions conducting from the clock buffers into it (as lanerx's
*                        header has it for clkbuf); a switch for it is open.
*
* The shared loop's pins:
*   sel      CMOS (logic): 0 = lane a's Q clock to div40, 1 = lane b's; static while the logic acquires
*            a lane (refsel's sheet)
*   refoff   CMOS (logic): 1 = the shared div40's CML off (xsf opens, railsw's clamp holds vsw_f at vss);
*            a static line, one railsw's input gates (about 10 fF), no wire load
*   rstref   CMOS (logic): 1 = the shared div40 held in reset; the logic holds it while refoff is high and
*            releases it 64 ns after refoff falls (the rail is up by then: the single lane's header, from
*            the div40_wake bench)
*   refclk   125 MHz CMOS reference; up, dn the PFD's outputs (to the logic)
* With the loop off: div40's clock inputs (refsel's outputs, on) go into xd1's stacked clock pairs and rstref
* into MOS gates, so nothing conducts into the dead vsw_f; div40's converter and CMOS part (vdd) and the PFD
* stay powered and static but for the PFD's reference flop on refclk (the single lane's header, circuits/
* lane.spice, gives both currents).
* Each lane's pins are lanerx's with the suffix _a or _b (q_a_0..q_a_39 and clk250_a lane a's word).
* The supplies come first: ngspice's parameter pass reads a .subckt line to about 1008 characters only, and
* a port past that whose name is a parameter's (vdd) became a node named {vdd} inside, not the supply
* (docs/failures/lanes2-operating-point.md); this line is 1023 characters long.
*
* Wire loads, on the floorplan of the two lanes side by side with the shared loop between their VCOs:
* each lane's clock buffers to refsel 200 um (20 fF on each of ckq_p/ckq_n, beyond lanerx's own 15 fF to
* its ckhalf), refsel to div40 150 um (15 fF a side, as refsel's bench), div40 to the PFD short (its
* fdiv is one CMOS gate's load, none added), vsw_f from its switch to div40 200 um (20 fF, as lanerx's
* switched rails); sel, rstref and refoff, static CMOS lines, carry none.
.subckt lanes2 vcc vdd vss rxp_a rxn_a rext_a calclk_a trim_a_0 trim_a_1 trim_a_2 trim_a_3 trim_a_4
+ code_a_0 code_a_1 code_a_2 code_a_3 code_a_4 code_a_5 code_a_6 code_a_7 code_a_8 icp_a_0 icp_a_1 en_a rstdiv_a half_a idle_a
+ rxp_b rxn_b rext_b calclk_b trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4
+ code_b_0 code_b_1 code_b_2 code_b_3 code_b_4 code_b_5 code_b_6 code_b_7 code_b_8 icp_b_0 icp_b_1 en_b rstdiv_b half_b idle_b
+ refclk sel rstref refoff
+ q_a_0 q_a_1 q_a_2 q_a_3 q_a_4 q_a_5 q_a_6 q_a_7 q_a_8 q_a_9 q_a_10 q_a_11 q_a_12 q_a_13 q_a_14 q_a_15 q_a_16 q_a_17 q_a_18 q_a_19
+ q_a_20 q_a_21 q_a_22 q_a_23 q_a_24 q_a_25 q_a_26 q_a_27 q_a_28 q_a_29 q_a_30 q_a_31 q_a_32 q_a_33 q_a_34 q_a_35 q_a_36 q_a_37 q_a_38 q_a_39 clk250_a
+ q_b_0 q_b_1 q_b_2 q_b_3 q_b_4 q_b_5 q_b_6 q_b_7 q_b_8 q_b_9 q_b_10 q_b_11 q_b_12 q_b_13 q_b_14 q_b_15 q_b_16 q_b_17 q_b_18 q_b_19
+ q_b_20 q_b_21 q_b_22 q_b_23 q_b_24 q_b_25 q_b_26 q_b_27 q_b_28 q_b_29 q_b_30 q_b_31 q_b_32 q_b_33 q_b_34 q_b_35 q_b_36 q_b_37 q_b_38 q_b_39 clk250_b
+ cmp_a cmp_b up dn
* ---- the two lanes
xa rxp_a rxn_a rext_a calclk_a trim_a_0 trim_a_1 trim_a_2 trim_a_3 trim_a_4
+ code_a_0 code_a_1 code_a_2 code_a_3 code_a_4 code_a_5 code_a_6 code_a_7 code_a_8 icp_a_0 icp_a_1 en_a rstdiv_a half_a idle_a
+ q_a_0 q_a_1 q_a_2 q_a_3 q_a_4 q_a_5 q_a_6 q_a_7 q_a_8 q_a_9 q_a_10 q_a_11 q_a_12 q_a_13 q_a_14 q_a_15 q_a_16 q_a_17 q_a_18 q_a_19
+ q_a_20 q_a_21 q_a_22 q_a_23 q_a_24 q_a_25 q_a_26 q_a_27 q_a_28 q_a_29 q_a_30 q_a_31 q_a_32 q_a_33 q_a_34 q_a_35 q_a_36 q_a_37 q_a_38 q_a_39
+ clk250_a cmp_a ckq_a_p ckq_a_n vsw_k_a vcc vdd vss lanerx
xb rxp_b rxn_b rext_b calclk_b trim_b_0 trim_b_1 trim_b_2 trim_b_3 trim_b_4
+ code_b_0 code_b_1 code_b_2 code_b_3 code_b_4 code_b_5 code_b_6 code_b_7 code_b_8 icp_b_0 icp_b_1 en_b rstdiv_b half_b idle_b
+ q_b_0 q_b_1 q_b_2 q_b_3 q_b_4 q_b_5 q_b_6 q_b_7 q_b_8 q_b_9 q_b_10 q_b_11 q_b_12 q_b_13 q_b_14 q_b_15 q_b_16 q_b_17 q_b_18 q_b_19
+ q_b_20 q_b_21 q_b_22 q_b_23 q_b_24 q_b_25 q_b_26 q_b_27 q_b_28 q_b_29 q_b_30 q_b_31 q_b_32 q_b_33 q_b_34 q_b_35 q_b_36 q_b_37 q_b_38 q_b_39
+ clk250_b cmp_b ckq_b_p ckq_b_n vsw_k_b vcc vdd vss lanerx
Cw_qap ckq_a_p vss {20e-15*cap_cpara}
Cw_qan ckq_a_n vss {20e-15*cap_cpara}
Cw_qbp ckq_b_p vss {20e-15*cap_cpara}
Cw_qbn ckq_b_n vss {20e-15*cap_cpara}
* ---- the shared reference loop: selection (on vcc), divide by 40 (its CML on vsw_f, off while refoff = 1), PFD
xsel ckq_a_p ckq_a_n ckq_b_p ckq_b_n sel ckr_p ckr_n vcc vdd vss refsel
Cw_crp ckr_p vss {15e-15*cap_cpara}
Cw_crn ckr_n vss {15e-15*cap_cpara}
xsf refoff vsw_f vcc vdd vss railsw
Cw_swf vsw_f vss {20e-15*cap_cpara}
xd40 ckr_p ckr_n rstref fdiv vdd vsw_f vss div40
xpfd refclk fdiv up dn vdd vss pfd
.ends lanes2
