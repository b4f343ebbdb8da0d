# centre_dac under mismatch: the merged netlist gave the DAC's groups one width draw each

Seen: the first run of signoff/loop.toml's dac bench on 30 mismatch seeds at tt (`signoff sim
signoff/loop.toml dac --corner tt --samples 30`, 2026-12-24, benches/centre_dac.sp's sweep of every code on
beryl.kit's merged netlist) gave the smallest step -3.11 to 0.92 LSB, below zero on 17 seeds: the DAC
non-monotonic on most of them, with every step within 2e-5 LSB of one LSB on nominal devices.

Cause: the benches simulate signoff's netlist with parallel identical MOS units merged into one instance of
m units (beryl.kit.merge_parallel), exact without a seed. Under a seed the kit draws a MOS instance's
threshold and mobility mismatch with a sigma of A / sqrt(m W L), right for the group, but its width and
length draws (dw 4 nm, dl 2 nm) once an instance whatever its m (beryl.kit's note). The DAC's units are w =
0.3 um, so one dw draw is 1.3 % of a unit's current; merged, the MSB's 256 units took one such draw, some 3.4
LSB of step error at the carry into bit 8, where the drawn units' 256 own draws average to a sixteenth of it.
The schematic's one instance with m draws the same way: the merged netlist reproduced the schematic's
overstatement, not the layout.

Fix: benches/datapath.py takes signoff's netlist as given for the dac and sa blocks (AS_GIVEN), each drawn
unit its own instance with its own draws; without a seed both netlists give the same figures. The sweep of
512 codes then took 6.4 minutes of CPU a seed (1800 units), so the row's bench reads the nine carries
instead (benches/dac_steps.sp: under the DAC's superposition their steps are every step's value; on seed 1
both gave 0.464237 LSB). Result, 30 seeds: smallest step 0.332 to 0.969 LSB, mean 0.715, every seed
monotonic; five seeds (1, 6, 8, 19, 22) below the row's 0.5 LSB. The lane's other benches still merge
under a seed (their rows' groups are small, and the lane's mismatch samples keep their draws): their
large-m groups are the same overstatement, not looked at here.
