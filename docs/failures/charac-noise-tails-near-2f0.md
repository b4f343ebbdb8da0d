# charac: the ring's tails, 2qI in a transient against their measured noise as quasi-static FM

What was seen: the model bench's ring transient used to inject a white 2qI current into each of the
VCO's four tail nets (a shot-noise guess for the cascoded mirrors) and read the ring's period jitter.
beryl/vconoise.py now measures each tail's frequency gain at the lock point and the tails' own noise
(.noise of the VCO with its pins fed by ideal currents, a probe in each cascode's collector lead). At tt
(`signoff sim signoff/lane.toml model --corner tt`, vco and tune extracted, 2026-12-20):

- each tail moves the ring by about 8.6 MHz/uA (tia +8.65, tla -8.72, tib +8.47, tlb -8.63 MHz/uA from
  -+5 uA): the input and latch tails pull opposite ways, as the fine and coarse currents' split
  between them is what tunes the ring (the fine pin's gain from these and the fine mirror's 14/8 and
  10/8 ratios is -8.97 MHz/uA, against -8.31 measured at the pin);
- the tails' noise as quasi-static FM is 9.1e4 Hz^2/Hz at 10 MHz (9.5e7 at 1 kHz, flicker), 2.2 times
  what 2qI in each tail would give through the same gains (4.2e4): the references x and y (rppd into
  diodes, mirrored up to 22:6 into the tails) give 72 % of it at 10 MHz, the VCO's own pin mirrors 15 %,
  the tail mirrors 12 %, the cascodes under 1 % (a cascode fed by a current source passes its emitter
  current: its own collector shot noise is not in the tail current);
- the tails' jitter at the sampler is 0.0499 UI (references 0.0425, pin mirrors 0.0190, tail mirrors
  0.0177, cascodes 0.0015), the output nodes' 0.0577 and the pins' 0.0387: rj 0.0861 UI against 0.0855
  with the 2qI transient, margin -0.342 against -0.337 UI, L(1 MHz) -66.9 against -67.9 dBc/Hz.

That the two readings land close is partly chance, and partly a second effect the quasi-static reading
leaves out. Scratch runs at tt with the same decks (beryl.vcosearch's lock deck, extracted VCO):

1. A 5 uA sinusoid into tia at 100, 400 and 1000 MHz: FM of 8.55, 8.55 and 8.01 MHz/uA. The gain is
   quasi-static over the span the budget integrates.
2. The old transient with the four 2qI tail sources alone (x5, 109 periods): 608 fs rms period jitter,
   where the same white currents through the quasi-static gains give 410 fs. The ring turns tail noise
   near 2 f0 into phase noise as well: a 5 uA tone at 2 f0 + 400 MHz into tia gave 7.8 MHz/uA of FM at
   about 400 MHz (near the quasi-static 8.55), one at f0 + 400 MHz 0.83 MHz/uA. So white tail noise
   counts about 1.2 to 1.6 times more than its quasi-static part, from the sidebands of 2 f0.
3. The tails' .noise at the DC operating point run on to 30 GHz: their current noise weighted by the
   gains is 2.9e4 Hz^2/Hz at 10 GHz, 0.31 of the level at 10 MHz (the references' noise is filtered by
   their gate capacitance; the cascodes' share rises to 64 % at 12.6 GHz). The model bench's log gives
   this reading at every corner: 0.31 / 0.45 / 0.25 of the 10 MHz level at tt / slow / fast.

Cause: the 2qI guess put the wrong noise in (too little at low frequency, where the references
dominate, and a white level that also converted near 2 f0); the quasi-static reading takes the right
noise but not its conversion near 2 f0.

Fix: the budget takes the tails' measured spectrum as quasi-static FM (the brief's method; every tail's
gain and the split by device group are printed), and the transient keeps the output nodes alone. The
part near 2 f0 is left out and stated: the model bench's log prints the tails' weighted noise near 2 f0
at each corner. From item 3 with item 2's conversion, it would add about 2 x 0.8 x 2.9e4 = 4.7e4 Hz^2/Hz
of white FM at tt, about half the tails' white level: the tails' jitter would go from 0.050 to about
0.058 UI and rj from 0.086 to about 0.091 UI (an estimate from these scratch runs, not a bench figure).
A redesign that quiets the references (filtered gates) leaves this part, the tail mirrors' and cascodes'
noise near 2 f0, as the tails' floor; measuring it needs a transient with tail sources sized from the
tails' .noise near 2 f0, less their quasi-static part.
