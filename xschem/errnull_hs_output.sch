v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_hs_output, mirrored class-A output stage} -200 -760 0 0 0.6 0.6 {}
C {iopin.sym} -180 -660 0 1 {name=p1 lab=VDD}
C {iopin.sym} -180 -630 0 1 {name=p2 lab=VSS}
C {ipin.sym} -180 -600 0 0 {name=p3 lab=B}
C {ipin.sym} -180 -570 0 0 {name=p4 lab=D}
C {opin.sym} -180 -540 0 0 {name=p5 lab=OUT}
C {ipin.sym} -180 -510 0 0 {name=p6 lab=VBO}
T {D high turns MS off, F falls and M13 pulls OUT down beside the M12 sink.} 0 -640 0 0 0.25 0.25 {}

N -200 -440 1400 -440 {}
C {lab_pin.sym} -200 -440 0 0 {name=l1 lab=VDD}
N -200 300 1400 300 {}
C {lab_pin.sym} -200 300 0 0 {name=l2 lab=VSS}

T {slew boost} 40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MS l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
T {detector, holds F high
while M11 conducts} 150 -280 0 0 0.2 0.2 {}
N 20 -440 20 -290 {}
N 20 -260 20 -290 {}
N -200 -260 -100 -260 {}
N -100 -260 -20 -260 {}
C {lab_pin.sym} -200 -260 0 0 {name=l3 lab=D}
N -100 -260 -100 -360 {}
N -100 -360 820 -360 {}
N 820 -360 1250 -360 {}
N 1250 -360 1250 -260 {}
N 20 -230 20 60 {}
N 20 60 20 130 {}
N 20 60 430 60 {}
C {lab_wire.sym} 300 60 0 0 {name=l4 lab=F}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {pull-down on F, 1 uA} 150 140 0 0 0.2 0.2 {}
N 20 160 20 190 {}
N 20 190 20 300 {}
N -200 160 -20 160 {}
C {lab_pin.sym} -200 160 0 0 {name=l5 lab=VBO}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 60 0 0 {name=M13 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {boost follower, sinks
while OUT falls} 600 40 0 0 0.2 0.2 {}
N 470 30 470 -20 {}
N 470 90 470 300 {}
N 470 60 480 60 {}
N 480 60 480 10 {}
N 480 10 520 10 {}
C {lab_pin.sym} 520 10 0 1 {name=l6 lab=VDD}

T {nested Miller compensation} 700 -320 0 0 0.3 0.3 {}
N 470 -20 820 -20 {}
N 820 -20 1290 -20 {}
N 1290 -20 1460 -20 {}
N 1460 -20 1620 -20 {}
N 1620 -20 1780 -20 {}
N 1780 -20 1940 -20 {}
N 1940 -20 2200 -20 {}
C {lab_pin.sym} 2200 -20 0 1 {name=l7 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 820 -50 0 0 {name=Cc2 model=cap_cmim w=45u l=45u spiceprefix=X m=1}
T {inner loop} 930 -70 0 0 0.2 0.2 {}
N 820 -80 820 -360 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -50 0 0 {name=Cc1a model=cap_cmim w=62u l=62u spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1620 -50 0 0 {name=Cc1b model=cap_cmim w=62u l=62u spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1780 -50 0 0 {name=Cc1c model=cap_cmim w=62u l=62u spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1940 -50 0 0 {name=Cc1d model=cap_cmim w=62u l=62u spiceprefix=X m=1}
T {outer loop, unit of four} 2060 -60 0 0 0.2 0.2 {}
N 1460 -80 1460 -110 {}
N 1620 -80 1620 -110 {}
N 1780 -80 1780 -110 {}
N 1940 -80 1940 -110 {}
N 1460 -110 1620 -110 {}
N 1620 -110 1780 -110 {}
N 1780 -110 1940 -110 {}
C {lab_wire.sym} 1700 -110 0 0 {name=l8 lab=N1}
C {sg13g2_pr/rppd.sym} 1940 -140 2 1 {name=Rc1 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero resistor} 2060 -160 0 0 0.2 0.2 {}
N 1940 -170 1940 -220 {}
C {lab_pin.sym} 1940 -220 1 0 {name=l9 lab=B}

T {driver and sink} 1100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1270 -260 0 0 {name=M11 l=0.5u w=640u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=124.6p ad=121.6p ps=684.9u pd=664.3u}
T {driver, 24 times
the density of M7} 1420 -280 0 0 0.2 0.2 {}
N 1290 -440 1290 -290 {}
N 1290 -260 1290 -290 {}
N 1290 -230 1290 -20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 1 {name=M12a l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
T {sink unit, 60 uA} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 160 0 0 {name=M12b l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
T {sink unit, 120 uA in all} 1480 140 0 0 0.2 0.2 {}
N 1220 130 1220 60 {}
N 1360 130 1360 60 {}
N 1220 60 1290 60 {}
N 1290 60 1360 60 {}
N 1290 60 1290 -20 {}
N 1260 160 1290 160 {}
N 1290 160 1320 160 {}
N 1290 160 1290 230 {}
C {lab_pin.sym} 1290 230 3 0 {name=l10 lab=VBO}
N 1220 160 1220 190 {}
N 1360 160 1360 190 {}
N 1220 190 1220 300 {}
N 1360 190 1360 300 {}
