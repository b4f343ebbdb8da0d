# xschem compare: netgen passed a changed wire capacitor

Seen: lpf's netlist from xschem against a copy of circuits/lpf.spice with CW changed from
{2f*cap_cpara} to {3f*cap_cpara}: netgen (lvs with the kit's setup) said "Circuits match uniquely"
and printed no property error. A capacitor moved to another node did fail.

Cause: the estimated wire loads are C elements whose value is an expression of the kit's corner
factor cap_cpara (and Rw in pad_esd of res_rpara). Neither file defines those parameters, so netgen
keeps each value as an unresolved expression and leaves it out of the property compare.

Fix: beryl/views/xschemcheck.py copies both files into its temporary folder behind a line
`.param cap_cpara=1 res_rpara=1`; netgen then resolves the values and compares them (a 0.5 % change,
2f to 2.01f, is reported with the tolerance of xschem/compare_setup.tcl). tests/test_xschem.py keeps
a changed value, a moved capacitor and a changed wire resistor as changed copies that must fail.
