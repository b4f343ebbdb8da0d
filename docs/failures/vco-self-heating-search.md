# vco: the larger ring's self-heating after the operating point, and the vco bench's search check

What was seen: the ring at about 7.7 times the previous stage current (xschem/vco.sch), first with each
pair device as m=2 units of npn13G2 Nx=1, on the schematic with estimated wire loads (the vco bench's
decks, beryl.charac.vcosearch, run on a scratch netlist, 2026-12-20): at fast the bench stopped with "ngspice's
search measures [..., 4998310000.0, ...] disagree with beryl.measure.freq's [..., 5000063022.5, ...]": one trial
of the centring search read 1.75 MHz below 5 GHz by ngspice's measure (five periods after 0.8 ns) and
just above it by beryl.measure.freq (the mean period from 0.8 to 2.8 ns). A 10 ns run at the tt lock point
showed the period falling from 200.43 to 199.77 ps (0.3 %) and Q's lag behind I rising from 84.9 to 87.7
degrees, still moving at the end.

Cause: self-heating (the kit's npn13G2 has a thermal node, about 11 K/mW and 0.43 pF a unit, a time
constant near 5 ns). The operating point holds stage A off balance (the bench's .ic on ip and in), one
side of each pair carrying the whole tail and stage B balanced; oscillating, every device carries half
on average, so the junction temperatures settle over several thermal time constants, and the
frequency with them. At m=2 a unit carries about four times the previous ring's current (0.87 against
0.22 mA on average), so the temperature step is several times larger. With self-heating off (selft=0 on the ring's devices, a
scratch check only) the periods stayed within 0.05 ps and the lag was 90.0 degrees from the start.

Fix: the pairs as m=3 units (a unit 1.15 mA at the peak, 0.58 mA mean, 2.6 times the previous ring's), the output capacitors reduced
to keep 5 GHz at the same codes. The drift over 10 ns at tt fell to 0.30 ps (200.27 to 199.97 ps);
the previous ring's is 0.07 ps (schematic with 9 fF a side, the same run). The difference between the
bench's two readings of each search trial (signoff sim of the vco bench with --schematic, estimated
wire loads, 2026-12-20): +0.4 to +0.6 MHz at tt, +0.1 to +0.2 slow, +0.9 to +1.1 fast (the previous
ring +0.04 to +0.34 at tt). The search passes at all three corners now, but a trial that lands within
that band of 5 GHz still stops the bench; this is the bench's check comparing two windows, and its
chance grows as the DAC's step shrinks (a 9-bit DAC's step near 8 MHz at fast): not fixed here, left
to the bench (beryl.charac.vcosearch).

Seen in the lane too (`signoff sim signoff/lane.toml lane --corner tt`, vco and tune extracted,
2026-12-20): 0 errors in 320 bits, but the data's phase at the detector moved from 0.51 to 0.75 UI
after pdi's crossing over 2.5 to 37.5 ns and vctl - vref from -12.5 to -20.6 mV, still moving at the
end: the loop is still pulling in over the compared window. The ring's start-up drift (about 0.15 %
of frequency over the first 10 ns, which the lane's open-loop runs measure early) is a likely part of
it; that was not isolated.
