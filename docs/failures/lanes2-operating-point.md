# lanes2: two whole lanes have no operating point in ngspice

What was seen (2026-12-22, tt, the drawn cells as extracted, scratch runs in /work/runs/l2dev): the
two-lane slice's first open-loop deck (circuits/lanes2.spice: two lanerx, refsel, div40, PFD; each lane
started as the single lane is, beryl/lanedeck.py's items 1 to 9) stopped before its first time point:
direct Newton met a singular matrix, dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed ("Transient op failed, timestep too small", at lane a's CTLE cascode
xs.xa.xctle.x30), after about 15 minutes. The single lane's deck at the same corner and codes reaches its
operating point in 16 s (its direct Newton fails as well; dynamic gmin stepping completes).

The two lanes are the same circuit with the same start, coupled only through the ideal supplies and
refsel's inputs. Scratch decks of 20 ps, each the operating point alone:
- the slice without its shared loop (ckr left out), with refsel but no div40, and two lanes each with its
  own div40 and PFD: dynamic gmin stepping failed in each;
- two copies of the single lane's own, converging deck (a subcircuit of its whole bench, instantiated
  twice): dynamic gmin stepping failed. So it is two lanes in one deck, not the slice's shared loop.

Found on the way, and mended: splitting the lane into lanerx left the start's .ic on the dividers' rail
vsw_k at a node that no longer existed (the rail leaves lanerx through its port), which ngspice ignores
with a warning. beryl.lanedeck.rail_nodes now names the rail at the level above (xlane.vsw_k, as before
the split); the single lane's deck text is the same as before the split again, and the lane bench at tt
gave the same figures with and without that hold.

Attempts (each on the slice's deck, 20 ps of transient after the operating point; none changes a circuit):
1. One lane's operating point as the first guess. The single lane's deck at the same codes, its
   operating point written with every node (`write all`, 2 700 nodes of lanerx), given to each lane of the
   slice as .nodeset: "The temperature limiting function received NaN" (an HBT's self-heating node) in
   the first iterations, then dynamic gmin stepping, not converged in 9 minutes. The same values as .ic
   (every node held for the operating point): no result in 5 minutes. With `uic` from them: ngspice
   does not take an .ic on a device's internal node (the OSDI resistors' and MOS devices', #-named), and
   the first time point failed at the CTLE's cascode HBT.
2. A start without the operating point of the whole, on: from zero supplies (vcc and vdd ramped over 1 or
   2 ns): the operating point at zero converges and the ramp runs (3 ns in 90 s), but the slow nodes are
   far from their places after it (the VCO's tail filter xvco.rf 0.004 V for 0.57 V, the centring DAC's
   filter, vref and vcm about 50 ns behind their 20 pF, the bench's 10 nF AC coupling 0.5 us behind the
   termination) and the ring did not oscillate; holding those by .ic works for the VCO's and DAC's
   filters but not for vcm (its 1.14 V forward-biases the pads' ESD diodes to a vcc at 0); vdd alone
   ramped, or vcc from 1.3 V or 1.7 V: dynamic gmin stepping failed. From idle (both lanes idle through
   the operating point): it converges (70 s), but with each VCO's tail current off and no rail switch
   turning on after idle fell.
3. ngspice's options on the slice's own start: itl1 = 400; itl1 = itl2 = 500; gminsteps = 30 with
   srcsteps = 30; gmin = 1e-10 with itl2 = 200; the Sparse solver (with and without itl1 = itl2 = 300);
   rshunt = 1e9: no operating point. The relaxed set of the kit's issue threads (reltol 4e-3, vntol 1e-5,
   abstol 1e-11, rshunt 1e11): the operating point converges (dynamic gmin stepping), but the first time
   point fails ("Timestep too small; initial timepoint", lane a's clkbuf input HBT xqpi1); the same with
   rshunt = 1e11 alone, and with itl4 = 50 or 200, bypass = 0, reltol = 1e-4, the trapezoidal rule,
   a 0.1 ps first step, sel = 0, or the VCO's start-up hold at half and a quarter of its current (the
   trouble moved to a ckhalf latch). The operating points of the two lanes agree to under 20 mV on every
   node. With rshunt = 1e11 and without the holds on the switched rails (the single lane's item 9): the
   operating point converges and 20 ps of transient run, and the open-loop deck's 3 ns ran in 146 s; but
   that operating point is false: each lane's vref, the midpoint of two equal rppd from vdd, sat at
   0.130 V for 0.600, vdd delivered 49 uA and vcc 21 mA for the two lanes (the single lane's operating
   point at the same codes: 3.6 mA and 57 mA), and the VCO held no tail current (vip = vin = vcc once the
   start-up hold let go). The likeliest reason, not checked in ngspice's source: rshunt puts its
   conductance on every unknown of the matrix, and the kit's resistors (r3_cmc, OSDI) carry unknowns of
   their own that are branch currents (the #flow nodes), where it is no shunt but a wrong equation. So
   rshunt is not used, and the operating points found with it (the relaxed set above too) are not taken
   as the slice's.

Cause: not found. Two copies of the single lane's converging deck fail where one converges, so the
search's difficulty is the whole lane's, which ngspice meets one lane at a time only by gmin stepping
(docs/failures/lane-mismatch-operating-point.md records the same search failing under mismatch); a
deck of two lanes is past what gmin stepping reaches here.

State: the slice's deck is kept as the single lane's start on each receiver (beryl/lanes2deck.py, the
first attempt's deck); it fails at the first open-loop run's operating point, and the bench prints the
logic's figures, then fails. The transistor rows (lanes2_prbs_errors, lanes2_prbs_bits, lanes2_energy)
stay on signoff/pending with this record. What the sharing saves is given from the block decks and the
netlists' device areas (README, "The two-lane slice").
