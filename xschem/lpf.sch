v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop's resistive node, between the charge pump and the tuning paths.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/lpf.spice)
puts the prefix x in front of each kit device and subcircuit (C here is XC there).

Ports: vctl vref vss
  vctl  the charge pump's output node and the tune block's input, 0.3 to 0.9 V
        (vref +- 0.3 V); at lock it sits at vref on average and steps by Icp*R
        while the pump is on.
  vref  the loop reference (bias: vdd/2, 0.6 V at typical), a low-impedance node.
  vss   ground; the resistor body and the capacitor bottom plate.

Topology: rppd R from vctl to vref gives the proportional step Icp*R (the loop gain
Gb = Icp R Kpd Kvco / s); a cap_cmim from vctl to vss is the ripple capacitor that
smooths the 5 GHz detector pulses before the tune block.

Sizes and reasons:
  R: rppd w=1u l=12.6u b=0 (no bends, for LVS), 3.31 kohm at tt (3.68 kohm slow,
    2.97 kohm fast: the kit's sheet corners and temperature). R near 3.3 kohm with
    Icp = 50 uA gives Icp*R near 0.17 V, the loop plan's value for an 8 MHz
    jitter-transfer bandwidth. w=1u is the charge pump's reference resistor width, so
    the sheet and width spread cancel in Icp*R (Icp goes as 1/R_ref).
  C: cap_cmim w=16u l=16u, 0.387 pF at tt (1.5 fF/um2 plus the edge term; +-10% over
    the cap corners). With R it puts the ripple pole at 1/(2 pi R C) = 124 MHz at tt
    (103 MHz slow, 152 MHz fast), 13 to 19 times the 8 MHz loop bandwidth, so it
    costs under 5 degrees of phase at crossover (3.7 degrees at 8 MHz, tt). The
    charge pump's own output capacitance (about 0.1 pF) lowers the pole to about
    101 MHz at tt (benches/lpf.sp); the tune block's input adds its own share.
    A 50 ps, 50 uA pulse (2.5 fC) moves vctl by about 6.5 mV on this capacitor.
  Wire: none in this schematic (the drawn cell, layout/lpf.tcl, gives it through its extraction:
  7.3 fF in all, vctl 4.7 fF, where this sheet's estimate was 2 fF).} 740 -400 0 0 0.3 0.3 {}
C {iopin.sym} 60 -300 0 1 {name=p1 lab=vctl}
C {iopin.sym} 60 -270 0 1 {name=p2 lab=vref}
C {iopin.sym} 60 -240 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R
w=1u
l=12.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -230 1 0 {name=l1 lab=vctl}
C {lab_pin.sym} 200 -170 3 0 {name=l2 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=C
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -230 1 0 {name=l3 lab=vctl}
C {lab_pin.sym} 320 -170 3 0 {name=l4 lab=vss}
