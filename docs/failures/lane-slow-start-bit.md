# The lane at slow: one error in 280 bits, a bit sent during the start

What was seen: `.ci/run` on a clean clone at 48ade75: the lane bench at slow printed prbs_errors 1 of
280 bits (met before the power-up start, 0 in 280 at 9c18eb8); the lane had locked (data phase 0.38 to
0.42 UI after pdi's crossing over the compared words, coherence 0.98, the CTLE's eye 545.5 mV and 0.890 UI).

Where the bit was: the run's own raw file (build/signoff/lane/spec/lane/slow/lane.raw of that run) read
again with beryl.lane.words.sample_words and beryl.measure.prbs.align: seven words sampled from 12.07 ns, aligned at
bit 33 of the stream sent; the one bit in error is the second of the first word, bit 34 of the stream
sent. The PRBS7 repeats every 127 bits, and a word cannot hold bits sent after it was sampled, so that
bit was sent at 3.4 ns (34 bits of 100 ps and the transmitter's 6.1 ps start), 0.9 ns after the
supplies' ramp ended and 4.6 ns before the logic's DATA state (8 ns), while the CTLE's output was still
coming up to its full swing (from about 1.9 ns at slow). The words read "from 10 ns" were read from
10 ns, but a word holds bits sent some 4.5 ns before it was sampled (the demultiplexers and the word
register: 4.3 to 4.9 ns over the corners and seeds of that run), so the first word began with bits sent
during the start.

Cause: the bench's window, not the lane: it counted the bits the lane received before lock. The
power-up start of this revision (beryl.lane.lanestart) puts the lane's first bits on a receiver that is
still settling, where the old start (a whole-lane operating point) had the CTLE settled at 0 ns.

Fix (beryl.lane.lanebench, beryl.measure.prbs.compare_after): the bits compared are those sent from the logic's DATA
state on (the pull-in gear's end, 2 ns before the words are read from), each recovered bit placed at
its time of sending by its place in the aligned stream, the period's ambiguity closed by causality
(each word's last bit sent before the word is sampled); the latency and the first compared bit's time
are printed. The full-rate run is 42.5 ns long (39.5 before), so that at least 254 such bits are read at
any phase of the word clock; the half-rate mode's 81.5 ns (73.5). Cost: some 7 % more ngspice time in
each full-rate closed loop. The two-lane slice's bench (beryl.lane.lanes2deck) still compares every bit of
the words read from its lock time, those sent during its start among them (0 errors in 280 bits a lane
in its runs), and its run length is unchanged.
