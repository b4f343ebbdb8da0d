* lane: the beryl-lock receiver slice, 10 Gb/s NRZ with its own clock recovery, and a 5 Gb/s half-speed mode:
* one receiver lane (lanerx, circuits/lanerx.spice, whose header gives the data path, the clock recovery, the
* modes, idle and the wire loads) and its own reference loop beside it.
*
* Frequency acquisition: div40 on lanerx's Q clock (ckq_p/ckq_n) gives 125 MHz, which the PFD compares with
* refclk; up/dn go to the logic, which sets code and then hands over with en. div40's CML stages sit on the
* lane's switched divider rail vsw_k (off in idle, as the lane's other dividers), its reset on rstdiv with
* the lane's other dividers. The two-lane slice (circuits/lanes2.spice) shares one div40 and PFD between two
* lanerx instead.
*
* Ports: lanerx's, and
*        refclk         125 MHz CMOS reference (bench)
*        up, dn         PFD outputs (to the logic)
* The ports are in the order they had before the receiver became its own subcircuit; the circuit is the
* same, one level deeper (lanerx's nodes are xlane.xrx.NODE in a deck whose lane is xlane).
.subckt lane rxp rxn refclk rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp up dn vcc vdd vss
xrx rxp rxn rext calclk trim_0 trim_1 trim_2 trim_3 trim_4
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icp_0 icp_1 en rstdiv half idle
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19
+ q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 q_32 q_33 q_34 q_35 q_36 q_37 q_38 q_39
+ clk250 cmp ckq_p ckq_n vsw_k vcc vdd vss lanerx
* ---- frequency acquisition
xd40 ckq_p ckq_n rstdiv fdiv vdd vsw_k vss div40
xpfd refclk fdiv up dn vdd vss pfd
.ends lane
