# Block benches: meas printouts and failed meas

Seen: a `meas` in a .control loop prints its own result as `name = value`, so the bench runner,
which prints every `name = number` line, listed dozens of working values (t1, tk, ...) among the
figures. And a `meas` that finds no crossing prints "Error: measure ... out of interval", which the
runner rightly treats as a failed run, so a divider that stops dividing at a high test frequency
would end the whole bench instead of giving its highest dividing frequency.

Cause: ngspice's interactive meas writes its result to standard output; a failed meas writes an
error and, as the project's known traps note, keeps an old value of the vector.

Fix: every working meas ends with `> /dev/null` (only the `echo`ed figures are printed); each
result is preset to -1 before its meas; a crossing-time meas runs only after the crossings were
counted from the waveform's sign changes and found present, so a dead output gives a figure of 0
instead of an error.
