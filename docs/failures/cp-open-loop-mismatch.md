# cp: UP/DN mismatch of 22 % over vctl with open-loop sources

What was seen: benches/cp.sp (tt) on the first cut (MP0 mirrored from a PMOS diode fed by the
replica pairs, the dummy node held by a plain PMOS diode near 0.6 V): the idle current ran from
+7 uA at vctl = 0.3 V to -10 uA at 0.9 V at code 3, and the worst UP/DN mismatch was 22 %
(18 % at code 1).

Cause: the absolute UP and DN currents differ by twice the idle current, and the idle current is
MP0 less pair A's sink. MP0's current falls as vctl rises (channel-length modulation, Vds from
0.9 to 0.3 V), pair A's sink rises with vctl (its short switch's drain moves the tail node), and
the off-side leakage of each pair (about 3 % of Icp at code 3) depends on its drain voltage,
vctl on one side and a fixed dummy voltage on the other. Wider or longer PMOS and switches moved
it by under a third.

Fix: a replica loop (error amplifier EA1 holds the replica drain r at v(vctl), so MPR and MP0
see the same drain voltage and the replica switches see pair A's) and a dummy loop (EA2 holds
dum at v(vctl) through a PMOS source). Worst mismatch over codes and vctl 0.3 to 0.9 V:
0.8 % tt, 1.5 % slow, 0.9 % fast; idle under 0.6 uA.
