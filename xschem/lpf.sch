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
  R: rppd w=1u l=11u b=0 (no bends, for LVS), 2.90 kohm at tt (3.22 kohm slow,
    2.60 kohm fast: the kit's sheet corners and temperature). R sets the proportional
    step Icp*R and with it the loop's bandwidth: with the detector's gain taken at its
    lock point the model gives 9.6 / 11.3 / 11.1 MHz at full rate at tt / slow / fast and
    9.4 / 8.0 / 9.3 MHz at half rate (row 4 to 12), which leaves room for the drawn pump's
    3 to 6.5 % more current; at l=12.6u (3.31 kohm) slow stood at 13.1 MHz
    (docs/failures/loop-bandwidth-detector-gain-fit.md). w=1u is the charge pump's
    reference resistor width, so the sheet and width spread cancel in Icp*R (Icp goes as
    1/R_ref).
  C: cap_cmim w=3u l=3u, 0.015 pF at tt (1.5 fF/um2 plus the edge term; +-10% over
    the cap corners): the loop node's capacitance is now mostly the charge pump's own
    output and tune's input. With R the ripple pole is at 850 MHz with the pump, 291 MHz
    with tune's input too at tt (benches/lpf.sp, schematic, 2026-12-25; the drawn cell as
    extracted in signoff/loop.toml's lpf bench: 207 / 186 / 230 MHz at tt / slow / fast),
    some 20 times the loop's bandwidth. The loop takes the tuning paths as
    measured (beryl.charac.tuning), whose fine path keeps a pole near 170 to 370 MHz and
    a 6 % fall in gain above 40 kHz; every degree of phase the ripple pole takes at the
    crossover raises the jitter transfer's -3 dB bandwidth by about 1.7 % and its
    peaking, and with the 16 x 16 um capacitor of the earlier sheet (a loaded pole near
    75 MHz at tt, 65 at slow) the slow corner's bandwidth stood over the row's 12 MHz
    once the fine path's pole was in the model (docs/failures/vco-fine-input-pole.md).
    A 50 ps, 50 uA pulse (2.5 fC) moves vctl by about 12 mV on the loaded node's 0.2 pF,
    at the detector's 2.5 to 5 GHz rate, where the fine path's measured response has
    fallen to 0.08 to 0.25 by 1 GHz and falls on above it, and the coarse path passes
    nothing.
  Wire: none in this schematic (the drawn cell, layout/lpf.tcl, gives it through its extraction:
  4.3 fF in all, vctl 1.9 fF, CI's run at a3205fa, where this sheet's estimate was 2 fF).} 740 -400 0 0 0.3 0.3 {}
C {iopin.sym} 60 -300 0 1 {name=p1 lab=vctl}
C {iopin.sym} 60 -270 0 1 {name=p2 lab=vref}
C {iopin.sym} 60 -240 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R
w=1u
l=11u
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
w=3u
l=3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -230 1 0 {name=l3 lab=vctl}
C {lab_pin.sym} 320 -170 3 0 {name=l4 lab=vss}
