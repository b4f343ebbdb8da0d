# demux15: at the slow corner the load flops took the shift register after it had moved

Seen (demux15 bench, slow corner): 26 of 121 nominal word bits wrong, and every setup and hold test
of the input scan failed; tt and fast were clean.

Cause: the divide-by-5 ran on the falling edge of ck1g25. ld rose after the falling edge by the
clock inverter, the divider flop's clock-to-output and the ld buffer (about 550 ps at tt), while the
shift registers move 400 ps after that falling edge plus the flop's delay (about 460 ps at tt). At tt
ld came first by a hair; at the slow corner it came after the shift, so every word took the next
bit: a race between ld and the shift registers.

Fix: the divider runs on the rising edge, like the shift registers. ld now rises its own path delay
(about 360 ps at tt) after the shift registers move, and the next move is 800 ps later, so the load
flops have about 260 ps of setup and 500 ps of hold at tt, scaling with the corner. clk250 is the
divider's div_qc, which rises three cycles after ld, so the retime flop the first cut had is gone.
