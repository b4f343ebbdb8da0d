# cp layout: the generator's small devices and joined fingers (M2.b, M1.b, M1.d)

Seen: the first GDS of layout/cp.tcl gave, in the kit's KLayout deck (signoff run of a scratch
configuration with cp alone, --only drc), 56 M2.b markers, 18 M1.b and 6 M1.d. Once those were mended, 14
M2.c1 and 14 V1.c1 markers followed, on the Via1 the script had added.

Cause: (1) where the script joined the gate pads of a device with more than one finger, its Metal2 bar
ran 0.17 um over the strips' Metal2 on the l=1 um devices (w=48 ng=8), which is under M2.b's 0.21 um, and
its Metal1 bar ended 0.005 um above the pads' lowest Metal1, which left a notch 0.08 um wide (M1.b; the
script's table of pads had missed a 0.005 um Metal1 sliver). (2) The kit generator's w=0.5 l=0.13 NMOS
with its gate contact on top only puts the strips' Metal2 0.105 um below the gate pad's Metal2, with
0.055 um between them sideways (M2.b at the corners). (3) The generator's w=0.3 l=8 NMOS draws each strip's
Metal1 at 0.3 x 0.21 um, under Metal1's least area of 0.09 um² (M1.d). (4) The first Via1 the script put on
the w=0.5 device's strips ended at the strips' Metal1 and at its own Metal2 with 0.005 um of enclosure.

Fix: the Metal2 bar 0.22 um clear of the strips' Metal2 (the gate riser starts on the bar); the Metal1
bar's lowest edge now that of the pads. The w=0.5 device is drawn without the generator's strip vias
(viasrc 0 viadrn 0), with one Via1 low on each strip (0.05 um of Metal1 below it, its Metal2 on 0.05
um above it and 0.215 um below the gate pad's). The w=0.3 device's strips get Metal1 lengthened 0.3 x
0.4 um. The deck then gave no marker.
