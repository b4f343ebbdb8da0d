# demux_chain bench: the first word held a group taken before the divider started

What was seen: the first run of the chain bench with the shared divider (xd125 from its reset, rst
falling at 0.3 ns) gave 5 errors in 80 bits at tt, all in q_0..q_7 of the first word read (the first
clk250 rise after 8 ns); the other 75 bits matched the stream at one base.

Cause: k2 started at about 1.7 ns (the reset's release) and ck1g25's first rising edge came at 2.1 ns,
while the demultiplexers' outputs were not yet valid; demux15's divider, which starts in a state of its
own, happened to put that first group into the word read at 8 ns.

Fix: the bench reads its two words at the first two clk250 rises after 10 ns, with a longer stream
(180 bits, 19 ns run), so every bit compared was taken after k2 started; 0 errors in 80 bits at tt, slow
and fast.
