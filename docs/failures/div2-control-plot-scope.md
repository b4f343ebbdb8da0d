# div2 bench: sweep variables lost after each transient

Seen: in the first div2 deck, the frequency and swing sweeps printed empty counts ("crossings in ,
out ,") and ngspice reported "vector tw is not available or has zero length".

Cause: in an ngspice .control script, `let` makes a vector in the current plot. Each `tran` makes a
new current plot, so vectors made before it (the sweep's window time, the input frequency) are not
visible after it. The same holds for figures computed from an `ac` run and echoed after a later
`tran` (clkbuf's cin_ff).

Fix: values that must live across runs are shell variables (`set fmax = $fg`, tested with
`if $fail eq 0`); a run's own vectors are computed after that run, and each figure is echoed from
the plot that holds it.
