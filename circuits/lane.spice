* lane: the beryl-lock receiver slice, 10 Gb/s NRZ with its own clock recovery, and a 5 Gb/s half-speed mode:
* one receiver lane (lanerx, circuits/lanerx.spice, whose header gives the data path, the clock recovery, the
* modes, idle and the wire loads) and its own reference loop beside it.
*
* Frequency acquisition: div40 on lanerx's Q clock (ckq_p/ckq_n) gives 125 MHz, which the PFD compares with
* refclk; up/dn go to the logic, which sets code and then hands over with en. The two-lane slice
* (circuits/lanes2.spice) shares one div40 and PFD between two lanerx instead.
* The reference loop off: div40's CML stages (its two div2, 10.5 mW from vcc at tt, div40's bench) sit on
* their own switched rail vsw_f, fed from vcc by a railsw (xsf) that refoff opens; railsw's clamp then holds
* vsw_f at vss (a floating rail left the lane with no operating point: docs/failures/lane-idle-floating-rails.md).
* The logic holds refoff = 1 whenever the lane does not need the loop: after the handover (LOCK, DATA), in
* idle, and until a re-acquisition asks for it again, so the lane carrying data pays none of div40's CML
* current. div40's reset is rstref (no longer rstdiv, which keeps the lane's own dividers); the logic holds
* it high while refoff is high and releases it 64 ns after refoff falls: the rail's return after refoff falls and fdiv's first
* good edge after rstref's release are the div40_wake bench's.
* What stays on with the loop off, and why nothing conducts into the dead rail:
*   div40's inputs ckp/ckn (clkbuf's ckq, on) go into xd1's latch clock pairs, a stacked pair whose collector
*   node reaches vsw_f only through the data pairs' base-emitter junctions in reverse (their bases sit at the
*   dead latches' outputs, near vss), as lanerx's header has it for its own switched rails; rstref and div2's
*   half (tied to vdd) drive MOS gates only. div40's CML-to-CMOS converter and its CMOS part are on vdd and
*   stay powered: with xd2's outputs dead the converter's coupling capacitors carry no signal, its
*   self-biased first inverters stay at their trip point and the CMOS part stops (fdiv static); the
*   converter's current from vdd in that state is given by the div40_wake bench (i_vdd_off_ua). The PFD (CMOS on vdd,
*   pfd_dff) keeps taking refclk: its reference flop's clock inverters switch at 125 MHz and, with fdiv
*   static, its up output goes high at refclk's first edge and stays (the flop's reset needs both), so the
*   PFD draws only its reference flop's switching (the pfd deck's power with fdiv stopped); up and dn are
*   ignored by the logic outside acquisition.
*
* Ports: lanerx's, and
*        refoff         CMOS (logic): 1 = the reference loop's CML off (xsf opens, vsw_f clamped to vss);
*                       a static line, one railsw's input gates (about 10 fF), no wire load
*        rstref         CMOS (logic): 1 = div40 held in reset (its two div2); static, two gates of div2's
*                       reset shifter, no wire load
*        refclk         125 MHz CMOS reference (bench)
*        up, dn         PFD outputs (to the logic)
* The ports are in the order they had before the receiver became its own subcircuit, with refoff and rstref
* after idle; the circuit is one level deeper (lanerx's nodes are xlane.xrx.NODE in a deck whose lane is
* xlane). lanerx's vsw_k port (its dividers' rail) is no longer used here: div40 left it for vsw_f.
* Wire loads: vsw_f 200 um from its switch to div40 (20 fF, as lanerx's switched rails); div40 to the PFD
* short (fdiv one CMOS gate's load, none added).
.subckt lane rxp rxn refclk rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle refoff rstref
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp up dn vcc vdd vss
xrx rxp rxn rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp ckq_p ckq_n vsw_k vcc vdd vss lanerx
* ---- frequency acquisition: div40's CML on its own switched rail vsw_f (refoff = 1 opens xsf), reset by rstref
xsf refoff vsw_f vcc vdd vss railsw
Cw_swf vsw_f vss {20e-15*cap_cpara}
xd40 ckq_p ckq_n rstref fdiv vdd vsw_f vss div40
xpfd refclk fdiv up dn vdd vss pfd
.ends lane
