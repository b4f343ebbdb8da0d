# vco layout: LVS refused the schematic's estimated wire loads

Seen: the first `signoff run signoff/vco.toml --only drawn` on the drawn cell failed lvs with "the
schematic holds ideal elements, which can't be drawn: xsa/Cc1, xsa/Cc2, xsb/Cc1, xsb/Cc2".

Cause: vco_stage carried its estimated output wire load (5 fF a side) as two C elements, which have no
drawn counterpart.

Fix: Cc1 and Cc2 removed from circuits/vco.spice; the drawn cell's extraction gives the wire
capacitance instead (about 9 fF on each of ip, in, qp, qn, see vco-layout-output-bus-capacitance.md),
and the schematic's "wire:" note says so. Simulations of the schematic vco now carry no wire load
inside the cell.
