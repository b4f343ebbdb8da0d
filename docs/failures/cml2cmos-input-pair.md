# cml2cmos: an npn input pair cannot take both level C and level D

Seen (hand analysis of the kit's limits before any run): one input stage must accept the lane's data
(level D, common mode vcc - 0.15 V, high level vcc) and its 1.25 GHz clock (level C, near 1.45 V). For an
npn, Vbc <= +0.4 V needs the collector at or
above 2.1 V when the base is at vcc (level D), and Vce <= 1.6 V needs it at or below about 2.05 V for
an off device whose base is at 1.3 V with the emitter near 0.75 V (level C). No fixed collector rail
meets both; a cascode would need its base above vcc for level D.

Cause: the window Vc - Vb in [-0.4 V, 1.6 V - Vbe] is narrower than the 1.1 V spread of the input
common mode.

Fix: the first stage is an sg13_hv_nmos differential pair on an hv NMOS tail with rppd loads to vcc.
The thick-oxide devices take any gate and drain voltage up to vcc, and the pair's output common mode
(vcc - I x R / 2) no longer depends on the input's.
