# demux15 bench: two ngspice control-language traps

1. `compose name values 0 -2.5e-11 ...` reads "0 -2.5e-11" as a subtraction, so the vector came out
   ten entries short and every later entry shifted: the input scan judged bits against the wrong
   setup and hold values (requirements of 25 ps each, nonsense). Fix: the stimulus generator writes
   negative values in parentheses, `(-2.500e-11)`.
2. A `meas ... when` that finds no crossing prints "Error: measure ... out of interval", which the
   bench runner rightly counts as a failed run. The bench first takes the window's max and min with
   `meas ... max/min from= to=` and runs the `when` measurement only if the window crosses vdd/2.
   (The known trap that a failed meas keeps its old value also makes this check necessary.)
