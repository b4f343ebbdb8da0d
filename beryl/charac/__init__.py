"""The link model's block characterisation: ngspice runs of the IP's own blocks at one corner (transistors,
schematic or extracted), read into the parameter set of beryl.model.params.

One module a block, each with its decks and their reading, so that a block's characterisation is in one
place:

    term        term_cal's replica and term at every trim code (TermParams)
    termsearch  the termination calibration on term_cal's transistors and term's rdiff: the term, pad,
                model and lane benches' (the term bench's search)
    termcal     the trim-code search and the reading of term_cal's decisions, which termsearch runs
    vco         the VCO part of the set (VcoParams): the search below and f0 over the whole DAC
    vcosearch   the VCO with tune and centre_dac: the centring search, the tuning range and Kvco (the vco
                bench's, and every bench that needs the VCO's codes at a corner)
    vconoise    the VCO's noise (NoiseParams), beside the VCO's part as it runs on the VCO's lock point
    cp          the pump's currents at every code
    lpf         the loop node's impedance as the lane draws it
    tune        the coarse path's low-pass and tune's current ratio
    tuning      the tuning paths (PathParams): AC from vctl through tune into the VCO's own fine and coarse
                pins at the centring code, which the model's loop takes in place of constant gains
    detector    hogge_pd and cp together, per mode (DetectorParams): a pair, not one block, because the
                detector's figure is the pump current that its up and dn make
    pulse       the pulse response from the transmitter through channel, pads, term and ctle to the
                sampler's input (PulseParams): the lane's chain, not one block
    loopcheck   the pump, the loop node and tune alone against a stated loop's jitter transfer (the loop
                check, benches/loop_check.py)
    corner      all the parts at one corner, concurrently: CornerParams (measure, measure_parts)
    common      what the modules above share (running decks, timing them, a raw file's plots and
                vectors), with public names: no module here takes another's private helpers

The mismatch work on the same blocks (the detector's and the clock's offsets under the kit's draws) is
beryl.mismatch's; the lane's own transistor deck is beryl.lane's.
"""
