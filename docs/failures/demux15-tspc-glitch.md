# demux15: TSPC output glitches crossed vdd/2

Seen (scratch run at tt): divider and q-driving flops with a 1 um output stage showed pulses of about
60 ps that crossed vdd/2 right after each clock edge on outputs that should have stayed high.

Cause: the TSPC flop's third stage opens (its clocked NMOS turns on) while its second stage is still
discharging the precharged node y; for those tens of picoseconds both NMOS of the output stage
conduct and pull a high output down. A strong output NMOS against a slow second stage makes the dip
deep.

Fix: the second stage's NMOS went from 0.5 um to 0.8 um (y falls faster), the divider flops keep a
0.5 um output stage, and the load flops that drive q ports directly have a 1 um PMOS over 0.4 um
NMOS. In a 12 ns scratch run at tt after the change, div_qa, div_qb, div_qc, q_0, q_8 and q_32
crossed vdd/2 only on real changes (other nodes were not looked at); the demux15 bench's setup and
hold figures count every crossing of every q, so a glitch late enough to matter would show there.
