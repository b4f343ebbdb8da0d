# cml2cmos: the level-shifted common mode sat too low and the follower's falling edge was slow

Seen (scratch runs at tt): with a replica of vcc, one Vbe and the shift resistor only, the shifted
nodes sat near 0.51 V instead of the NMOS Vgs (about 0.72 V); the third stage's tail node was at 30 to
60 mV (its tail in triode) and the delay was 366 ps. With 20 uA in each follower and a bypass
capacitor, the shifted node's falling edge took about 300 ps.

Cause: the first stage's outputs sit on average 0.3 V below vcc (half of I x R), which the replica did
not copy; and on a falling edge the follower turns off, so the node (its emitter, the bypass
capacitor's plate, the next gate, about 15 fF) falls only at the sink current over its capacitance.

Fix: an rppd (xra, 13.5 kohm at the replica's 20 uA) in the replica copies the mean load drop, so the
shifted common mode is Vgs of the replica diode; the followers run 40 uA (2:1 mirror from a 20 uA
replica), with a 3 um x 3 um cap_cmim across each shift resistor for the edge.
