v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull input pull-down, 200 kOhm} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -360 -440 0 0 {name=p1 lab=PIN}
C {iopin.sym} -360 -400 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=PIN}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=TAP1}
T {40 kOhm: 0.5 um minimum width, 78.5 um
keeps each segment under 100 um} 120 -310 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 0 -170 0 0 {name=l4 sig_type=std_logic lab=TAP2}
T {same as R1} 120 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R3
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=TAP3}
T {same as R1} 120 -110 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=TAP4}
T {same as R1} 120 -10 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R5
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 0 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {same as R1} 120 90 0 0 0.18 0.18 {}
C {capa.sym} 400 100 0 0 {name=Cw1
m=1
value=2f}
C {lab_pin.sym} 400 70 0 0 {name=l11 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 400 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 550 100 0 0 {name=Cw2
m=1
value=2f}
C {lab_pin.sym} 550 70 0 0 {name=l13 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 550 130 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 700 100 0 0 {name=Cw3
m=1
value=2f}
C {lab_pin.sym} 700 70 0 0 {name=l15 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 700 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 850 100 0 0 {name=Cw4
m=1
value=2f}
C {lab_pin.sym} 850 70 0 0 {name=l17 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 850 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire loads} 400 160 0 0 0.2 0.2 {}
T {Value from an ngspice op run of this cell, 27 C: 200.0 kOhm at res_typ (1.2 V and 0.1 V on PIN),
180.1 kOhm at res_bcs, 219.9 kOhm at res_wcs; at res_typ 198.1 kOhm at -40 C and 204.0 kOhm at 125 C.} -400 260 0 0 0.2 0.2 {}
