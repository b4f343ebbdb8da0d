# div2 bench: the off state drew 57 uA with .ic on the latches

Seen: with half = 0 and the clock running, the DUT's vcc current averaged 57 uA over 1..2 ns and
its output moved 34 mV, where the operating point gave 40 pA and a static output.

Cause: the deck set `.ic` on xa.xl1.qp/qn and xa.xl2.qp/qn (vcc and vcc - 0.3 V) for the dividing
run, and ngspice applies .ic to every transient of the deck. In the off run the forced latch
outputs charged the switched rail vcl through the latches' loads; the switch's 1.6 pF gate, pulled
up through 100 kohm, followed the rail down by Cgd coupling and took about 170 ns to recover, so
the switch conducted during the whole short run.

Fix: the DUT (the instance that is switched off) starts from its balanced operating point with no
.ic (its clock pulls it into a state within the first period); the second divider (xb), which
stays on, keeps the .ic and so checks the start state that div2's header gives. The off state now
draws about 1 nA at tt and its output moves under 3 mV (11 mV at the fast corner, clock
feed-through of the unbiased junctions).
