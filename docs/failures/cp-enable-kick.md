# cp: vctl kicked by 82 mV when en rises

What was seen: in a 60 ns transient with the lpf as load, inputs idle, en stepping from 0 to 1,
vctl fell from 0.600 to 0.518 V and took about 15 ns to recover (0.18 pC). In an earlier cut
with en = 0 the dummy's PMOS diode also leaked 0.4 uA into vctl through the pairs' switches.

Cause: en switched the output tails' gate lines (pass devices from nref) and MP0's gate (a
transmission gate from pg, pulled to vdd while off). At the rising edge the lines' gate
capacitance shared charge with nref (nref fell from 0.45 to 0.38 V) and MP0's gate with pg,
so the replica loop and the tails lost their bias for the 26 ns time constant of RREF with
nref's capacitance.

Fix: every tail unit has its own series NMOS under its source (gate en for pairs A and B, vdd
for the rest, the same degeneration on all); MP0 and MPR have identical series PMOS (gate enb
for MP0). The gate lines no longer move with en. A bleed of Icp into the dummy node while
en = 0 keeps MPDR's current the same in both states. With the loop node's 3 x 3 um
capacitor (benches/cp.sp at tt, 2026-12-25) the charge is 17.7 fC: a dip of 79 mV for under 0.2 ns, over
10 mV for 4.3 ns; its time integral on vctl, Q R = 59 pV s, is the same on any capacitor and moves the
recovered clock by about 0.05 UI through the fine Kvco (414 MHz/V at tt). What is left is nref's dip through the tail units' gate-source capacitance when their
sources fall.
