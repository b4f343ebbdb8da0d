# refsel: a deselected lane's clock input was another load (its pair's tail turned off)

What was seen: the first cut of refsel, the two-lane slice's selection into the shared div40, was
ckhalf's selection (two npn pairs into one cascode pair and the loads, the deselected pair's tail
turned off by an sg13_hv_nmos on its reference). On its block deck at tt (benches/refsel.sp,
2026-12-21), each input's 5 GHz current with its lane deselected was 0.477 of that with it selected,
and a deselected lane's clock reached yp - yn at -36.7 dB under the selected one's swing.

Cause: a pair whose tail is off presents only its bases' junction capacitance; with its tail on, the
diffusion charge of the conducting side adds to it. So each time the selection moves, the lane that
carries data (its clock leaving the shared loop) sees its clkbuf's Q output load halve, a step on a
node that its VCO drives through clkbuf. The off pair's bases also couple its clock through the
emitters into the shared collectors.

Fix: both pairs carry their tails all the time, and each pair's collectors go into a pass / dump pair of
common-base npn that steers its current into the shared loads or into vcc, from two base nodes at 0.9
vcc, one of them pulled 0.35 V lower by its switch. A pair's collectors then sit one Vbe under the higher
base either way. On the same deck: the current ratio 1.004 / 1.002 / 1.005 (tt / slow / fast), the
deselected lane's clock at -61.1 / -56.5 / -62.8 dB, at 0.43 mA more from vcc (the dumped tail).
The loads went from cml_latch's rppd l=2.5 u (yp 0.43 V peak to peak: div40 loads the followers less
than clkbuf's fanout) to l=1.8 u (0.32 V, clkbuf's ckq swing).
