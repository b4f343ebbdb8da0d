# clkbuf layout: the shortened nb trunk crossed only the p outputs

Seen: with the nb trunk (Metal4, x 17.7-18.1) cut back to the outer sinks' bases to save capacitance,
nb came to 10.9 fF, but the extraction gave cki_p-nb 0.144 fF and ckq_p-nb 0.128 fF against
cki_n-nb and ckq_n-nb 0.029 fF: cki_p 2.38 fF, cki_n 2.32 fF.

Cause: between the halves the trunk runs from row Ip's (and Qp's) sink base through that row's output
side to the reference, so it crosses cki_p's and ckq_p's Metal3 lines; rows In and Qn, at the cell's
edges, had no trunk beyond their sinks' bases, so cki_n and ckq_n crossed nothing. Each output pair's p and
n wires were equal in length, but not in what they crossed.

Fix: the trunk runs again from the south edge to the north edge, so each of the four output lines crosses
it once: cki_n-nb 0.117 fF, cki_p-nb 0.141 fF, at 0.7 fF more on nb (11.6 fF in all, against the former
10 fF estimate).
