# vco: the swing window and the fine-Kvco spread pull the tail bias opposite ways

Seen (vco bench, transistors): with the ring's fixed tail references from vdd ((vdd - Vgs) / rppd),
the lock-point swing at ip was 0.22 V at the slow corner (under the level-D floor of 0.25 V) and
0.38 V at the fast one, for a fine-Kvco ratio near 1.35 (max over min). With the references moved to
vcc ((vcc - Vgs) / rppd, less supply-sensitive), the swing came to 0.24 to 0.39 V but the fine-Kvco
ratio rose to 1.83 (213 MHz/V slow, 390 fast), with the pin mirrors then drawn from mixed widths.

Cause: the ring's frequency per unit of steering ratio (its speed) is about 2 times higher at the
fast corner than at the slow one (load RC, HBT transit time, temperature); the fine path adds a
current, so Kvco goes as that speed divided by the tail current, times the fine transconductance
(1 / R of the same rppd, about 1.3 times higher at fast). A tail current that follows the speed
evens Kvco out but makes the swing follow it too, which the 0.25 to 0.4 V window does not allow.

Fix (partial): references from vcc; every mirror a count of unit devices (a further 10 % of the
spread was the mirrors' width effects, see vco-mirror-narrow-devices); the loads set so the swing
sits inside the window at both ends (0.251 V slow, 0.400 V fast). The fine-Kvco ratio is 1.55
(under the specification's 1.6, not at the aim of 1.4). Not tried: a fine path that acts on the
frequency in proportion (a varactor or delay interpolation), whose Kvco would not follow the ring's
speed.
