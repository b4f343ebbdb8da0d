"""The design's views beside its SPICE, and the record of a run:

    xschemcheck  the xschem schematics (xschem/) netlisted into circuits/, and the compare (make netlist,
                 make xschem-check)
    devarea      a block's device area from its netlists (circuits/)
    flow         the logic's routed block and its timing: Yosys and the stock OpenROAD flow (benches/flow.py)
    tables       the specification's table by corner from signoff's record of a run, for the README and the
                 datasheet (make tables)

The drawn cells' layout scripts are layout/ (Magic), not Python; flow is here, not in beryl.logic, because
it is the logic's physical view, as layout/ is the analog cells'.
"""
