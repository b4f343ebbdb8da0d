# logic bench: the model saw refoff rise before rstref on the same clock edge

What was seen: the first run of the logic bench's cold start with the reference loop's power controller
(rtl/beryl_refpwr.sv, issue 25) crashed at the handover (333.68 us at tt, stated set): the model raised
"div40 out of reset (rstref 0) with its rail off (refoff 1)", although the RTL drives refoff and rstref
from flops on the same edge, both rising together.

Cause: the bench, not the design. The single lane's pin watcher (beryl.logic.logiccases, Rig._watch_pins)
woke on the first ValueChange of any lane pin and read every pin at once, in the same time step but
before the other flop's new value had been applied (cocotb sees the two nonblocking updates in separate
delta cycles). The model then saw refoff = 1 with rstref still 0, which its rule (a divider whose rail is
cut while it counts is a logic bug) refuses.

Fix: the watcher waits for ReadOnly after the change, so that every pin changed on that edge has settled
before the model reads them (the same in the two-lane slice's watcher of sel, refoff, rstref and grant).
Every logic bench case then ran as before (17 cases and the four two-lane cases on the stated sets, 0
failures, 2026-12-23). The model's rule stays: a logic that lets rstref fall before the rail is up, or cuts
the rail with the divider out of reset, fails its case.
