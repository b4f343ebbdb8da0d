* Stand-in cells with known answers for benches/cp.sp and benches/lpf.sp (tests/test_loop_decks.py).
* Written for the tests; ideal sources are allowed here, as these are test stand-ins, never the IP.
*
* cp: UP sources 100 uA into vctl while upp > upn; DN sinks 60 uA (the pump's designed 0.60 of UP)
* times (1 + 0.2 (vctl - 0.6)) while dnp > dnn, and 1 % more at code 3 (icp_0 and icp_1 both high).
* Known: cp_updn_mismatch_pct = 2.9751 % (code 3, vctl 0.7 V: 200 |60 - 61.812| / 121.812);
* cp_mismatch_pct over 0.3 to 0.9 V = 6.8193 % (code 3, vctl 0.9 V: 200 |60 - 64.236| / 124.236).
* Its output capacitance is 0.5 pF.
.subckt cp upp upn dnp dnn vctl icp_0 icp_1 en vdd vss
bup vdd vctl i = 100e-6 * u(v(upp) - v(upn))
bdn vctl vss i = 60e-6 * u(v(dnp) - v(dnn)) * (1 + 0.2 * (v(vctl) - 0.6)) * (1 + 0.01 * u(v(icp_0) - 0.6) * u(v(icp_1) - 0.6))
cout vctl vss 0.5p
.ends cp

* lpf: 1 kohm from vctl to vref, 1 pF from vctl to vss: alone its pole is 159.15 MHz; with the pump's 0.5 pF
* 106.10 MHz; with the pump's and tune's 0.5 pF each 79.58 MHz.
.subckt lpf vctl vref vss
r1 vctl vref 1k
c1 vctl vss 1p
.ends lpf

* tune: 0.5 pF on vctl, outputs through 1 kohm to vss.
.subckt tune vctl vref ifine icoarse vdd vss
cin vctl vss 0.5p
rf ifine vss 1k
rc icoarse vss 1k
.ends tune
