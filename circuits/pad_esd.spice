* pad_esd: one receiver input pad with its ESD diodes and the wire to the core.
*
* Topology: the pad's capacitance to substrate (a cap_cmim from pad to vss, sized as the pad
* would be); the kit's primary ESD diodes at the pad: diodevdd_2kv (pad to the upper rail) and
* diodevss_2kv (vss to pad); the wire from the pad to the termination and CTLE inputs as the
* kit's parasitic wire resistance and capacitance (the Rparasitic and cparasitic models, written
* out as R and C elements scaled by the kit's corner factors res_rpara and cap_cpara). No secondary resistor: the termination sits at
* the core, and any series resistance would add to the 50 ohm that the pad sees.
*
* Ports: pad core vdd vss
*   pad   the bond pad; at the termination common mode vcm (1.09 to 1.21 V over corners) with up
*         to +-0.2 V of signal.
*   core  the same node after the wire, to term and ctle.
*   vdd   the ESD diodes' upper rail. In the lane this port is tied to vcc (2.5 V): the pad swings
*         to about 1.4 V, which would forward-bias a diode to the 1.2 V rail at the fast corner.
*   vss   ground.
*
* Sizes and the capacitance each side (tt, pad at 1.15 V, vdd port at 2.5 V; benches/pad.py
* measures the cell alone at 1 and 5 GHz and writes it to its log, pad_bench.log):
*   pad: 80 um x 80 um, a stack of Metal2 to TopMetal2 with no Metal1 under it. Its capacitance
*     to substrate is Metal2's, from the kit's nominal Magic extraction rules: area 18.18 aF/um2 x
*     6400 um2 = 116 fF, fringe 34.8 aF/um x 320 um = 11 fF, so 127 fF. Drawn as cap_cmim
*     w = l = 9.15 um (1.5 fF/um2 x 83.7 um2 + 0.04 fF/um x 36.6 um = 127 fF); the cmim's
*     +-10% corner spread stands for the oxide's.
*   diodevdd_2kv and diodevss_2kv, m = 1: reverse biased by about 1.35 V and 1.15 V they add
*     about 21 fF and 24 fF (cj0 x area 30 fF and 33 fF at 0 V). The diodevdd's substrate
*     diode sits between the rails, not on the pad.
*   wire: 20 um of TopMetal from the pad to the diodes and the cell's edge, 0.1 ohm x res_rpara,
*     and 2 fF x cap_cpara (20 um x 0.1 fF/um) at the core end; the lane adds the 40 um from
*     there to term and ctle.
*   In all about 175 fF a side at tt (190 fF slow, 160 fF fast, the cmim and diodes following
*   their corners), near the 200 fF of pad and ESD that the specification gives the channel's
*   far end.
.subckt pad_esd pad core vdd vss
xcpad pad vss cap_cmim w=9.15e-6 l=9.15e-6
xdup vdd pad vss diodevdd_2kv m=1
xddn vdd pad vss diodevss_2kv m=1
Rw pad core {0.1*res_rpara}
Ccw core vss {2e-15*cap_cpara}
.ends pad_esd
