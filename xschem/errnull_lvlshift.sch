v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull level shifter, 1.2 V to VDD} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -360 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -360 -320 0 0 {name=p4 lab=EN}
C {opin.sym} -360 -280 0 0 {name=p5 lab=EN_B}
T {IN high pulls X low against the always-on pull-up; X returns to VDD through the pull-up only.} -400 -240 0 0 0.2 0.2 {}
T {Static current flows only while IN is high: 1.5 uA at tt, 2.5 uA at most (ff, -40 C, 3.6 V).} -400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {pull-up upper half: minimum W, maximum L; two in series
hold the test-mode current to 1.5 uA (2.5 uA at ff, -40 C, 3.6 V)} 90 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {pull-up lower half: same as M1} 90 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 140 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down: about 2.4 kOhm on at ss, -40 C with a 1.08 V gate,
so X sits near 5 mV against the 2.1 uA pull-up} 90 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M4
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l14 sig_type=std_logic lab=XN}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {X inverter: small, as X rises slowly (25 to 40 ns)
through the weak pull-up; P twice N for a mid-rail threshold} 890 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=M5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 110 0 1 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 820 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 140 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {X inverter: minimum-area N} 890 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l22 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1580 0 0 0 {name=l23 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {EN_B driver: drives a few um of
transmission gate within a few ns} 1690 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 140 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 110 0 1 {name=l25 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1620 170 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 140 0 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1620 140 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {EN_B driver: N half of P width} 1690 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M8
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2380 0 0 0 {name=l31 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 2420 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {EN driver: same as EN_B driver} 2490 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 140 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 110 0 1 {name=l33 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2420 170 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 140 0 0 {name=l35 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 2420 140 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {EN driver: same as EN_B driver} 2490 120 0 0 0.18 0.18 {}
C {capa.sym} -200 380 0 0 {name=Cw1
m=1
value=3f}
C {lab_pin.sym} -200 350 0 0 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 410 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {capa.sym} -50 380 0 0 {name=Cw2
m=1
value=2f}
C {lab_pin.sym} -50 350 0 0 {name=l39 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} -50 410 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {capa.sym} 100 380 0 0 {name=Cw3
m=1
value=3f}
C {lab_pin.sym} 100 350 0 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 100 410 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire loads} -200 440 0 0 0.2 0.2 {}
