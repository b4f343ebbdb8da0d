# pfd: flops held in reset after shortening the reset delay

What was seen: benches/pfd.sp read no up or dn pulse at any offset ('out of interval'); the
internal rst node stayed at vdd.

Cause: the reset chain was cut from four inverters after the NAND to three by deleting one
stage, which left an even number of inversions between the NAND and rst: rst became
NAND(upi, dni), high while both outputs are low, so the flops never left reset.

Fix: one inverter after the NAND gives rst = upi.dni and a second gives rstb. The shorter chain
keeps the outputs at full swing (peak 1.02 x vdd) with a minimum pulse of 205 ps at tt.
