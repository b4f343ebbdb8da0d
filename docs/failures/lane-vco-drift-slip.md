# lane: cycle slips at fast from the ring's self-heating drift after the operating point

What was seen: with the redesigned VCO (about 7.7 times its stage current), `signoff sim signoff/lane.toml
lane --corner fast --samples 0` (vco and tune extracted, 2026-12-21, the lane's decks on the merged
netlist) gave 55 errors in 320 bits, and CI's run of the day before 56 (netlist as extracted). The data's
phase at the detector ran through the whole window, 0.544, 0.635, 0.722, 0.855, 0.947, 0.079, 0.211 UI
after pdi's crossing in successive 5 ns windows from 2.5 ns, with vctl - vref falling from -14.7 to
-24.3 mV and then jumping: the loop slipped cycles. At tt the same run gave 0 errors, but its phase
moved from 0.50 to 0.69 UI and vctl - vref from -11.6 to -17.4 mV, still moving at the end; at slow the
phase settled near 0.46 UI.

Cause: the ring's self-heating (docs/failures/vco-self-heating-search.md). The operating point holds
stage A off balance; once the ring oscillates every device carries half its tail on average and the
junction temperatures settle over tens of ns, the frequency rising with them. A 30 ns run of the VCO
alone at the lane's lock point (beryl.charac.vcosearch's lock deck, noiseless, 1 ps steps) read 5.00002 GHz
over 1 to 3 ns, 5.00455 over 7.5 to 10, 5.00637 over 15 to 17.5 and 5.00721 over 28 to 30.5 ns at tt
(+7.2 MHz), and 5.00002, 5.00985, 5.01377, 5.01559 GHz at fast (+15.6 MHz). The lane's open-loop runs
read the frequency over 1 to 3 ns, so the closed loop started on target and the ring then ran up to
15 MHz fast of it; within the 39.5 ns run the coarse path (tau / (1 + M) near 0.2 us) hardly moves, and
the proportional path at the table's code 0 holds about 9 MHz at fast: beyond that it slips. A real
lane has oscillated for microseconds through acquisition before data: the drift is the bench's start
from a non-oscillating operating point.

Fix (beryl/lane/lanebench.py): the VCO alone runs for the closed loop's length beside the open-loop runs,
and the closed loop's coarse start takes out its drift from the open-loop runs' window to the compared
words' window (thermal_drift: the mean frequency over 10 to 39.5 ns less that over 1 to 3 ns), so the
ring sits at 5 GHz on average over the words; and the pump runs at the pull-in gear's code 3 until 8 ns,
two words before the compared ones, then at the table's code, as the logic pumps in LOCK before it
hands over to DATA (rtl/beryl_icp.sv), so the start's larger error (the ring up to 14 MHz slow of the
words' mean in its first ns at fast) is held without slipping. tests/test_lanebench.py holds the drift's
reading to a chirped ring of known drift, both signs, and refuses a short, stopped or garbled run.
