# xschem compare: the kit's netgen setup let Nx, ng, b and 0.8 % sizes through

Seen: with the kit's netgen setup alone, cml_latch against a copy with xqtail Nx=8 changed to Nx=4,
and lpf against a copy with b=1 or with l=12.7u in place of 12.6u, all gave "Circuits match
uniquely" with no property error.

Cause: the setup is written for layout against schematic. It deletes Nx and Ny of the HBTs (it
compares le and we, which these netlists do not give), ng of the MOS and b of the resistors, and
allows 1 % on w and l (and on the MIM's area and perimeter).

Fix: xschem/compare_setup.tcl sources the kit's setup and then creates ng, Nx and b again as
integer properties and sets the w, l, area, perimeter and C/R value tolerances to a part in a
million. Each of those changes is a changed copy in tests/test_xschem.py that must fail.
