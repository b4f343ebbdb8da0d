# cp layout: LVS refused the schematic's estimated wire loads

Seen: `signoff run` of a scratch configuration with the drawn cp alone (kind analog, circuits/cp.spice as
its schematic), `--only lvs`, failed with "the schematic holds ideal elements, which can't be drawn: CWV,
CWD, CWR, CWA, CWB and 1 more".

Cause: circuits/cp.spice (from xschem/cp.sch) carries its estimated wire loads inside the cell as six
C elements (CWV, CWD, CWR, CWA, CWB, CWG, 1 to 4 fF times cap_cpara), which have no drawn counterpart;
the same as the drawn VCO met (vco-layout-ideal-wire-caps.md).

Fix: not made with the layout (the drawing task does not edit the schematic). The same LVS against a
scratch copy of circuits/cp.spice less those six lines matched ("96 devices and 10 ports match", port order
as the configuration's). Open: once the drawn cp is given its layout key, the six wire loads come out
of xschem/cp.sch (then `make netlist`), and the extraction gives the wire capacitance instead.
