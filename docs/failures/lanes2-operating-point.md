# lanes2: no operating point for the two-lane slice (vdd past ngspice's .subckt line limit)

What was seen (2026-12-22, tt, the drawn cells as extracted, scratch runs in /work/runs/l2dev): the
two-lane slice's first open-loop deck (circuits/lanes2.spice: two lanerx, refsel, div40, PFD; each lane
started as the single lane is, beryl/lane/lanedeck.py's items 1 to 9) stopped before its first time point:
direct Newton met a singular matrix, and dynamic gmin stepping, true gmin stepping, source stepping and
the transient operating point all failed ("Transient op failed, timestep too small", at lane a's CTLE
cascode), after about 15 minutes. The single lane's deck at the same corner and codes reaches its
operating point in 16 s.

What was tried before the cause was found (each on the slice's deck, 20 ps of transient after the
operating point; none changed a circuit): one lane's operating point (`write all`, 2 700 nodes of lanerx)
as .nodeset and as .ic, and with `uic`; ngspice's options (itl1 400 and 500, itl2 500, gminsteps and
srcsteps 30, gmin 1e-10, the Sparse solver, rshunt 1e9 and 1e11, the relaxed set of the kit's issue
threads); a start from zero supplies with the slow nodes held, and one from idle. Some of these reached
an operating point, and each such operating point was false in the same way: every lane's vref, the
midpoint of two equal rppd from vdd, at 0.130 V for 0.600, vdd delivering 49 uA (the single lane: 3.6
mA), the switched rails off with idle low, the VCOs without tail current. Two copies of the single lane's
own deck (one subcircuit of its whole bench, with no ports, instantiated twice) had failed as well, which
pointed away from the slice's shared loop; inside that wrapper vdd was no port either, so the cause below
likely explains it too (not run again).

Cause: ngspice's expanded netlist (`listing e`) showed lane a's and lane b's vdd net as a node named
`{vdd}`: every device on vdd inside the lanes (the bias divider, the termination's switches, the CMOS of
every block) hung on that node, which sat at 0.26 V, while the deck's vdd source drove only the pins.
The slice's .subckt line, its continuation lines joined, is 1016 characters long with
vcc, vdd and vss last; vdd began at character 1008. ngspice's parameter pass (numparam) reads a
.subckt line that far only, so vdd was no port to it, and since vdd is also the corner header's parameter
(.param vdd = 1.2) it wrote the node as a parameter reference: {vdd}. vcc, ending at character 1007,
stayed a port; vss is no parameter's name.

Fix: the slice's supplies come first in its port list (.subckt lanes2 vcc vdd vss ...; the bench's
instance line follows), with the reason in circuits/lanes2.spice's header; tests/test_lanes2deck.py
checks that no port of any circuit whose name is one of the header's parameters lies past character 1000
of its joined .subckt line. With it, the slice's deck with the single lane's start reaches its operating
point by dynamic gmin stepping in 69 s, each lane's vref at 0.600 V, vdd 7.1 mA and vcc 118 mA for the
slice (the single lane: 3.6 and 57 mA), every switched rail at its held level; the bench then ran the
whole slice at tt, slow and fast with 0 errors in each lane (docs/two-lane-slice.md).

Found on the way, and mended: splitting the lane into lanerx left the start's .ic on the dividers' rail
vsw_k at a node that no longer existed (the rail leaves lanerx through its port), which ngspice ignores
with a warning. beryl.lane.lanedeck.rail_nodes names that rail at the level above (xlane.vsw_k, as before the
split), so the single lane's deck text is the same as before the split again (the lane bench at tt gave
the same figures without that hold).
