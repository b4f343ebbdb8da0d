"""beryl-lock: benches, measurements, channel and the link model of the receiver slice.

    kit, bench   the kit and ngspice for the project's own benches; one block deck at one corner
    channel      the bench channel's RLGC netlist and its loss
    charac/      the link model's block characterisation, one module a block
    model/       the link model
    lane/        the lane's transistor deck and bench
    logic/       the logic's bench (cocotb) and its model of the analog side
    mismatch/    the kit's mismatch draws, the mismatch benches' runs, the offsets by cause
    measure/     generic readers: raw files, frequency, eye, return loss, energy, PRBS
    views/       the schematics' compare, device area, the logic's routed flow, the spec table

docs/code-layout.md says where each view of a block lives.
"""
