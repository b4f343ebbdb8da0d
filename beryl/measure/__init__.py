"""Generic readers of simulation results, for any bench: none knows a block of the IP.

    raw     ngspice raw files (binary or ascii, real or complex)
    freq    frequency and period from rising zero crossings
    eye     eye height and width of an NRZ waveform
    rl      differential return loss from an AC solution
    energy  energy per bit from supply currents
    prbs    PRBS7 for the bench transmitter and the comparison of recovered bits with those sent
"""
