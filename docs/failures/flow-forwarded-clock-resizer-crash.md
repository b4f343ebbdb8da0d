# flow: the forwarded word clock stops global placement (OpenSTA assertion)

**Seen.** With `create_generated_clock -name clk125w -source [get_ports clk250] -divide_by 2
[get_ports q80_valid]` in flow/beryl_logic.sdc, the stock flow's timing-driven global placement
(3_3_place_gp) aborted on signal 6: `Assertion '__n < this->size()' failed` in
`sta::RequiredCmp::requiredsSave`, after `[WARNING RSZ-2006] failed to trace timing path for load
q80_valid when buffering output163/X`. It recurred on every rerun (12 s to the crash). A stand-alone
openroad session (both corners, the 3_2_place_iop database) reproduced it whenever `remove_buffers`
and `buffer_ports` ran before `global_placement -timing_driven`, also with the generated clock
created only after the port buffers; without them, or without the generated clock, it placed cleanly.

**Cause.** q80_valid's net is both data (the PRBS checker's valid) and the source of a generated
clock on the port; the resizer's buffering of the port buffer's net can't trace the clock path and
leaves the timer's arrays short (the signoff help's closing page, every-kit traps: repair_timing
can crash where a clock is the data).

**Fix.** The generated clock, and q80's budget against it, are created only in the bench's
timing-only sessions (`::beryl_sta_only`, one corner loaded, no netlist change); in the flow, q80
and q80_valid carry a plain budget against clk250 that keeps both paths short. The window between
q80 and q80_valid at the pins is judged in the bench's slow and fast timing runs.
