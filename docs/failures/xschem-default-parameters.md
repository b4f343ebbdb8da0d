# xschem compare: parameters written out by the symbols against defaults left out by hand

Seen: pfd matched in topology but failed on "Property ng in circuit1 has no matching property in
circuit2" for every MOS that circuits/pfd.spice writes without ng; demux15 would have failed the
same way on the shift-register flops, whose instance lines leave wp and wn at demux15_dff's
defaults while the xschem symbol writes them (wp=0.5e-6 wn=0.5e-6).

Cause: the kit's MOS symbols always write ng=@ng, and a subcircuit symbol writes every parameter
its format names; a hand-written line may leave ng (the kit's MOS subcircuits default to ng=1) or
a subcircuit parameter at its default. netgen knows no defaults.

Fix: the compare writes the defaults out in both temporary copies (with_defaults in
beryl/views/xschemcheck.py): ng=1 on a MOS line without ng, and a subcircuit's .subckt defaults on its
instance lines that leave them out. Nothing else is changed. The netlists simulate alike: the
cml_latch, centre_dac, pfd, demux15 and cp benches at tt printed the same figures with the xschem
netlists in place of circuits/ (schematic, one corner each).
