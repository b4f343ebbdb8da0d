# ckhalf: no operating point at full rate with a second level shifter on ngate

Seen: the first ckhalf (benches/ckhalf.sp at tt, half = 0, with the lane's loads on oi and oq) had no
operating point: dynamic and true gmin stepping and source stepping failed, then "Transient op failed,
timestep too small", with "The temperature limiting function received NaN" from the HBT models and
rppd warnings of voltages beyond vmax in the loads' div2. With half = 1 the same deck converged, and
with half = 0 it converged with its loads left out.

Cause: that version switched pair A's tail reference from vcc through an sg13_hv_pmos whose gate, hvh,
was the output of a second one-device shifter (an sg13_hv_nmos with its gate on ngate, against an
rhigh pull-up of about 120 kohm). At half = 0 the chain is two high-impedance nodes in series (ngate
held at vcc only by its 120 kohm pull-up against the rail switch's 1.6 pF gate, then hvh through
another 120 kohm), and gmin stepping on those nodes swung every tail in the block. Replacing hvh by a
fixed source (a bench experiment only) made the deck converge; so did leaving the block's loads out
(it converged by luck).

Fix: no second shifter. Pair A's reference is fed from vcc directly, and an sg13_hv_nmos (4 um x
0.45 um) with its gate on the CMOS `half` pulls that reference's base node to vss at half = 1 (the
reference's 0.1 mA then flows into it: the half mode pays it, the full rate does not). The bench
converges in both modes at tt, slow and fast. (The bench's sine clocks also start a quarter period
off their crossings, 45 degrees, so that every clock pair is switched at the operating point, as the
lane's start holds the VCO off balance.)
