# cml_latch layout: the first drawing carried 3.5 fF on each output

Seen: the first drawn cml_latch (layout/cml_latch.tcl with layout/prims.tcl's hbt for every device,
the output wires on the collector pads' level, the vcc strap on Metal3 over row B's north ring band)
was DRC and LVS clean, but its extraction gave qp 3.52 and qn 3.60 fF against the 2 fF a side that
the schematic had estimated: 0.83 to 0.94 fF of it to ex, 0.40 to 0.44 fF to et, 1.8 to 1.9 fF to
vss, 0.23 fF from qn to vcc.

Cause: measured on one npn13G2 extracted alone, the kit cell's own metal gives 0.14 fF from emitter
to base and 0.14 fF from emitter to collector; with hbt's pads (Metal2, 1.12 um wide, 0.24 and 0.265
um from the emitter's Metal2, three Via1 each) it gives 0.36 and 0.34 fF, and each output touches
three devices. The wires ran 0.24 um from the turned devices' emitters and over every ring's Metal1
(Metal2 over a Metal1 plate adds about 0.05 fF/um), and qn ran 1 um from the vcc strap.

Fix: row B's devices are drawn by the script's own npn: each collector and base strip's Metal1 runs
on away from the emitter to its Via1 on the wire (two cuts for a collector, one for a base); the
wires lie at YB + 1.7 and YB - 1.25; a ring that a wire crosses keeps its contacts and Metal1 on its
south band and the foot of its sides only; qx2's base Via1 (qx1's for qp) sits 0.8 um off its centre
towards the axis (17.37 um of wire each, 0.85 um less); vcc is a Metal5 strap. The extraction then gives qp
2.81 and qn 2.72 fF (et 6.6, ex 5.2 fF). Still 1.4 times the estimate: about 1.1 fF a side is in the
kit cells' own metal (0.12 fF of collector or base metal to the substrate and 0.14 fF to the emitter,
three devices) and the load's terminal (0.24 fF to the substrate, 0.05 fF to its body), which no
routing removes, and 1.3 fF is the 17.4 um of Metal2 (0.075 fF/um alone over the substrate), the
least that joins three terminals 6.7 um apart and the load in one row. A three-row pair (qt1 over
qx1 qx2 over qt2) would join them in about 13 um but needs a third row of the cell's 63 um width.
