# logic bench: the block simulations took longer than the bench's time-out

What was seen: benches/logic.py spent about 770 s of CPU per corner in beryl.charac.corner.measure (term, vco,
loop), the three corners one after the other with two ngspice processes each: beyond the 10 minutes
that the signoff configuration gives the bench, before its 2 minutes of Icarus.

Cause: the detector decks (hogge_pd with cp at every phase of charac.PD_PHASES, 10 runs per mode) ran
in both modes at every corner: about 240 s of CPU for full rate and 390 s for the half-speed mode at
tt, more at slow and fast, while the bench's only half-speed case runs at tt and the model takes from
a detector only its Kpd, lock point and eye.

Fix: beryl.charac.corner.measure takes modes= and a per-mode pd_phases= (defaults unchanged, as
benches/model.py uses them). The bench asks for the full-rate detector at every corner on 6 phases
(the same Kpd and lock point as PD_PHASES, an eye at most 0.125 UI short on one side) and for the
half-speed detector at tt only, on PD_PHASES_LIGHT's four inner points (benches/logic.py's header says
why each is enough). A set without the half-speed detector lists loop.half in extra.not_measured (the
parameter set's format requires both detectors) and the analog model refuses the 5 Gb/s mode on it.
The corners run at once in one pool of 4 processes, at most 3 of them ngspice, block simulations
before cases and tt's first; each case is an Icarus run of its own, started as soon as its corner's
set is there. One whole run (no arguments, beside other ngspice work on the machine, load average
5 to 8 on 8 cores): 393 s of wall time, 1310 s of CPU (ngspice 450 s tt, 357 s slow, 301 s fast).
