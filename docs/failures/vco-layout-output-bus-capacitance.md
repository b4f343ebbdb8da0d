# vco layout: the first ring output bus carried 11 to 13 fF per output

Seen: the first drawn floorplan (input pairs at each stage's outer ends, A.q1 A.q3 A.q4 A.q2, and
every bus track across the whole ring) was DRC and LVS clean, but its extraction gave ip 11.5, in 12.5,
qp 12.9 and qn 11.2 fF of wire against the 5 fF a side that the schematic had assumed, with 3.1 to
3.5 fF between neighbouring tracks; each net was 79.9 um of Metal2 and Metal3.

Cause: a full-width track is 52 um long for every net, the equal-length rule then lengthened the
lower tracks by a further 3.6 to 10.8 um (their stubs are shorter), and the two middle tracks ran
beside two long neighbours.

Fix: the input pair moved inside each stage (A.q3 A.q1 A.q2 A.q4, mirrored for B), where the other
stage's outputs reach it, so no net spans more than about 5.4 pitches; every track spans only its own
stubs before it is lengthened; base risers turned towards the axis; track pitch 1.6 um, order (bottom
to top) qp ip qn in. Each net is now 67.3 um, and the extraction gives ip 9.25, in 8.95, qp 9.04,
qn 8.90 fF (within 2.5 % of their mean). Still about 1.8 times the 5 fF estimate: what that does to
the VCO's range is for the vco bench on the extracted cell.
