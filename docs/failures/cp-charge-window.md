# cp: charge per pulse under-read by 10 % through the bench ammeter

What was seen: integrating the pump's current (a 0 V source between the pump and the lpf) over
eight whole periods of a pulse train gave a charge ratio near 0.84 to 0.90 at tt.

Cause: vctl rises through the train, and the charge on the pump's own output capacitance
(about 0.1 pF: MP0's drain, the switches, the error amplifiers' inputs) never passes the
ammeter. At the window's end that charge is still on the node, although the loop sees it (it
leaves through the lpf's resistor like the rest).

Fix: the window starts before the first pulse and ends 8 ns after the last, when vctl has
settled back to its start (six lpf time constants); the charge of all ten pulses, less the idle
current over the window, is divided by ten.
