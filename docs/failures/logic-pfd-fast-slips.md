# logic: a VCO faster than the reference leaves no deficit at the PFD

What was seen: counting the PFD's cycles (dn edges) over a window gives the VCO's deficit when it is
slow, but a VCO that runs fast gives the full count: the tri-state PFD never counts more cycles
than the reference has (an fdiv edge that comes while dn is already high is lost). Frequency
acquisition needs only the sign and the slow side; lock detect must see a loss to either side.

Cause: the tri-state PFD's masking. The information that is left is the timing of the dn edges
against the reference: when fdiv is fast, each slip sweeps its edge once through the reference
period.

Fix (rtl/beryl_pfdmon.sv, beryl_lockdet.sv): the fast slips are the cycles of the logic's clock that
hold two dn edges (one per slip, with a cycle holding none after it); the model's tests count them
(tests/test_logic_analog.py) and the bench's loss-of-lock case drops lock on a step up and a step
down. Open: the count needs the logic's clock edge away from the PFD's reset pulse after each
reference edge (0.1 to 0.3 ns); with the edge inside it, fast slips are not seen. The bench puts the
reference half a period from the logic's clock edge; the lane's clock plan must say how the logic's
clock is taken from the reference so that this holds.
