# vco: the centring pin's gate filter against its time-constant window

What was seen (xschem/vco.sch, schematic; the centre pin's diode mde, rppd re to the output gates ef,
a capacitor from ef to vss; a bench current source into icentre): the window is 0.4 to 0.55 us at every
corner. (1) With cap_cmim as the capacitor the corners alone spread RC by about 1.5 (rppd 234 to 286
ohm/sq, cap_cmim 0.9 to 1.1 times, both high at slow and low at fast), more than the window's 1.375.
(2) With the output gates alone behind 77.6 kohm, the ac pole's time constant went from 0.377 us at
44 uA to 0.469 us at 242 uA (tt): the outputs' gate capacitance grows as they go from moderate into
strong inversion. (3) With an NMOS capacitor added and the resistor sized on the ac pole of
v(ef)/v(icentre), the time to 63 % of a step of the pin current came out 6 to 10 % longer than that
pole (tt 0.486 to 0.531 us, slow 0.526 to 0.586 us: over the window).

Cause: (1) the two passives' corners move together; (2) MOS gate capacitance depends on the bias;
(3) the pin is fed by a current, so the filter sees the diode's 1/gm (about 1 to 3 kohm) in series
with re: the step's time constant is (re + 1/gm) C, where the ac ratio v(ef)/v(icentre) leaves 1/gm out.

Fix: the capacitor is mce, an NMOS capacitor (16 of w=10u l=10u, source, drain and bulk at vss, about
18 pF), whose thin oxide moves 4 % against the resistor at the corners, with the outputs' own gates;
re is rppd w=0.5u l=36u (about 18.6 kohm), sized on the step. The time to 63 % for steps of one code
at 44, 145 and 239 uA and for the whole range up and down: 0.446 to 0.486 us at tt, 0.486 to 0.541
slow, 0.411 to 0.452 fast; within 1/2000 of the end value by 3.16 to 3.99 us (the logic waits 4.1 us).
The range over codes and corners (1.32) leaves little room in the window: a layout whose wiring adds
more than about 1 % of capacitance on ef, or a corner not simulated here, may cross 0.55 us at slow.
