v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {centre_dac: six-bit binary-weighted PMOS current DAC that centres the VCO, from a kit-resistor
reference, sourcing its current into the VCO's icentre pin.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/centre_dac.spice)
puts the prefix x in front of each kit device and subcircuit (b0 here is xb0 there).

Topology: one reference branch, a PMOS diode (m=10 units) from vdd over an rppd to vss; an
always-on source of 14 units; for bit k, 2^k unit PMOS sources, each in series with a PMOS switch
whose gate is the bit inverted by a CMOS inverter in the cell (bit = 1: current on). The unit
sources are the diode's unit (w=4 u, l=2 u), so every weight is a count of identical devices.
  icentre = 14 x Iu + code x Iu, Iu = I(reference) / 10 = (vdd - Vsg) / (10 R)
The reference is of the same kind as the VCO's and tune's ((supply - Vgs) / rppd), so the DAC's
current follows the ones it adds to.

Ports: code_0..code_5 icentre vdd vss
  code_k  CMOS (0 / vdd), code_0 the LSB; static during operation (set by the logic's frequency
          acquisition, or by a deck's sources).
  icentre 44 uA at code 0, 3.14 uA a step, 242 uA at code 63 (tt, into 0.42 V; centre_dac
          bench; 2.55 uA a step slow, 3.95 fast); within 0.4 % from 0.3 to 0.6 V on the pin.
  vdd 1.2 V, vss.

Sizes and reasons:
  unit source w=4 u l=2 u: about 3.1 uA at Vsg near 0.55 V; l=2 u for matching (the DAC's steps
    are 33 to 63 MHz of VCO frequency over the corners, about a twelfth of the analog range of
    +-0.5 GHz, so that adjacent codes overlap widely) and output resistance.
  reference: rppd w=1 u l=83 u (about 21.6 kohm) from the diode's gate/drain to vss, 31 uA;
    vdd current 0.27 mA at code 63 (tt), output included.
  always-on part (14 units): keeps the VCO's pin diode above 0.3 V at code 0 and places code 0
    below the slowest lock point, so that the code range covers the corners (codes at lock in the
    vco bench: 51 slow, 30 tt, 17 fast).
  switches: PMOS w=2 u l=0.13 u a unit, about 50 mV at the full 200 uA, small against the source's
    0.6 V of headroom. Inverters: minimum-size CMOS, static.
  wire: none added (a compact array beside the VCO's pin).} 1100 -900 0 0 0.25 0.25 {}
T {reference, diode and always-on source} 150 -700 0 0 0.3 0.3 {}
T {bits: 2^k units each} 150 -380 0 0 0.3 0.3 {}
C {ipin.sym} -100 -700 0 0 {name=p1 lab=code_0}
C {ipin.sym} -100 -670 0 0 {name=p2 lab=code_1}
C {ipin.sym} -100 -640 0 0 {name=p3 lab=code_2}
C {ipin.sym} -100 -610 0 0 {name=p4 lab=code_3}
C {ipin.sym} -100 -580 0 0 {name=p5 lab=code_4}
C {ipin.sym} -100 -550 0 0 {name=p6 lab=code_5}
C {iopin.sym} -100 -500 0 0 {name=p7 lab=icentre}
C {iopin.sym} -100 -450 0 0 {name=p8 lab=vdd}
C {iopin.sym} -100 -420 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=md w=4u l=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=x}
N 220 -630 220 -650 {}
C {lab_pin.sym} 220 -650 0 1 {name=md_s lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=md_g lab=pg}
N 220 -570 220 -550 {}
C {lab_pin.sym} 220 -550 0 1 {name=md_d lab=pg}
N 220 -600 290 -600 {}
C {lab_pin.sym} 290 -600 0 1 {name=md_b lab=vdd}
C {sg13g2_pr/rppd.sym} 220 -470 0 0 {name=rr w=1u l=83u model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 220 -500 0 0 {name=rr_p lab=pg}
C {lab_pin.sym} 220 -440 0 0 {name=rr_m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=mo w=4u l=2u ng=1 m=14 model=sg13_lv_pmos spiceprefix=x}
N 520 -630 520 -650 {}
C {lab_pin.sym} 520 -650 0 1 {name=mo_s lab=vdd}
C {lab_pin.sym} 480 -600 0 0 {name=mo_g lab=pg}
N 520 -570 520 -550 {}
C {lab_pin.sym} 520 -550 0 1 {name=mo_d lab=icentre}
N 520 -600 590 -600 {}
C {lab_pin.sym} 590 -600 0 1 {name=mo_b lab=vdd}
C {centre_dac_bit.sym} 250 -250 0 0 {name=xb0 n=1}
C {lab_pin.sym} 170 -270 0 0 {name=xb0_c lab=code_0}
C {lab_pin.sym} 170 -230 0 0 {name=xb0_pg lab=pg}
C {lab_pin.sym} 330 -250 0 1 {name=xb0_out lab=icentre}
C {lab_pin.sym} 250 -320 0 1 {name=xb0_vdd lab=vdd}
C {lab_pin.sym} 250 -180 0 1 {name=xb0_vss lab=vss}
C {centre_dac_bit.sym} 550 -250 0 0 {name=xb1 n=2}
C {lab_pin.sym} 470 -270 0 0 {name=xb1_c lab=code_1}
C {lab_pin.sym} 470 -230 0 0 {name=xb1_pg lab=pg}
C {lab_pin.sym} 630 -250 0 1 {name=xb1_out lab=icentre}
C {lab_pin.sym} 550 -320 0 1 {name=xb1_vdd lab=vdd}
C {lab_pin.sym} 550 -180 0 1 {name=xb1_vss lab=vss}
C {centre_dac_bit.sym} 850 -250 0 0 {name=xb2 n=4}
C {lab_pin.sym} 770 -270 0 0 {name=xb2_c lab=code_2}
C {lab_pin.sym} 770 -230 0 0 {name=xb2_pg lab=pg}
C {lab_pin.sym} 930 -250 0 1 {name=xb2_out lab=icentre}
C {lab_pin.sym} 850 -320 0 1 {name=xb2_vdd lab=vdd}
C {lab_pin.sym} 850 -180 0 1 {name=xb2_vss lab=vss}
C {centre_dac_bit.sym} 250 -50 0 0 {name=xb3 n=8}
C {lab_pin.sym} 170 -70 0 0 {name=xb3_c lab=code_3}
C {lab_pin.sym} 170 -30 0 0 {name=xb3_pg lab=pg}
C {lab_pin.sym} 330 -50 0 1 {name=xb3_out lab=icentre}
C {lab_pin.sym} 250 -120 0 1 {name=xb3_vdd lab=vdd}
C {lab_pin.sym} 250 20 0 1 {name=xb3_vss lab=vss}
C {centre_dac_bit.sym} 550 -50 0 0 {name=xb4 n=16}
C {lab_pin.sym} 470 -70 0 0 {name=xb4_c lab=code_4}
C {lab_pin.sym} 470 -30 0 0 {name=xb4_pg lab=pg}
C {lab_pin.sym} 630 -50 0 1 {name=xb4_out lab=icentre}
C {lab_pin.sym} 550 -120 0 1 {name=xb4_vdd lab=vdd}
C {lab_pin.sym} 550 20 0 1 {name=xb4_vss lab=vss}
C {centre_dac_bit.sym} 850 -50 0 0 {name=xb5 n=32}
C {lab_pin.sym} 770 -70 0 0 {name=xb5_c lab=code_5}
C {lab_pin.sym} 770 -30 0 0 {name=xb5_pg lab=pg}
C {lab_pin.sym} 930 -50 0 1 {name=xb5_out lab=icentre}
C {lab_pin.sym} 850 -120 0 1 {name=xb5_vdd lab=vdd}
C {lab_pin.sym} 850 20 0 1 {name=xb5_vss lab=vss}
