# lane: no operating point with the first divider reset (buffered pin gates)

What was seen: with the shared 1.25 GHz divider and the first version of div2's reset (the rst level
shifter's node rs squared up by two hv CMOS inverters into the pins' gate rg), benches/lane.py at tt
stopped in its 3 ns open-loop run: "Transient op failed, timestep too small ... trouble with
xlane.xctle.xqc1" after dynamic gmin, true gmin and source stepping had all failed. The lane before the
change converged by dynamic gmin stepping in 1443 iterations.

Bisection (operating point alone, the open-loop deck at tt, one ngspice thread each):

| variant | rstdiv | result |
|---|---|---|
| the lane before this change (old div2, demux14, lane) | none | converges, 1443 iterations |
| new lane, div2 with no reset devices at all | 0 | converges, 1441 |
| new lane, the shifter and inverters but no pins | 0 | converges, 1487 |
| new lane, pins and dummies with their gates tied to vcc | 0 | converges, 1482 |
| new lane, full first reset | 0 or 1 | fails |
| pins on rs with no inverters, or pins without dummies, or pins with their n-well on vcl | 0 | fails |
| full first reset, but demux15's clock from a bench source at vdd/2 | 1 | fails |
| full first reset, xd125 not reset | 1 | converges, 1356 |
| full first reset, both demux14 fed a balanced bench k2 | 1 | converges, 1291 |
| xd125 not reset, both demux14 fed a bench k2 held high | 1 | converges, 1377 |
| all reset, both demux14 fed a bench k2 held low | 1 | fails |
| pins' gates on rs itself (no inverters) | 1 | converges, 870 |

Cause, as far as the table shows it: the solver fails when the pins take hold of xd125's ring along
its gmin-stepping path through an ill-defined gate voltage. In the failing variants the pins' gate is
a weakly driven node (a 60 kohm pull-up, or an inverter output) that the large early gmin steps drag
towards vss, so the pins turn partly on and off as the steps proceed and the second stages of both
demux14, whose clock k2 then changes from balanced to held, go through a sequence of half-switched
latch states that the continuation does not follow. With k2 from a source (held high, or balanced) or
with xd125's ring left alone, the same lane converges; with k2 held low (six of each demux14's ten
second-stage latches in hold) it does not, so the path, and not one final state, is what fails. Not
pinned down further.

Fix: the pins' gates hang on the shifter node rs itself, which the shifter's NMOS holds near vss from
the first gmin step when rst = 1 (its gate is the bench's rstdiv source), so the dividers sit in their
reset state along the whole path. The lane then converges with rstdiv = 1 in 870 iterations at tt.
The release is set by the pull-up's RC alone, so the pull-up went from about 60 kohm to 15 kohm (0.16 mA
while rst = 1, none while rst = 0), and the ring starts about 0.9 ns after rst falls. The slow and fast
lanes' operating point is a separate open item (lane-corner-operating-point.md); whether the reset
helps there was not run.

Still fragile (open): with the fix, the lane's operating point at tt converged in the open-loop deck
and in the closed-loop deck with the coarse low-pass node's .ic at 0.59464 V,
but failed the same way (every stepping method, then "Transient op failed") in a closed-loop deck whose
only DC difference was that .ic at 0.59486 V, 0.2 mV away (it came from an open-loop run in which the
dividers had not started yet, which read the VCO about 0.3 MHz differently). So the tt operating point with the
dividers held sits near the edge of what the solver's continuation reaches, as the slow and fast lanes'
operating point does with or without the reset (lane-corner-operating-point.md). Likely mechanism, not
shown: with every clock of the demultiplexers held, twelve latches of the two demux14 sit fully in hold at
the symmetric (metastable) point of their cross-coupled pairs, each a bifurcation that the gmin and source
continuation must pass; with the dividers' outputs balanced, as before the reset, those latches were
half-clocked. The bench run that proved the lane at tt uses the deck whose operating point converges
(the open-loop run with the dividers released at 0.3 ns gives that coarse voltage).

