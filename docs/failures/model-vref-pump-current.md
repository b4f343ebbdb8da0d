# model: the pump's current returns through vref, which the loop model does not hold

What was seen: the lane's loop node is the lpf's resistor from vctl to vref, and vref comes from bias's
divider (3 kohm Thevenin at DC, 0.73 kohm at 10 MHz, 0.05 kohm at 100 MHz). An AC run at tt (pump idle,
lpf, tune with the VCO's pins, centre_dac; AC current into vctl) gives, with vref from bias against vref
from an ideal source, the fine pin current 0.67 times as large at DC to 300 kHz, 0.71 at 1 MHz, 0.85 at
3 MHz, 0.94 at 10 MHz, and the coarse pin current 0.70 times as large at DC. benches/tune.sp and the
VCO bench measure the tuning gains with vref carrying no current (a floating source), and so does the
model: Gb = n Icp R Kpd Kvco_fine / s with R the lpf's.

Cause: the pump's current moves vref by its Thevenin resistance times the current, and tune's fine and
coarse cores answer that common-mode move against their differential gain (about +15 uA/V against
-41 uA/V in the fine core, from operating points at tt).

Fix: open. The model leaves it out: at the loop bandwidth it is about 6 % of the gain, but at DC the
loop's gain is about 0.7 of the model's, so the static phase error of a frequency offset is about 1.4
times the model's (at tt, +0.12 UI instead of +0.086 UI at +300 ppm). A vref buffer of low output
impedance below 1 MHz, or taking the lpf's resistor to a separate reference node, would remove it.
