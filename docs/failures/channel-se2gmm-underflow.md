# channel: mixed-mode conversion breaks where the line passes nothing

**Seen.** The first inverse FFT of the channel's SDD21 (beryl.channel.pulse_response, frequencies to
500 GHz for a 1 ps grid) gave a pulse peak of 4e10 V. |SDD21| from scikit-rf's `se2gmm` was 6.5e14 at
78 GHz, where the single-ended |S21| of the same line is 3e-51.

**Cause.** Far past the ladder's cut-off the ABCD entries of the 112 cascaded sections reach 1e50;
`a2s` still gives the right tiny S21, but `se2gmm`'s linear solve on the four-port loses it entirely
and returns garbage. Below 60 GHz the two agree to 1e-15.

**Fix.** The pulse response takes SDD21 only to 40 GHz (the ladder has passed under -80 dB by then and
the 100 ps pulse's spectrum is small), and zero above. tests/test_channel.py checks that SDD21 from
`se2gmm` equals the single line's S21 for the uncoupled pair. A scikit-rf numerical limit, not a
fault of the model.
