v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad_esd: one receiver input pad with its ESD diodes and the wire to the core.

Names: the instance names here are the sheet's; the netlist that `make netlist` writes (circuits/pad_esd.spice)
puts the prefix x in front of each kit device and subcircuit (ddn here is xddn there).

Topology: the pad's capacitance to substrate (a cap_cmim from pad to vss, sized as the pad
would be); the kit's primary ESD diodes at the pad: diodevdd_2kv (pad to the upper rail) and
diodevss_2kv (vss to pad); the wire from the pad to the termination and CTLE inputs as the
kit's parasitic wire resistance and capacitance (the Rparasitic and cparasitic models, written
out as R and C elements scaled by the kit's corner factors res_rpara and cap_cpara). No secondary resistor: the termination sits at
the core, and any series resistance would add to the 50 ohm that the pad sees.

Ports: pad core vdd vss
  pad   the bond pad; at the termination common mode vcm (1.09 to 1.21 V over corners) with up
        to +-0.2 V of signal.
  core  the same node after the wire, to term and ctle.
  vdd   the ESD diodes' upper rail. In the lane this port is tied to vcc (2.5 V): the pad swings
        to about 1.4 V, which would forward-bias a diode to the 1.2 V rail at the fast corner.
  vss   ground.

Sizes and the capacitance each side (tt, pad at 1.15 V, vdd port at 2.5 V; benches/pad.py
measures the cell alone at 1 and 5 GHz and writes it to its log, pad_bench.log):
  pad: 80 um x 80 um, a stack of Metal2 to TopMetal2 with no Metal1 under it. Its capacitance
    to substrate is Metal2's, from the kit's nominal Magic extraction rules: area 18.18 aF/um2 x
    6400 um2 = 116 fF, fringe 34.8 aF/um x 320 um = 11 fF, so 127 fF. Drawn as cap_cmim
    w = l = 9.15 um (1.5 fF/um2 x 83.7 um2 + 0.04 fF/um x 36.6 um = 127 fF); the cmim's
    +-10% corner spread stands for the oxide's.
  diodevdd_2kv and diodevss_2kv, m = 1: reverse biased by about 1.35 V and 1.15 V they add
    about 21 fF and 24 fF (cj0 x area 30 fF and 33 fF at 0 V). The diodevdd's substrate
    diode sits between the rails, not on the pad.
  wire: 20 um of TopMetal from the pad to the diodes and the cell's edge, 0.1 ohm x res_rpara,
    and 2 fF x cap_cpara (20 um x 0.1 fF/um) at the core end; the lane adds the 40 um from
    there to term and ctle.
  In all about 175 fF a side at tt (190 fF slow, 160 fF fast, the cmim and diodes following
  their corners), near the 200 fF of pad and ESD that the specification gives the channel's
  far end.} 1400 -350 0 0 0.25 0.25 {}
T {pad} 260 -300 0 0 0.3 0.3 {}
T {ESD diodes} 520 -300 0 0 0.3 0.3 {}
T {wire} 900 -300 0 0 0.3 0.3 {}
C {iopin.sym} 100 -250 0 0 {name=p1 lab=pad}
C {iopin.sym} 100 -220 0 0 {name=p2 lab=core}
C {iopin.sym} 100 -190 0 0 {name=p3 lab=vdd}
C {iopin.sym} 100 -160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=cpad model=cap_cmim w=9.15e-6 l=9.15e-6 m=1 spiceprefix=x}
C {lab_pin.sym} 300 -230 0 0 {name=cpad_p lab=pad}
C {lab_pin.sym} 300 -170 0 0 {name=cpad_m lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 550 -200 0 0 {name=dup model=diodevdd_2kv m=1 spiceprefix=x}
C {lab_pin.sym} 550 -230 0 0 {name=dup_vdd lab=vdd}
C {lab_pin.sym} 550 -170 0 0 {name=dup_pad lab=pad}
C {lab_pin.sym} 520 -200 0 0 {name=dup_vss lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 750 -200 0 0 {name=ddn model=diodevss_2kv m=1 spiceprefix=x}
C {lab_pin.sym} 720 -200 0 0 {name=ddn_vdd lab=vdd}
C {lab_pin.sym} 750 -230 0 0 {name=ddn_pad lab=pad}
C {lab_pin.sym} 750 -170 0 0 {name=ddn_vss lab=vss}
C {res.sym} 950 -200 0 0 {name=Rw m=1 value=\{0.1*res_rpara\}}
C {lab_pin.sym} 950 -230 0 0 {name=Rw_p lab=pad}
C {lab_pin.sym} 950 -170 0 0 {name=Rw_m lab=core}
C {capa.sym} 1100 -200 0 0 {name=Ccw m=1 value=\{2e-15*cap_cpara\}}
C {lab_pin.sym} 1100 -230 0 0 {name=Ccw_p lab=core}
C {lab_pin.sym} 1100 -170 0 0 {name=Ccw_m lab=vss}
