# tests/test_xschem.py: changed copies that no longer matched after the swap

Seen: after circuits/ took xschem's netlists, test_changed_copy_fails stopped at "a MOS's multiplier:
the pattern matched 0 times" (cp's XTA2). The generated lines showed three more patterns that could
no longer match: lpf's resistor bends, demux15's shift flop that left its default parameters out,
and demux15_dff's .subckt defaults.

Cause: xschem writes every parameter its symbol's format names (ng=1 and m=1 on each MOS, m=1 on each
resistor and capacitor, wp and wn on every demux15_dff instance) and two spaces before a .subckt's
parameters; the patterns were written for the hand-written lines.

Fix: the patterns follow the generated lines (ng=1 before m=2, m=1 before b=0, wp/wn written out,
`\s+` before the .subckt parameters). The copy that once left a default parameter out now gives a
shift flop's wn another value ("a shift flop's parameter given another value"); the left-out default
itself is still covered by test_defaults_written_out. All nineteen still fail against the unchanged
xschem netlists, and the unchanged copy still passes.
