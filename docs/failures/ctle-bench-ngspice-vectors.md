# ctle bench: ngspice control-language traps

**Seen.** (1) `echo x = "$&v(p0,n0)"` failed with "&v(p0: no such variable". (2) After a second
`op` in one control block, `let` vectors made after the first `op` were "no such variable".
(3) `meas ac ... find vdb(outp,outn)` failed with "no such vector".

**Cause.** `$&` takes a plain vector name, not an expression with a comma; each analysis makes a
new current plot and vectors made with `let` belong to the plot that was current; `meas` in the
control block takes a vector, not an expression.

**Fix.** `let r = v(p0) - v(n0)` and then `$&r`; the steered headroom case is a second CTLE copy in
the same operating point instead of a second `op`; `let g = vdb(outp,outn)` and `meas ac ... find g`.
