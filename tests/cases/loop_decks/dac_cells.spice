* Stand-in centring DAC with a known answer for benches/dac_steps.sp and benches/centre_dac.sp
* (tests/test_loop_decks.py). Written for the tests; ideal sources are allowed here, as these are test
* stand-ins, never the IP. Bit k sources 2^k uA into icentre while its input is high, above a fixed 10 uA,
* but bit 5 gives 30.5 uA: the carry into bit 5 steps by 30.5 - 31 = -0.5 uA, the carries into bits 6, 7
* and 8 by +2.5 uA, the others by +1 uA. The end-point LSB is 509.5 / 511 uA, so the smallest step is
* -0.5 / (509.5 / 511) = -0.50147 LSB, at the carry into bit 5.
.subckt centre_dac code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 icentre vdd vss
i0 vdd icentre 10u
b0 vdd icentre i = 1e-6 * u(v(code_0) - 0.6)
b1 vdd icentre i = 2e-6 * u(v(code_1) - 0.6)
b2 vdd icentre i = 4e-6 * u(v(code_2) - 0.6)
b3 vdd icentre i = 8e-6 * u(v(code_3) - 0.6)
b4 vdd icentre i = 16e-6 * u(v(code_4) - 0.6)
b5 vdd icentre i = 30.5e-6 * u(v(code_5) - 0.6)
b6 vdd icentre i = 64e-6 * u(v(code_6) - 0.6)
b7 vdd icentre i = 128e-6 * u(v(code_7) - 0.6)
b8 vdd icentre i = 256e-6 * u(v(code_8) - 0.6)
.ends centre_dac
