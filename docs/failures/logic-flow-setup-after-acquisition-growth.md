# logic: the routed block missed setup at slow after acquisition's last choice grew the logic

What was seen: the flow bench (`python3 benches/flow.py`, 2026-12-20) on the first cut of the nine-bit
acquisition routed with no violation but timed -0.644 ns of setup slack at slow (hold +0.105 ns at fast),
7049 cells, 119,652 um^2. The failing paths were all in the PRBS checker (clk250, 4 ns): u_prbs.sum2 to
u_prbs.errors, with a chain of two dozen single-fanout buffers from the repair on one of them; the same
paths had +0.227 ns on the six-bit logic (5986 cells).

Cause: not those paths' logic, which did not change, but the block's growth: beryl_acq's last choice did
its arithmetic in 21 bits (the deficits as read, 16 bits, times the span), 1030 cells at the typical
Liberty against the six-bit search's 571. The larger block placed and routed otherwise, and the PRBS
checker's counter path, the block's most critical at slow, ended with longer wires and the repair's
buffers on it.

Fix: the last choice works on the deficits saturated at 255 counts of the long window (a normal search
leaves 5 to 40 there) in 12-bit sums, and the span's product by shifts: beryl_acq 737 cells, the whole
logic 4653 at the typical Liberty (4455 with the six-bit code). The flow bench then gave +0.075 ns of
setup slack at slow and +0.087 ns of hold slack at fast, 0 routing violations, 6446 cells, 113,699 um^2.
The PRBS checker's counter path stays the block's tightest at slow.
