# charac: ngspice's per-device noise vectors are amplitudes, written as totals and sources, some twice

What was seen: the noise decks of beryl/charac/vconoise.py run `noise v(nf) vnin dec 10 1e3 1e9 1` (the last
argument, pts_per_summary, makes ngspice keep each device's share) and `write FILE all` on the noise1
plot. The first reading summed every `onoise_*` vector but onoise_spectrum as a power and got twice the
output's power at every frequency (the pins' run at tt: 3.04e7 against 1.52e7 Hz^2/Hz at 1 kHz); summing
them as amplitudes gave no match at all. Looking up one vector by name (beryl.measure.raw's Plot) gave the wrong
column for some MOS sources.

Cause: ngspice writes each device's total share as `onoise_DEVICE` and each of its noise sources as
`onoise_DEVICE_SOURCE`, all as V/sqrt(Hz) (not squared), so every device counts twice when all are summed.
The PSP and r3_cmc devices (OSDI) write some sources under the same name twice (`..._flicker` twice for
each sg13_lv_nmos, `nr1_body` twice and `nr1_end` four times for each rppd), so a lookup by name finds the
first column only. The device's name carries the type letter first: `onoise_n.xv.x17.nsg13_lv_nmos`,
`onoise_q.xv.xqcia.qnpn13g2`, a top-level resistor as `onoise_rnin`.

Fix: beryl.charac.vconoise.noise_from_raw takes as totals the names that no other name is a prefix of (up to an
underscore), reads them by column, squares them, and requires their sum to equal onoise_spectrum squared
within 0.1 % at every frequency (a file without per-device vectors, or whose devices do not add up, fails);
the device's path drops the type letter (`xv.x17.nsg13_lv_nmos`). tests/test_vconoise.py holds a file with a
source written twice.
