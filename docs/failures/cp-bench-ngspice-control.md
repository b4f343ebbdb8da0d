# cp bench: ngspice control-language traps

What was seen: the first cp bench printed every current as 0, 1e6, 2e6, ... or 2.99792e8, and
'no such variable' errors.

Cause: (1) each op or tran makes a new plot, and vectors made with let in an earlier plot are
not visible in it; (2) vector(n) holds 0 .. n-1, not zeros, so a failed indexed assignment left
those values; (3) c is the speed-of-light constant; (4) '$pl.tmp' reads a variable named
'pl.tmp'; (5) 'if s = 1' compares the vector s, not the foreach variable.

Fix: results are kept in the const plot: after an analysis 'let tmp = ...', 'set pl =
$curplot', 'setplot const', 'let x[k] = {$pl}.tmp', 'destroy $pl'; names avoid the constants;
'if $s = 1'.
