# sa_comp: NAND latch on the StrongARM nodes held its last decision

**Seen.** The first sa_comp, with its NAND2 SR latch driven straight from the StrongARM's latch nodes
ln and lp, decided lp low at every clock for a +-5 mV input that changed sign every period (tt, no
mismatch): outn stayed high from the first decision on.

**Cause.** The NAND that was about to switch loads its input node through its gate-drain (Miller)
capacitance, and which NAND that is depends on the state the latch holds: the node on the side that
decided last time is pulled back up as its NAND's output rises, so the latch favours repeating its
last decision by more than 5 mV.

**Fix.** An inverter on each of ln and lp (nmos 0.5/0.13, pmos 1/0.13) and a NOR2 SR latch behind them.
Both inverter outputs are low during the reset phase whatever the latch holds, so the StrongARM sees
the same load on both nodes at every decision. The sa_comp bench's triangle input now shows the
decision flipping within one ramp step (0.4 mV) of zero in both directions (sa_hyst_mv = 0.35 mV at tt,
about the step).
