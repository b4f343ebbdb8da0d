# vco layout: the first ptap rails were too narrow for their rows' current

Seen: in the first drawn mirror rows each row's source rail was a 0.5 um Metal1 strip on its ptap,
running to the vss strap at the right edge. The x-family row alone sinks both latch tails and its
diode, about 1.06 mA at tt (more at the fast corner), all of it in the rail near the strap, and the
kit's technology LEF gives Metal1 1 mA/um of average DC current: 0.5 mA for that rail. The first vss
strap (1.2 um of Metal1) took the cell's whole vss current, 2.3 to 2.5 mA at tt, against 1.2 mA.

Cause: the rails and the strap were sized as taps, not as the return path of the tails.

Fix: each rail is 0.8 um of Metal1 on the tap plus 0.5 um of Metal2 beside it through a row of Via1
(1.8 mA together), and the vss strap is 1.5 um of Metal1 and Metal2 joined by Via1 at every rail
(4.5 mA); the vdd strap stops short of it. Electromigration is not one of signoff's checks; these
figures are from the LEF's DCCURRENTDENSITY values only.
