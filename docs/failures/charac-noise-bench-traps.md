# charac: traps met in the VCO noise bench

1. The pins' gains first came from operating points with a bench current of -+20 uA into vctl, on the
   lane's loop node (pump, lpf, bias). tune's fine gain read 27 uA/V against 41 uA/V in benches/tune.sp.
   Cause: the current returns through the lpf's resistor into vref, whose source is bias's divider
   (3 kohm Thevenin), so vref moved by 60 mV with it, and tune's fine core answers that common-mode move
   at about +15 uA/V against its -41 uA/V differential gain. The VCO bench measured kvco_fine with vctl
   held at vref + dv by a floating source, vref carrying no current. Fix: the gains deck holds vctl the
   VCO bench's way (vctl = vref -+ 50 mV from a floating source), so that Hz/A = kvco / g is taken in
   one arrangement. The common-mode response itself is a loop effect the model leaves out (see the
   report's open items: the pump's current moves vref in the lane too).
2. `noise v(nf) vddv ...` aborted with "Noise input source vddv has no AC value" and "no such plot named
   noise1". Fix: a bench source with `ac 1` on a node of its own (vnin) is the nominal input; only the
   output noise is used.
3. An operating point in beryl.charac.vcosearch's deck printed `2*v(vccv) - v(ip) - v(in)` as an invalid RHS:
   the deck's .save keeps only the VCO's outputs, so v(vccv) is no vector there. Fix: the supply's value
   is written into the expression as a number.
