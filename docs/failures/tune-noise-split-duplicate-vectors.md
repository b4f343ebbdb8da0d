# tune: the per-device noise split read every device's flicker noise as zero

Seen: a per-device split of the model bench's pin .noise (ngspice's noise1 plot written whole, with
the points-per-summary argument so that each noise generator's spectrum is kept) gave 0 % flicker for
every MOS, though the total spectrum rose as 1/f below about 1 MHz.

Cause: ngspice writes the PSP devices' onoise vectors with repeated names (onoise_<device>_flicker
twice, the first copy all zero), and a reader that looks a name up takes the first column of that
name. Also, without the points-per-summary argument the noise1 plot holds the totals only.

Fix: the scratch split sums every column of a repeated name, and takes a device's total from its
vector without a suffix (the sum of the split vectors matched the total spectrum's jitter to 1e-5
UI). The committed measurement (beryl/charac/vconoise.py) reads the total spectrum only and is not affected.
