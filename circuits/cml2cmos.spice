* cml2cmos: CML (level D or C) to rail-to-rail CMOS at vdd, for 1.25 Gb/s data and the 1.25 GHz clock.
*
* Topology: four stages.
*  S1 (vcc domain): sg13_hv_nmos differential pair (xn1, xn2) on an hv NMOS tail (xnt), rppd loads
*     to vcc. The thick-oxide pair takes any input common mode from 1.3 V (level C) to 2.4 V
*     (level D) and gives o1p/o1n a fixed common mode: vcc - I1 x RL / 2. An npn pair could not:
*     its Vbc <= 0.4 V needs the collectors at >= 2.1 V for level D, and its Vce <= 1.6 V needs them
*     at <= 2.05 V for level C.
*  S2 (crossing to the vdd domain): npn emitter followers (xqf1, xqf2, collectors at vcc), then an
*     rppd level-shift resistor (xrs1, xrs2) into an lv NMOS current sink (xms1, xms2), with a
*     cap_cmim across each resistor for the edges. The sinks are mirrored from a replica branch
*     (xra, xqr, xrr, xmr) that copies the same drops: vcc, the mean S1 load drop (xra), one Vbe
*     (xqr, a diode-connected npn at the followers' current density) and the shift (xrr, at half the
*     current and twice the resistance). So the shifted nodes xp/xn sit at the common mode
*     Vgs(xmr), an lv NMOS gate-source voltage, whatever vcc and Vbe do, and carry S1's full swing.
*  S3 (vdd): lv NMOS pair (xm31, xm32) on a tail (xm3t) mirrored from the same replica diode, lv
*     PMOS mirror load (xm3pd, xm3po): differential to single-ended, y swings nearly rail to rail.
*  S4: two inverters (xi1*, xi2*) to the output.
*
* Ports: inp inn out vcc vdd vss
*   inp/inn  CML in, level D (common mode vcc - 0.15 V) or level C (near 1.45 V); common mode 1.3
*            to 2.4 V, +-0.15 V a side. Load on the driver: one hv NMOS gate a side (W 4 um,
*            L 0.45 um, about 5 fF); no DC current.
*   out      CMOS 0 / vdd, high while inp > inn (non-inverting); drives a demux15 input (a few fF)
*            and the lane's wire (10 fF).
*   vcc 2.5 V (S1, S2, replica), vdd 1.2 V (S2's sinks, S3, S4), vss.
*
* Device limits (steady state, every corner; the cml2cmos bench's operating points): follower Vce =
*   vcc - ep at most about 1.45 V (fast corner, S1 output low at vcc - 0.6 V), Vbc <= 0 (bases at
*   or below vcc); replica npn Vce = Vbe. Every lv MOS terminal sits between vss and vdd (xp/xn at
*   0.4 to 0.95 V). hv NMOS see at most vcc.
*
* Sizes:
*   S1 tail: reference xrref rhigh w=0.5 u l=62 u (about 184 kohm) from vcc into xnb (hv NMOS
*     w=1 u l=1 u diode, about 0.94 V): (vcc - 0.94) / 184 k = 8.5 uA; xnt w=8 u l=1 u (ng=2)
*     mirrors it about 6 times, near 50 uA. L = 1 um keeps the mirror ratio from Vds (the tail's
*     drain moves with the input common mode, 0.35 to 1.6 V). Bench, tt: 167 uA from vcc in all
*     (reference, tail, followers, replica) and 87 uA from vdd with the 1.25 GHz clock.
*   S1 pair: hv NMOS w=4 u l=0.45 u (ng=2): switched fully by +-0.3 V differential at 25 uA a side
*     (overdrive near 0.2 V); 0.45 um is the thick-oxide device's short length.
*   S1 loads xrl1/2: rppd w=0.5 u l=23 u, about 12 kohm: 50 uA gives 0.6 V single-ended swing, the
*     most the followers allow (vcc - (vcc - 0.6 - Vbe) = 1.45 V, under Vce 1.6 V) and a large
*     signal for S3; the node carries about 8 fF (drain, follower base, 2 fF wire), 12 k x 8 fF
*     = 0.1 ns, a quarter of the 0.4 ns half period at 1.25 GHz.
*   followers and sinks: 40 uA each, xms1/2 lv NMOS w=1 u l=0.5 u mirrored 2:1 from xmr (w=0.5 u
*     l=0.5 u) at the replica's 20 uA. 40 uA slews the emitter and shifted nodes (about 15 fF with
*     the bypass capacitor's plate and the S3 gate) by 0.6 V in about 0.2 ns on a falling edge,
*     where the follower turns off and the sink alone pulls the node down.
*   shift resistors xrs1/2: rppd w=0.5 u l=34.3 u (17.8 kohm): 40 uA x 17.8 k = 0.71 V, from the
*     followers' emitters (near 1.43 V) down to xp/xn near 0.72 V; bypass xcb1/2 cap_cmim 3 u x 3 u
*     (about 14 fF): the edge passes through the capacitor (14 / (14 + 6) of it at once) and the
*     resistor completes it, so the 17.8 k x 6 fF pole does not slow the edge.
*   replica: xra rppd w=0.5 u l=26 u (13.5 kohm, 20 uA x 13.5 k = 0.27 V, S1's mean load drop
*     50 uA x 12 k / 2 = 0.3 V within the rhigh/rppd spread), xqr npn13G2 Nx=1 diode at 20 uA
*     (the followers run 40 uA: their Vbe is 18 mV more, which moves xp/xn down by as much), xrr
*     rppd w=0.5 u l=68.8 u (35.5 kohm, 0.71 V at 20 uA), xmr w=0.5 u l=0.5 u (Vgs near 0.7 V).
*     The replica's current is (vcc - 0.27 - Vbe - Vgs) / 35.5 k, set by the same rppd as the shift.
*   S3: tail xm3t w=2 u l=0.5 u, 4 times xmr, about 80 uA (the y node carries about 8 fF: 80 uA
*     slews it 1 V in 0.1 ns); pair w=2 u l=0.13 u (fully switched by the 0.5 V swing at xp/xn);
*     PMOS mirror w=1 u l=0.13 u (short: its diode node z is the stage's slow pole; the mirror's
*     error only moves y's levels, which the inverters square up).
*   S4: xi1 0.5 u / 1 u (light on y), xi2 1 u / 2 u, all l=0.13 u: drives 15 fF in about 40 ps.
*     Delay 0.32 ns at tt (0.42 ns slow, 0.25 ns fast); level D inputs about 25 ps slower than level
*     C, so in the lane the data lags ck1g25 by that much more; duty cycle 49.4 % at tt, 47.7 %
*     slow, 50.4 % fast, from a 50 % input (cml2cmos bench).
*   wire: 2 fF (20 um) on o1p/o1n, xp/xn and y, which run between the stages.
.subckt cml2cmos inp inn out vcc vdd vss
* ---- S1 bias: rhigh reference into an hv NMOS diode, mirrored to the tail
xrref vcc nb vss rhigh w=0.5e-6 l=62e-6 b=0
xnb nb nb vss vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1
xnt tail nb vss vss sg13_hv_nmos w=8e-6 l=1e-6 ng=2
* ---- S1: hv NMOS pair, rppd loads to vcc (o1p high while inp > inn)
xn1 o1n inp tail vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=2
xn2 o1p inn tail vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=2
xrl1 vcc o1n vss rppd w=0.5e-6 l=23e-6 b=0
xrl2 vcc o1p vss rppd w=0.5e-6 l=23e-6 b=0
* ---- S2: followers, level-shift resistors with bypass capacitors, sinks
xqf1 vcc o1p ep vss npn13G2 Nx=1
xqf2 vcc o1n en vss npn13G2 Nx=1
xrs1 ep xp vss rppd w=0.5e-6 l=34.3e-6 b=0
xrs2 en xn vss rppd w=0.5e-6 l=34.3e-6 b=0
xcb1 ep xp cap_cmim w=3e-6 l=3e-6
xcb2 en xn cap_cmim w=3e-6 l=3e-6
xms1 xp nr vss vss sg13_lv_nmos w=1e-6 l=0.5e-6 ng=1
xms2 xn nr vss vss sg13_lv_nmos w=1e-6 l=0.5e-6 ng=1
* ---- replica of S2's drops: vcc, S1's mean load drop, one Vbe, the shift; sets nr
xra vcc ra vss rppd w=0.5e-6 l=26e-6 b=0
xqr ra ra er vss npn13G2 Nx=1
xrr er nr vss rppd w=0.5e-6 l=68.8e-6 b=0
xmr nr nr vss vss sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1
* ---- S3: lv NMOS pair, PMOS mirror; y high while xp > xn
xm3t t3 nr vss vss sg13_lv_nmos w=2e-6 l=0.5e-6 ng=1
xm31 z xp t3 vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
xm32 y xn t3 vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
xm3pd z z vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xm3po y z vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
* ---- S4: two inverters
xi1n yb y vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xi1p yb y vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xi2n out yb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xi2p out yb vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
* ---- estimated wire
Cwo1p o1p vss {2e-15*cap_cpara}
Cwo1n o1n vss {2e-15*cap_cpara}
Cwxp xp vss {2e-15*cap_cpara}
Cwxn xn vss {2e-15*cap_cpara}
Cwy y vss {2e-15*cap_cpara}
.ends cml2cmos
