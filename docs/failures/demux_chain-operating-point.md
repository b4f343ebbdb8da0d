# demux_chain bench: no operating point for the whole chain

Seen (demux_chain bench at tt, first version): "Transient op failed, timestep too small" after
dynamic gmin, true gmin and source stepping had all failed, with or without the .ic lines, and with
itl1=400, gminsteps=40, srcsteps=40 or rshunt=1e10. Parts converged on their own: div2 + cml2cmos +
demux15 (5 s), and demux14 + five cml2cmos + div2 (8 s); the demux14, cml2cmos and demux15 benches needed gmin stepping too.
`tran ... uic` aborted.

Cause (not pinned down further): demux15's 797 TSPC devices leave many nodes with no DC path while
their clock or data holds them off (the flops' dynamic nodes), which makes the Jacobian nearly
singular; with the CML chain's 160 npn in the same matrix the stepping schedules no longer reach a
solution.

Fix in the bench: demux15 runs from its own bench supply vdd15, held at 0 for 0.2 ns and ramped to
vdd by 0.7 ns, so at t = 0 its nodes all sit at 0. Its divider then starts in a state of its own
(it is self-starting), so the bench searches the word phase (the base bit) instead of fixing it with
.ic. The lane deck, which holds the same blocks, may need the same: a ramped vdd for the CMOS
demultiplexer, or a start from a saved operating point.
