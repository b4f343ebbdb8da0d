# clkbuf layout: a sink's emitter through one Via2 and the tail's emitter on 0.3 um of Metal2

Seen: checking the clean cell's wiring against the kit LEF's current figures (Metal2-5 2 mA/um, 0.4 mA a
cut; signoff does not check currents): each sink's emitter (0.62 mA) reached its resi's head through a
single Via2, and each tail's emitter (0.82 mA) went to reti on a 0.3 um Metal2 bar (0.6 mA).

Cause: both were drawn as signal wires: the resi's head took one cut like the bias stacks, and the
tail's emitter bar was sized for the 0.89 um gap between the two loads' vcc heads it passes.

Fix: two Via2 on each resi's head under a 0.8 um Metal3 landing, and the tail's emitter bar 0.41 um
(0.82 mA), 0.24 um from the heads (Metal2's spacing to a line wider than 0.39 um). DRC and LVS stayed
clean; the extraction moved by under 0.01 fF on the fast nets.
