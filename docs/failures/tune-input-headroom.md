# tune: input pair headroom over vctl = 0.3 to 0.9 V at vdd = 1.14 V

Seen: a PMOS input pair cannot take vctl up to 0.9 V (its sources would sit near 1.35 V, above the
slow corner's 1.14 V supply); an NMOS two-tail degenerated pair with its output taken from the
vctl-side device, through a PMOS diode, went into triode near vctl = 0.9 V (drain near vdd - 0.5 V,
source near 0.6 V), compressing the top of the tuning curve. At the bottom (vctl = 0.27 V at the
slow corner, vref = 0.57 V) the vctl-side source falls near 0.07 V and its sink leaves saturation:
the fine and coarse slopes over vref - 0.3 .. - 0.2 V fell to 76 % of their value at vref (slow).

Cause: 1.14 V leaves no room for one pair type over a 0.6 V input range.

Fix: NMOS two-tail degenerated pairs whose vctl-side drain goes to vdd (always saturated), the
output taken from the vref-side device, whose gate, source and drain stay put: its current falls
as vctl rises, and the VCO takes ifine and icoarse into its latch tails, so the frequency still
rises with vctl. The coarse pair's devices are four times wider than the fine pair's (its gate is
behind the low-pass, so the gate capacitance costs nothing on vctl), which lifts its sources by
about 50 mV at the bottom of the range. The remaining compression at vctl = vref - 0.3 V is
reported by the tune bench (tune_gfine_lo_pct, tune_gcoarse_lo_pct).
