"""The logic's bench and model: the SystemVerilog logic (rtl/) under cocotb in Icarus Verilog, closed
around a model of the lane's analog side taken from the link model's parameters.

    logicsim     the glue: the RTL's build, the cases' job, the run and its results (benches/logic.py,
                 benches/lanes2.py, the lane bench's training)
    logiccases   the single lane's cases (top beryl_logic), and the test rig, register bus, model loop
                 and case runner that the two-lane cases take as they are
    logiccases2  the two-lane slice's cases (top beryl_logic2): the single lane's rig per lane, the
                 shared loop and the arbiter's watcher
    analog       the lane's analog side as the logic sees it (AnalogLane) and the tri-state PFD (Pfd)
    analog2      the two-lane slice's: two AnalogLanes and one shared Pfd on the shared divider

The logic's routed block and its timing (the OpenROAD flow) is beryl.views.flow, beside the other views.
"""
