# clkbuf layout: the vcc spine beside the tail trunk put 2.8 fF on each tail node

Seen: after the vcc spine moved to the west edge (Metal4 and Metal5, x 0-1.9), the extraction gave ti and
tq 5.6 fF each, 2.8 fF of it to vcc; before the move they had carried 4.4 fF, 0.2 fF to vcc.

Cause: each half's tail trunk (the tail's collector to both pair emitters) was a Metal4 vertical at
x 2.25-2.75, 15.5 um long, 0.35 um from the spine's Metal4 edge over its whole length: same-layer
sidewall coupling.

Fix: the tail trunks on Metal3 (nothing else crosses their 15.5 um on that layer: the vcc bars to the
followers keep to the pairs' outer sides) and the spine 1.6 um wide (6.4 mA in Metal4 and Metal5 for the
cell's 4.3 mA): ti and tq 3.9 fF, 0.74 fF of it to vcc.
