# hogge_pd and cml_latch benches: ngspice control-language traps

What was seen, while writing the .control sections of benches/cml_latch.sp and
benches/hogge_pd.sp (ngspice 45):

- `meas ... find v(a,b)` fails with "no such vector as v(a,b)"; a vector made by
  `let d = v(a) - v(b)` works in `meas`.
- `meas` in a loop prints a line per call in `name = value` form, which the bench runner echoes
  as figures. The benches sample from `linearize`d vectors by index instead (1 ps grid: sample k
  is at k ps) and print their figures with `echo`.
- After `linearize` the current plot is the new one: vectors made before it are reached as
  `tran1.name`.
- `compose v values -0.5 -0.375 -0.25` parses the list as one expression (-1.125): a vector of
  phases is built as `-0.5 + 0.125 * vector(11)`.
- There is no `round` or `atan2` function; `floor(x + 0.5)` rounds.
- `alterparam name = value` followed by `reset` re-reads the deck with the new parameter, which
  is how the phase sweep moves the clocks; `set` variables keep the results across the runs
  (vectors die with `destroy all`).

Fix: as listed; the benches are written to these rules.
