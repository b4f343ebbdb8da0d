# sa_comp and term benches: three ngspice control-language traps

**Seen.** (1) In the sa_comp deck, `.meas tran vup find v(inp1,inn1) at=t_up`, with t_up another
measure's result, stopped with "Undefined parameter [t_up]". (2) Inside `.control`,
`meas ... find v(inp1,inn1)` gave "no such vector". (3) In the term bench, vectors made with `let`
after one `op` were gone after the next `op` ("RHS invalid").

**Cause.** (1) A `.meas` line's at= takes a number or a parameter, not another measure. (2) The
v(a,b) form is not a vector name in the control language. (3) Each `op` opens a new plot and makes it
current; vectors from `let` live in the plot that was current.

**Fix.** The sa_comp bench measures in `.control`, with at=$&t_up and the difference made first with
`let vd1 = v(inp1) - v(inn1)`. The term bench echoes each operating point's differential voltage as it
goes and computes rdiff in Python.
