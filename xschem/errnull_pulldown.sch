v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull input pull-down, 200 kOhm} -400 -575 0 0 0.4 0.4 {}
C {iopin.sym} -580 -560 0 1 {name=p1 lab=PIN}
C {iopin.sym} -580 -530 0 1 {name=p2 lab=VSS}
T {Value from an ngspice op run of this cell, 27 C: 200.0 kOhm at res_typ (1.2 V and 0.1 V on PIN),
180.1 kOhm at res_bcs, 219.9 kOhm at res_wcs; at res_typ 198.1 kOhm at -40 C and 204.0 kOhm at 125 C.} -400 -520 0 0 0.2 0.2 {}

N -600 -380 0 -380 {}
C {lab_pin.sym} -600 -380 0 0 {name=l1 sig_type=std_logic lab=PIN}
N 0 -380 0 -330 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {40 kOhm: 0.5 um minimum width, 78.5 um
keeps each segment under 100 um} 130 -310 0 0 0.18 0.18 {}
N 0 -270 0 -250 {}
N 0 -250 0 -230 {}
N 0 -250 -40 -250 {}
C {lab_wire.sym} -40 -250 0 0 {name=l2 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {same as R1} 130 -210 0 0 0.18 0.18 {}
N 0 -170 0 -150 {}
N 0 -150 0 -130 {}
N 0 -150 -40 -150 {}
C {lab_wire.sym} -40 -150 0 0 {name=l3 sig_type=std_logic lab=TAP2}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R3
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {same as R1} 130 -110 0 0 0.18 0.18 {}
N 0 -70 0 -50 {}
N 0 -50 0 -30 {}
N 0 -50 -40 -50 {}
C {lab_wire.sym} -40 -50 0 0 {name=l4 sig_type=std_logic lab=TAP3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {same as R1} 130 -10 0 0 0.18 0.18 {}
N 0 30 0 50 {}
N 0 50 0 70 {}
N 0 50 -40 50 {}
C {lab_wire.sym} -40 50 0 0 {name=l5 sig_type=std_logic lab=TAP4}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R5
w=0.5u
l=78.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {same as R1} 130 90 0 0 0.18 0.18 {}
N 0 130 0 240 {}

N -600 240 0 240 {}
C {lab_pin.sym} -600 240 0 0 {name=l6 sig_type=std_logic lab=VSS}
