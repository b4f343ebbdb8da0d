# centre_dac: a code step that settles over microseconds under trapezoidal integration

What was seen: in a scratch transient of the nine-bit DAC (tt, the VCO's pin diode as load, ngspice's
default trapezoidal integration, steps of at most 5 ns), a step of one bit (code 272 to 273) added
only 0.11 uA at once of its 0.39 uA and crept to the rest over about 3 us; steps of all nine bits
(255 to 256) seemed to lower the current. One steered unit alone showed it too: the dump switch's
gate node (cd, driven by a minimum inverter to vdd) sat at 1.232 V, 32 mV above vdd, and drained
over microseconds, while its drain current ran at -1.6 uA through an off PMOS.

Cause: the integration, not the circuit. The same deck with `.options method=gear` settled within
100 ns (the unit's 0.394 uA exactly, cd at 1.200 V), and so it did with gear at reltol 1e-4; with
trapezoidal integration at reltol 1e-5 the node still held a wrong, slowly moving current. The
trapezoidal rule's ringing on the charge-based (OSDI PSP) devices' nodes after a fast edge is not
damped, and the small currents of the units (0.39 uA) show it as a slow drift.

Fix: the DAC's transients (benches/centre_dac.sp's settling runs) use `.options method=gear`, as
the project's VCO and lane decks already do.
