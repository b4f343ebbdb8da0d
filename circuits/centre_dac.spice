* centre_dac: six-bit binary-weighted PMOS current DAC that centres the VCO, from a kit-resistor
* reference, sourcing its current into the VCO's icentre pin.
*
* Topology: one reference branch, a PMOS diode (m=10 units) from vdd over an rppd to vss; an
* always-on source of 14 units; for bit k, 2^k unit PMOS sources, each in series with a PMOS switch
* whose gate is the bit inverted by a CMOS inverter in the cell (bit = 1: current on). The unit
* sources are the diode's unit (w=4 u, l=2 u), so every weight is a count of identical devices.
*   icentre = 14 x Iu + code x Iu, Iu = I(reference) / 10 = (vdd - Vsg) / (10 R)
* The reference is of the same kind as the VCO's and tune's ((supply - Vgs) / rppd), so the DAC's
* current follows the ones it adds to.
*
* Ports: code_0..code_5 icentre vdd vss
*   code_k  CMOS (0 / vdd), code_0 the LSB; static during operation (set by the logic's frequency
*           acquisition, or by a deck's sources).
*   icentre 44 uA at code 0, 3.14 uA a step, 242 uA at code 63 (tt, into 0.42 V; centre_dac
*           bench; 2.55 uA a step slow, 3.95 fast); within 0.4 % from 0.3 to 0.6 V on the pin.
*   vdd 1.2 V, vss.
*
* Sizes and reasons:
*   unit source w=4 u l=2 u: about 3.1 uA at Vsg near 0.55 V; l=2 u for matching (the DAC's steps
*     are 33 to 63 MHz of VCO frequency over the corners, about a twelfth of the analog range of
*     +-0.5 GHz, so that adjacent codes overlap widely) and output resistance.
*   reference: rppd w=1 u l=83 u (about 21.6 kohm) from the diode's gate/drain to vss, 31 uA;
*     vdd current 0.27 mA at code 63 (tt), output included.
*   always-on part (14 units): keeps the VCO's pin diode above 0.3 V at code 0 and places code 0
*     below the slowest lock point, so that the code range covers the corners (codes at lock in the
*     vco bench: 51 slow, 30 tt, 17 fast).
*   switches: PMOS w=2 u l=0.13 u a unit, about 50 mV at the full 200 uA, small against the source's
*     0.6 V of headroom. Inverters: minimum-size CMOS, static.
*   wire: none added (a compact array beside the VCO's pin).
.subckt centre_dac code_0 code_1 code_2 code_3 code_4 code_5 icentre vdd vss
* reference: PMOS diode (10 units) over an rppd to vss
xrr pg vss vss rppd w=1u l=83u b=0
xmd pg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=10
* always-on part, 14 units
xmo icentre pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=14
* bits: 2^k units each
xb0 code_0 pg icentre vdd vss centre_dac_bit n=1
xb1 code_1 pg icentre vdd vss centre_dac_bit n=2
xb2 code_2 pg icentre vdd vss centre_dac_bit n=4
xb3 code_3 pg icentre vdd vss centre_dac_bit n=8
xb4 code_4 pg icentre vdd vss centre_dac_bit n=16
xb5 code_5 pg icentre vdd vss centre_dac_bit n=32
.ends centre_dac

* One bit: n unit sources (gate pg) in series with n unit switches, on while c = 1 (gate cb = not c).
.subckt centre_dac_bit c pg out vdd vss n=1
xinvp cb c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn cb c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xms ds pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m={n}
xsw out cb ds vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={n}
.ends centre_dac_bit
