# cml_xor: follower sinks over the kit's Vce limit at the fast corner

What was seen: a transient of hogge_pd at the fast corner (vcc 2.625 V, 0 C), with every npn's
Vce and Vbc taken from the node voltages, gave a largest Vce of 1.84 V, on the current sinks of
cml_xor's b followers (the kit's limit is 1.6 V). At tt the same devices sat near 1.65 V.

Cause: each sink's collector was the followed b node itself, vcc - 0.15 +- 0.15 - Vbe, up to
about 1.8 V at the fast corner, with its emitter on vss.

Fix: an rppd of about 3 kohm (w=0.5 u l=5.6 u) in series with each sink's collector drops
0.33 V at 0.11 mA (0.39 V at the fast corner's current); in series with a current source it
does not load the followed node. Largest Vce after the fix: 1.47 V at the fast corner.
