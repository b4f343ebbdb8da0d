v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the lane's two reference voltages, vcm for the termination and vref for the loop.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/bias.spice)
puts the prefix x in front of each kit device and subcircuit (cc here is xcc there).

Topology: two rppd dividers, each bypassed by a cap_cmim to vss.
  vcm  = 0.46 vcc: rppd 5.4 kohm from vcc to vcm, 4.6 kohm from vcm to vss, 20 pF to vss.
  vref = vdd / 2 : rppd 6.0 kohm from vdd to vref, 6.0 kohm from vref to vss, 20 pF to vss.
The two resistors of a divider have one width (1 um) and no bends, so the sheet's corners and
temperature cancel in the ratio; the heads (about 36 ohm a resistor at w = 1 um, from the
kit's rzspec) are counted in the lengths. No ideal source, no active device.

Ports: vcm vref vcc vdd vss
  vcm   0.46 vcc: 1.15 V at tt (1.09 V slow, 1.21 V fast), inside the CTLE's 1.05 to 1.25 V
        input range. It is the termination's common-mode node: the AC ground of the two 50 ohm
        legs' midpoint, and the DC path of the CTLE's base currents (through the legs).
  vref  vdd / 2: 0.60 V at tt (0.57 V slow, 0.63 V fast), the loop's reference: the lpf's
        resistor returns to it, so the charge pump's current flows into it; zero on average in
        lock.
  vcc, vdd  2.5 V and 1.2 V supplies; vss ground (the resistor bodies, the capacitors' bottom
        plates).

Impedances and currents (tt):
  vcm divider, 10 kohm in all: 0.25 mA from vcc (0.63 mW). Its Thevenin resistance, 2.48 kohm,
    carries the CTLE's base currents (about 2 x 2.5 uA at tt, twice that at the slow corner's
    lower beta and higher tail): a droop of about 12 mV at tt, 25 mV at worst, inside the
    input range. A tenth of that resistance would cost ten times the current for no gain: the
    common-mode return at signal frequencies is the capacitor's, not the divider's.
  vcm bypass, 20 pF (cap_cmim w = l = 58 um, m = 4): 8 ohm at 1 GHz, well under the 25 ohm the
    two legs present in parallel, so the common mode of the pad pair sees a terminated node
    from about 300 MHz up; with the 2.48 kohm it low-passes vcc's noise into vcm at 3.2 MHz.
  vref divider, 12 kohm in all: 0.10 mA from vdd (0.12 mW). Thevenin resistance 3.0 kohm.
    The pump's current reaches vref through the lpf's 2.9 kohm, after the ripple capacitor
    has taken everything above about 120 MHz; the average is zero in lock, and the
    pattern-dependent part (PRBS7 repeats at 79 MHz) meets the bypass: 20 pF is 100 ohm at
    79 MHz, so a 25 uA imbalance moves vref by about 2.5 mV. A sustained 10 uA (a loop far
    from lock) would move it by 30 mV; vctl - vref, what the tune block converts, does not
    depend on vref's impedance, since the lpf's resistor sits between the two.
  vref bypass, 20 pF (cap_cmim w = l = 58 um, m = 4): corner with the 3 kohm at 2.7 MHz, below
    the loop's 4 to 12 MHz bandwidth, so vref is held by the capacitor across the loop's band.
  Wire: each output leaves the block on 50 um (5 fF, cparasitic); both nets are DC nodes, so
    the wire only adds to their bypass.} 1150 -700 0 0 0.25 0.25 {}
T {vcm = 0.46 vcc} 150 -520 0 0 0.3 0.3 {}
T {vref = vdd / 2} 650 -520 0 0 0.3 0.3 {}
T {wire} 480 -350 0 0 0.3 0.3 {}
C {opin.sym} -100 -500 0 0 {name=p1 lab=vcm}
C {opin.sym} -100 -470 0 0 {name=p2 lab=vref}
C {iopin.sym} -100 -420 0 0 {name=p3 lab=vcc}
C {iopin.sym} -100 -390 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -360 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=rc1 w=1e-6 l=20.76e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=rc1_p lab=vcc}
C {lab_pin.sym} 200 -370 0 0 {name=rc1_m lab=vcm}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=rc2 w=1e-6 l=17.66e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 200 -280 0 0 {name=rc2_p lab=vcm}
C {lab_pin.sym} 200 -220 0 0 {name=rc2_m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 -250 0 0 {name=cc model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=x}
C {lab_pin.sym} 350 -280 0 0 {name=cc_p lab=vcm}
C {lab_pin.sym} 350 -220 0 0 {name=cc_m lab=vss}
C {capa.sym} 500 -250 0 0 {name=Cwc m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 500 -280 0 0 {name=Cwc_p lab=vcm}
C {lab_pin.sym} 500 -220 0 0 {name=Cwc_m lab=vss}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=rr1 w=1e-6 l=23.08e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 700 -430 0 0 {name=rr1_p lab=vdd}
C {lab_pin.sym} 700 -370 0 0 {name=rr1_m lab=vref}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=rr2 w=1e-6 l=23.08e-6 model=rppd body=vss spiceprefix=x b=0 m=1}
C {lab_pin.sym} 700 -280 0 0 {name=rr2_p lab=vref}
C {lab_pin.sym} 700 -220 0 0 {name=rr2_m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -250 0 0 {name=cr model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=x}
C {lab_pin.sym} 850 -280 0 0 {name=cr_p lab=vref}
C {lab_pin.sym} 850 -220 0 0 {name=cr_m lab=vss}
C {capa.sym} 1000 -250 0 0 {name=Cwr m=1 value=\{5e-15*cap_cpara\}}
C {lab_pin.sym} 1000 -280 0 0 {name=Cwr_p lab=vref}
C {lab_pin.sym} 1000 -220 0 0 {name=Cwr_m lab=vss}
