# charac: the tails' .noise deck with more weighted outputs found no operating point

What was seen: beryl/charac/vconoise.py's tails' .noise deck (the probed VCO, its pins fed by bench currents)
has one bench behavioural output, v(nf) = sum_t K_t i(probe_t) with K_t near 8.6e12 Hz/A, and its
operating point converges in 0.6 s at tt. With the conversion's outputs added (each sideband's tails
weighted by the real and imaginary parts of K2_t, also near 1e12 Hz/A, and the sum of one of them
with j f/(2 f0) times the other, first through a bench current source into a bench inductor), the
operating point ran for minutes and ended with every node at nan (scratch deck at tt, 2026-12-20: 26 s
for `op` alone, `Transient op failed, timestep too small`, `RHS "i(v.xv.vprobe_tia)" invalid`). With the
inductor replaced by a capacitor (no DC current) it still failed; with the first output and one more
of those gains it converged, with two more it did not.

Cause: each such output adds a matrix row whose entries on the probes' branch currents are near 1e12
against the circuit's own near 1; with several of them the Sparse solver's operating point no longer
converges (the outputs feed nothing back, so the circuit itself is not the problem). The inductor fed
by 1e12 times the tails' DC currents carried some 1e8 A besides.

Fix: the conversion's outputs are written at 1 V a THz (beryl.charac.vconoise.QUAD_SCALE, weights near 1;
the reader takes the scale out), and the imaginary part's j f/(2 f0) comes from a bench capacitor
driven by its output and read by a 0 V bench source (quadrature_lines), which carries no DC current.
The deck's operating point then converges in 0.6 s again, and the whole run with seven .noise
analyses takes about 1.3 s. tests/test_vconoise.py runs the three outputs through ngspice on two
currents in quadrature against the analytic answer, both signs of j.
