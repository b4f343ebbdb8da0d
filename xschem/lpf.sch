v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop's resistive node, between the charge pump and the tuning paths.

Ports: vctl vref vss
  vctl  charge pump output and tune input, 0.3 to 0.9 V (vref +- 0.3 V)
  vref  loop reference (bias: vdd/2), a low-impedance node
  vss   ground; resistor body and capacitor bottom plate

Topology: rppd R from vctl to vref gives the proportional step Icp*R;
a cap_cmim from vctl to vss is the ripple capacitor.

Sizes and reasons:
  R: rppd w=1u l=12.6u b=0, 3.31 kohm at tt; Icp*R near 0.17 V with Icp = 50 uA
     (8 MHz jitter-transfer bandwidth). w=1u as the pump's reference resistor,
     so sheet and width spread cancel in Icp*R.
  C: cap_cmim 16u x 16u, 0.387 pF at tt: ripple pole 124 MHz at tt (103 slow,
     152 fast), 13 to 19 times the loop bandwidth (under 5 degrees at crossover).
  Wire load: 20 um between R and C, cparasitic 2 fF.} 40 -560 0 0 0.3 0.3 {}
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
C {capa.sym} 440 -200 0 0 {name=CW
m=1
value=\{2f*cap_cpara\}
}
C {lab_pin.sym} 440 -230 1 0 {name=l5 lab=vctl}
C {lab_pin.sym} 440 -170 3 0 {name=l6 lab=vss}
