v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_stage: one ring stage of vco. Input pair q1/q2 (tail ti) and cross-coupled pair q3/q4 (tail tl,
negative resistance) share rppd loads r1/r2 to vcc. Steering current from tl to ti shortens the stage's
regeneration and raises the frequency.
Sizes: every pair device npn13G2 Nx=1 m=3 (three of the kit's unit cells in parallel; the stage carries
about 3.4 mA in each tail at lock, tt, so a unit carries 1.15 mA at the peak of a swing and 0.6 mA on
average, under the unit's peak-fT current of about 2.5 mA; m=2 ran the units 1.5 times hotter, whose
self-heating drifts the frequency for several ns after an operating point, see vco.sch). Loads rppd
w=2u l=3.68u m=8 (about 64 ohm at tt: the previous ring's unit, eight in parallel): 0.317 V
single-ended swing at tt. Wire: none in this schematic (the drawn cell's extraction; the schematic
runs add estimated loads, see vco.sch).} 100 -900 0 0 0.25 0.25 {}
T {loads} 420 -480 0 0 0.3 0.3 {}
T {input pair           cross-coupled pair} 250 -320 0 0 0.3 0.3 {}
C {ipin.sym} -100 -400 0 0 {name=pin1 lab=inp}
C {ipin.sym} -100 -370 0 0 {name=pin2 lab=inn}
C {opin.sym} -100 -320 0 0 {name=pin3 lab=outp}
C {opin.sym} -100 -290 0 0 {name=pin4 lab=outn}
C {iopin.sym} -100 -240 0 0 {name=pin5 lab=ti}
C {iopin.sym} -100 -210 0 0 {name=pin6 lab=tl}
C {iopin.sym} -100 -160 0 0 {name=pin7 lab=vcc}
C {iopin.sym} -100 -130 0 0 {name=pin8 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=r1 w=2u l=3.68u model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 400 -430 0 0 {name=r1_p lab=vcc}
C {lab_pin.sym} 400 -370 0 0 {name=r1_m lab=outp}
C {sg13g2_pr/rppd.sym} 650 -400 0 0 {name=r2 w=2u l=3.68u model=rppd body=vss spiceprefix=x b=0 m=8}
C {lab_pin.sym} 650 -430 0 0 {name=r2_p lab=vcc}
C {lab_pin.sym} 650 -370 0 0 {name=r2_m lab=outn}
C {sg13g2_pr/npn13G2.sym} 250 -220 0 0 {name=q1 model=npn13G2 spiceprefix=x Nx=1 m=3 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 270 -250 270 -270 {}
C {lab_pin.sym} 270 -270 0 1 {name=q1_c lab=outn}
C {lab_pin.sym} 230 -220 0 0 {name=q1_b lab=inp}
N 270 -190 270 -170 {}
C {lab_pin.sym} 270 -170 0 1 {name=q1_e lab=ti}
N 270 -220 330 -220 {}
C {lab_pin.sym} 330 -220 0 1 {name=q1_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 -220 0 0 {name=q2 model=npn13G2 spiceprefix=x Nx=1 m=3 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 470 -250 470 -270 {}
C {lab_pin.sym} 470 -270 0 1 {name=q2_c lab=outp}
C {lab_pin.sym} 430 -220 0 0 {name=q2_b lab=inn}
N 470 -190 470 -170 {}
C {lab_pin.sym} 470 -170 0 1 {name=q2_e lab=ti}
N 470 -220 530 -220 {}
C {lab_pin.sym} 530 -220 0 1 {name=q2_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 650 -220 0 0 {name=q3 model=npn13G2 spiceprefix=x Nx=1 m=3 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 670 -250 670 -270 {}
C {lab_pin.sym} 670 -270 0 1 {name=q3_c lab=outn}
C {lab_pin.sym} 630 -220 0 0 {name=q3_b lab=outp}
N 670 -190 670 -170 {}
C {lab_pin.sym} 670 -170 0 1 {name=q3_e lab=tl}
N 670 -220 730 -220 {}
C {lab_pin.sym} 730 -220 0 1 {name=q3_s lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 -220 0 0 {name=q4 model=npn13G2 spiceprefix=x Nx=1 m=3 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 870 -250 870 -270 {}
C {lab_pin.sym} 870 -270 0 1 {name=q4_c lab=outp}
C {lab_pin.sym} 830 -220 0 0 {name=q4_b lab=outn}
N 870 -190 870 -170 {}
C {lab_pin.sym} 870 -170 0 1 {name=q4_e lab=tl}
N 870 -220 930 -220 {}
C {lab_pin.sym} 930 -220 0 1 {name=q4_s lab=vss}
