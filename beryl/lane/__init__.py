"""The lane's transistor deck and bench: the whole lane (circuits/lane.spice) and the two-lane slice
(circuits/lanes2.spice) at one corner, every block as transistors, and the readings of their runs.

    lanedeck    the lane's deck: bench transmitter, channel, the lane, supplies, reference and codes; its
                start and the open-loop runs that put the start at the lock point
    lanestart   the power-up start (supplies ramped, bias states preset), shared by both decks
    lanebench   the lane bench's transistor part: the closed loop, the words against the bits sent, the
                energy and the eye (benches/model.py --lane)
    lanes2deck  the two-lane slice's deck and bench part (benches/lanes2.py), built on lanedeck's and
                lanebench's pieces
    words       the recovered words read at the word clock's edges
    phase       the data's phase against the recovered clock, and the transmitter's start delay
    idlepower   the idle bench's reading of the lane: supply power, settling and the switched rails

words, phase and idlepower read only the lane's own runs (its pins, its clocks, its rails), so they sit
here rather than with the generic readers of beryl.measure.
"""
