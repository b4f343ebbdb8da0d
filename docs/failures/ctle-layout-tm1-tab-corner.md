# ctle layout: TopMetal1 width (TM1.a) where cs's top-plate tab joins the plate

Seen: the first `signoff run build/dp/ctle.toml --only drc,lvs,pex` gave two TM1.a markers ("Min.
TopMetal1 width: 1.64 um") at (16.6, 19.71), where the TopMetal1 tab from cs's top plate (e1) runs west
to its TopVia1 stack on e1's tail drop.

Cause: the tab (2 um tall) ended 0.8 um inside the plate's west edge and stood 0.62 um above the
plate's north edge there, so the merged shape had two inner corners (16.2, 19.02) and (17.0, 20.4)
1.595 um apart, which the deck measures as a width (euclidean).

Fix: the tab runs 1.8 um into the plate (to x 18.0), which puts those corners 2.27 um apart; the deck
then gave no TM1.a.
