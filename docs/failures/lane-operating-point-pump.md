# lane: the loop started 30 MHz off, from an operating point with the charge pump on

What was seen: the first full lane run at tt (benches/lane.py, 50.5 ns, codes trim 15, centre 30,
coarse low-pass 0.6112 V from the centring search) gave 66 errors in 280 bits: the first three words
after lock were clean, then the loop slipped. The word clock's periods showed the VCO at 4.965 to
4.975 GHz through the whole run, 30 MHz below the 5.000 GHz that the centring search had found for
those codes, beyond what the fine path holds (about +-14 MHz: Kvco 310 MHz/V x 3.3 kohm x the
detector's largest mean current).

Cause: the run's operating point was taken with en = 1. At the operating point the detector's latches
sit balanced, so the XORs' outputs are balanced and the pump's UP and DN pairs are each half on: a net
(1 - k)/2 Icp, about 10 uA, into vctl. Through the lpf and vref's 3 kohm divider it raised vref and
tune's filtered copy of it, vrf, by 28 mV (0.6276 V against 0.6000 V with en = 0). vrf's RC is near
1 us, so it kept that offset through the run, while the coarse low-pass node started at the value found
against vrf = 0.600 V: the coarse path ran 17 mV x 1570 MHz/V, about 27 MHz, slow.

Fix: the bench holds en at 0 for the operating point (the pump off, as during frequency acquisition)
and raises it at 0.1 ns, the logic's handover to the phase detector. With en = 0 the operating point
has vctl = vref = vrf = 0.600 V at tt.

Later: with the start procedure that holds the VCO ring and the data path off balance for the
operating point (beryl/lane/lanedeck.py), the detector's XORs are at rest at DC and the pump is idle, so
the closed-loop run now has en = 1 from the operating point on: at tt and slow vctl = vref at t = 0
(0.6001 / 0.6001 V and 0.5700 / 0.5700 V), and the pump's enable transient (vctl about 20 mV off for
about 10 ns) is gone from the run.
