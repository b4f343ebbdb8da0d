# tune: sinks and the coarse pair at the edge of saturation at the slow corner

Seen: with the sinks and the reference diode moved from weak inversion (2/2 u units) to W/L 5.3
(16 units of 2/6 u, vgt near 0.25 V at slow), the fine vref-side sink sat 9 mV over PSP's vdsat at
slow with vctl = vref and 5 mV under it at vctl - vref = -0.3 V; the coarse vref-side sinks (61 uA
through a coarse pair of 8 units of 5/0.5 u) were 14 mV under it at vctl = vref (scratch operating
points, vds - vdsat from PSP's vsat, tune alone with the VCO's pin diodes as its loads). A sink in
triode makes its tail current follow its drain (vref - vgs of the pair device), so the DC currents
and M move with the corner.

Cause: at slow (vdd 1.14 V, vref 0.57 V, 100 C) the pairs' vref-side sources sit near 0.24 V, and a
sink at vgt 0.25 V needs about as much; the coarse core, at 1.5 times the fine current through the
same 8 units, sits lower still.

Fix: the sink unit w=6 u l=8 u, 16 units for a fine sink (W/L 12, vgt 0.16 V at slow), and the
coarse pair at 12 units (the fine pair's current density): at slow the fine vref-side sink keeps 42
to 77 mV and the coarse one 32 to 94 mV over vdsat over vctl - vref = -0.3 .. +0.3 V. The vctl-side
sinks still leave saturation at vctl - vref = -0.3 V (their noise goes to vdd through the input
device, not to the pins), which is where the fine and coarse slopes compress to 73 % and 71 % at
slow (tune bench).
