# vco bench: fine Kvco read about 12 % high through vref

Seen: the vco bench gave a coarse-to-fine ratio of 4.05 at every corner, while the tune bench gave
M = 4.75 for the same block; the fine Kvco (vctl = vref -+ 50 mV, coarse node held) read 337 MHz/V
at tt.

Cause: each short transient starts from an operating point with vctl = vref + dv and the coarse
node forced by .ic. In that operating point the low-pass resistor (157 kohm) carries dv / R from
vctl, and the bench's vctl source takes it from vref, whose source is the bias block (about
3 kohm Thevenin). vref moved by about 1 mV per 50 mV of dv, and the coarse pair, then referred to
vref directly, saw that as a coarse-path input: 4.75 x 2 % added about 10 % to the fine reading.
A first fix with one floating capacitor between vlp and a filtered vref copy did not cure it: the
same operating point froze the vref shift into that copy.

Fix: tune's coarse pair now compares vlp with vrf, a copy of vref through its own rppd and
cap_cmim low-pass (the same RC as vlp), so a fast move of vref reaches both inputs of the coarse
pair alike; and the bench holds vrf by .ic at the vref of its first operating point (dv = 0,
no resistor current). The ratio then reads near the tune bench's M.
