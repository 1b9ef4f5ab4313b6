v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull level shifter, 1.2 V to VDD} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -180 -680 0 1 {name=p1 lab=VDD}
C {iopin.sym} -180 -650 0 1 {name=p2 lab=VSS}
C {ipin.sym} -180 -620 0 0 {name=p3 lab=IN}
C {opin.sym} -180 -590 0 0 {name=p4 lab=EN}
C {opin.sym} -180 -560 0 0 {name=p5 lab=EN_B}
T {IN high pulls X low against the always-on pull-up; X returns to VDD through the pull-up only.} 0 -680 0 0 0.2 0.2 {}
T {Static current flows only while IN is high: 1.5 uA at tt, 2.5 uA at most (ff, -40 C, 3.6 V).} 0 -650 0 0 0.2 0.2 {}

N -200 -440 1600 -440 {}
C {lab_pin.sym} -200 -440 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -200 240 1600 240 {}
C {lab_pin.sym} -200 240 0 0 {name=l2 sig_type=std_logic lab=VSS}

T {ratioed input stage} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=M1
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
T {pull-up upper half: minimum W, maximum L; two in series
hold the test-mode current to 1.5 uA (2.5 uA at ff, -40 C, 3.6 V)} 100 -360 0 0 0.18 0.18 {}
N 20 -440 20 -370 {}
N 20 -370 20 -340 {}
N -20 -340 -60 -340 {}
N -60 -340 -60 -250 {}
N -60 -250 -60 -160 {}
N -60 -160 -20 -160 {}
N -60 -250 -120 -250 {}
C {lab_pin.sym} -120 -250 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 -310 20 -250 {}
N 20 -250 20 -190 {}
N 20 -250 120 -250 {}
C {lab_wire.sym} 90 -250 0 0 {name=l4 sig_type=std_logic lab=MIDDLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M2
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
T {pull-up lower half: same as M1} 100 -170 0 0 0.18 0.18 {}
N 20 -160 30 -160 {}
N 30 -160 30 -210 {}
N 30 -210 70 -210 {}
C {lab_pin.sym} 70 -210 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 -130 20 -40 {}
N 20 -40 20 30 {}
N 20 -40 360 -40 {}
C {lab_wire.sym} 200 -40 0 0 {name=l7 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M3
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
T {pull-down: about 2.4 kOhm on at ss, -40 C with a 1.08 V gate,
so X sits near 5 mV against the 2.1 uA pull-up} 100 40 0 0 0.18 0.18 {}
N -200 60 -20 60 {}
C {lab_pin.sym} -200 60 0 0 {name=l8 sig_type=std_logic lab=IN}
N 20 60 20 90 {}
N 20 90 20 240 {}
N 360 -40 440 -40 {}

T {X inverter} 480 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -160 0 0 {name=M4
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
T {X inverter: small, as X rises slowly (25 to 40 ns)
through the weak pull-up; P twice N for a mid-rail threshold} 600 -180 0 0 0.18 0.18 {}
N 520 -440 520 -190 {}
N 520 -190 520 -160 {}
N 480 -160 440 -160 {}
N 440 -160 440 -40 {}
N 440 -40 440 60 {}
N 440 60 480 60 {}
N 520 -130 520 -40 {}
N 520 -40 520 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=M5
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
T {X inverter: minimum-area N} 600 40 0 0 0.18 0.18 {}
N 520 60 520 90 {}
N 520 90 520 240 {}
N 520 -40 840 -40 {}
C {lab_wire.sym} 660 -40 0 0 {name=l9 sig_type=std_logic lab=XN}
N 840 -40 900 -40 {}

T {EN_B driver} 940 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -160 0 0 {name=M6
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
T {EN_B driver: drives a few um of
transmission gate within a few ns} 1060 -180 0 0 0.18 0.18 {}
N 980 -440 980 -190 {}
N 980 -190 980 -160 {}
N 940 -160 900 -160 {}
N 900 -160 900 -40 {}
N 900 -40 900 60 {}
N 900 60 940 60 {}
N 980 -130 980 -40 {}
N 980 -40 980 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 60 0 0 {name=M7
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
T {EN_B driver: N half of P width} 1060 40 0 0 0.18 0.18 {}
N 980 60 980 90 {}
N 980 90 980 240 {}
N 980 -40 1220 -40 {}
N 1220 -40 1280 -40 {}
N 1220 -40 1220 -100 {}
C {lab_pin.sym} 1220 -100 1 0 {name=l10 sig_type=std_logic lab=EN_B}

T {EN driver} 1320 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -160 0 0 {name=M8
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
T {EN driver: same as EN_B driver} 1440 -180 0 0 0.18 0.18 {}
N 1360 -440 1360 -190 {}
N 1360 -190 1360 -160 {}
N 1320 -160 1280 -160 {}
N 1280 -160 1280 -40 {}
N 1280 -40 1280 60 {}
N 1280 60 1320 60 {}
N 1360 -130 1360 -40 {}
N 1360 -40 1360 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 60 0 0 {name=M9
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
T {EN driver: same as EN_B driver} 1440 40 0 0 0.18 0.18 {}
N 1360 60 1360 90 {}
N 1360 90 1360 240 {}
N 1360 -40 1600 -40 {}
C {lab_pin.sym} 1600 -40 0 1 {name=l11 sig_type=std_logic lab=EN}
