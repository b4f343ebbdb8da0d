# cp: error amplifier out of range at the fast corner, vctl = 0.3 V

What was seen: with five-device NMOS- and PMOS-input OTAs in parallel as error amplifiers,
benches/cp.sp at the fast corner gave a worst mismatch of 10 % and an idle current of 1.8 uA,
all at vctl = 0.3 V; the replica node r sat at 0.40 V instead of 0.30 V at code 0.

Cause: at the fast corner and code 0, MP0's gate must sit near 0.83 V. At an input common mode
of 0.3 V only the PMOS-input OTA works, and its output (the drain of an input device) cannot
rise above its tail node, vctl + |Vgs|, about 0.75 V. At 0.9 V the NMOS-input OTA has the
mirror problem: its output cannot fall below its tail node plus a Vdsat (about 0.55 V), near
what the slow corner needs at code 3.

Fix: symmetrical (three-mirror) OTAs (cp_ea), in which every input drain goes into a mirror,
so the output swings nearly rail to rail whatever the input common mode.
