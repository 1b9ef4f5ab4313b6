v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull level shifter, 1.2 V to VDD} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -360 -440 0 0 {name=p0 lab=VDD}
C {iopin.sym} -360 -400 0 0 {name=p1 lab=VSS}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=IN}
C {opin.sym} -360 -320 0 0 {name=p3 lab=EN}
C {opin.sym} -360 -280 0 0 {name=p4 lab=EN_B}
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
C {lab_pin.sym} 20 -130 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=p9 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} -20 -100 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=p11 sig_type=std_logic lab=VDD}
T {pull-up upper half: minimum W, maximum L; two in series\nhold the test-mode current to 1.5 uA (2.5 uA at ff, -40 C, 3.6 V)} 90 -120 0 0 0.18 0.18 {}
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
C {lab_pin.sym} 20 -30 0 1 {name=p14 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 20 30 0 1 {name=p15 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p17 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 20 110 0 1 {name=p20 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 170 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 140 0 0 {name=p22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 140 0 1 {name=p23 sig_type=std_logic lab=VSS}
T {pull-down: about 2.4 kOhm on at ss, -40 C with a 1.08 V gate,\nso X sits near 5 mV against the 2.1 uA pull-up} 90 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4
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
C {lab_pin.sym} 620 -30 0 1 {name=p26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=p27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 580 0 0 0 {name=p28 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 0 0 1 {name=p29 sig_type=std_logic lab=VDD}
T {X inverter: small, as X rises slowly (25 to 40 ns)\nthrough the weak pull-up; P twice N for a mid-rail threshold} 690 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 140 0 0 {name=M5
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
C {lab_pin.sym} 620 110 0 1 {name=p32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 170 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 140 0 0 {name=p34 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 140 0 1 {name=p35 sig_type=std_logic lab=VSS}
T {X inverter: minimum-area N} 690 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M6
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
C {lab_pin.sym} 1220 -30 0 1 {name=p38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=p39 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1180 0 0 0 {name=p40 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 0 0 1 {name=p41 sig_type=std_logic lab=VDD}
T {EN_B driver: drives a few um of\ntransmission gate within a few ns} 1290 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=M7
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
C {lab_pin.sym} 1220 110 0 1 {name=p44 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1220 170 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 140 0 0 {name=p46 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 140 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {EN_B driver: N half of P width} 1290 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M8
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
C {lab_pin.sym} 1820 -30 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=p51 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1780 0 0 0 {name=p52 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1820 0 0 1 {name=p53 sig_type=std_logic lab=VDD}
T {EN driver: same as EN_B driver} 1890 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 140 0 0 {name=M9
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
C {lab_pin.sym} 1820 110 0 1 {name=p56 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 170 0 1 {name=p57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 140 0 0 {name=p58 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1820 140 0 1 {name=p59 sig_type=std_logic lab=VSS}
T {EN driver: same as EN_B driver} 1890 120 0 0 0.18 0.18 {}
C {capa.sym} -200 380 0 0 {name=Cw1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -200 350 0 0 {name=p62 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 410 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {capa.sym} -50 380 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -50 350 0 0 {name=p65 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} -50 410 0 0 {name=p66 sig_type=std_logic lab=VSS}
C {capa.sym} 100 380 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 100 350 0 0 {name=p68 sig_type=std_logic lab=XN}
C {lab_pin.sym} 100 410 0 0 {name=p69 sig_type=std_logic lab=VSS}
T {wire loads} -200 440 0 0 0.2 0.2 {}
