# cml_xor layout: the first outputs and a inputs coupled to each other

Seen: the first DRC and LVS clean cell's extraction (`signoff extract build/dp/cml_xor.toml
cml_xor`) gave yp and yn 3.27 fF each against the removed estimate of 2 fF, 0.73 fF of it between
yp and yn, and ap 4.42 fF, 1.41 fF of it to an.

Cause: with the quad drawn qa1 qa2 qa4 qa3 (collectors yp yn yp yn), each output's track spans two
pitches and the two tracks overlap over the middle one; they ran 0.54 um apart there, side by side
for 7.5 um. ap's Metal2 track ran 0.265 um below an's bar for 7.8 um.

Fix: yn's track 1.5 um above yp's (0.34 fF between them), ap's track 0.8 um below an's bar (0.44
fF); the vcc rail moved from Metal3 to Metal2 (as Metal3, 1.5 um above yn's track, it gave yn 0.47
fF to vcc and yp 0.18 fF); the emitter nodes and the followers' outputs wired in Metal2 (the
script's hbt2, since then prims.tcl's hbt with PAD 0: without the emitter's Metal3 pad). The extraction then gives yp 2.98, yn 3.06, bsp and
bsn 2.75, m1 3.54, m2 3.53 fF. Of each output, 1.3 fF is the two collectors' own metal and the
load's end: a lone npn13G2 as prims.tcl draws it extracts 0.55 fF on its collector, 0.54 fF on its
base and 1.11 fF on its emitter (0.96 fF without the Metal3 pad).

The other quad order, qa1 qa4 qa2 qa3 (each output's collectors adjacent, joined by one Metal2 bar,
the two outputs mirror images), was drawn too: yp 2.49 and yn 2.41 fF, but m1 4.84 and m2 4.92 fF
with 0.84 fF between them, as the two emitter bars then cross the quad side by side. The cml_xor
bench (benches/cml_xor.sp at tt, its x1 on the extracted subcircuit) gave a to y 11.04 ps and b to y
21.86 ps for it, against 11.59 ps and 21.28 ps for the interleaved collectors (the schematic without
wire: 12.60 and 19.20 ps). The interleaved order stays: b's path is the slower one, and the gap
between the two paths is 1.1 ps smaller.
