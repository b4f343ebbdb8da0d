# div2: a reset pin too weak to hold, and pins on one side only

What was seen (div2 with a reset added, 5 GHz clock running, rst = 1 for the first 2 ns; scratch decks at
tt and slow, then the div2 bench):
1. With 10 um hv PMOS pins from vcl across each latch's qp load, op - on swung from -0.16 V to +0.36 V
   during the reset: the ring kept dividing.
2. With 30 um pins on the qp side only, the reset held, but the bench's edge_spread_ps went from 0.01 ps
   to 3.9 ps and fmax_ghz fell from 30 to 10 at tt: the 20 GHz step still divided (16 output crossings
   for 32 input) but its frequency estimate, which spans an odd number of half periods, came out 0.7 %
   high and failed the 0.5 % test.

Cause: 1. A latch in hold with its qp pinned through a resistance comparable to its load (10 um: about
0.7 kohm) keeps a second stable state with qp low (-I x Rpin, about -0.15 V): the pin must be strong
enough, I x Rpin well under the swing, that the cross-coupled pair always regenerates to qp high. At the
slow corner the held op - on was 0.165 V with 30 um, 0.155 V with 24 um, 0.13 V with 20 um and 0.07 V
with 16 um, where xl1 no longer regenerated to high within a half period.
2. Each pin's drain (about 8 fF) loaded only the qp side of its latch, so the output's rising and falling
crossings moved apart (duty cycle), which the frequency estimate read as an error.

Fix: 24 um pins (1.5 times the width where the slow corner fails) and a matched dummy, the same device
with its gate at vcc, on each latch's qn side. edge_spread_ps is 0.3 ps and fmax_ghz 25 / 20 / 30 at
tt / slow / fast (30 / 20 / 40 before the reset), against the 5 GHz the lane needs.
