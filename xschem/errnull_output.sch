v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_output, class-A stage with nested Miller compensation} -200 -760 0 0 0.6 0.6 {}
C {iopin.sym} -180 -660 0 1 {name=p1 lab=VDD}
C {iopin.sym} -180 -630 0 1 {name=p2 lab=VSS}
C {ipin.sym} -180 -600 0 0 {name=p3 lab=B}
C {ipin.sym} -180 -570 0 0 {name=p4 lab=D}
C {opin.sym} -180 -540 0 0 {name=p5 lab=OUT}
C {ipin.sym} -180 -510 0 0 {name=p6 lab=VBO}
T {D low turns MS off, F rises and M13 pulls OUT up beside the M12 source.} 0 -640 0 0 0.25 0.25 {}

N -200 -440 1400 -440 {}
C {lab_pin.sym} -200 -440 0 0 {name=l1 lab=VDD}
N -200 300 1900 300 {}
C {lab_pin.sym} -200 300 0 0 {name=l2 lab=VSS}

T {slew boost} -20 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {detector pull-up,
1 uA} 150 -320 0 0 0.2 0.2 {}
N 20 -440 20 -330 {}
N 20 -300 20 -330 {}
N -200 -300 -20 -300 {}
C {lab_pin.sym} -200 -300 0 0 {name=l3 lab=VBO}
N 20 -270 20 -100 {}
N 20 -100 20 90 {}
N 20 -100 430 -100 {}
C {lab_wire.sym} 300 -100 0 0 {name=l4 lab=F}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MS l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {detector, 3 uA at rest,
lets F rise when D falls} 150 100 0 0 0.2 0.2 {}
N 20 150 20 300 {}
N 20 120 20 150 {}
N -200 120 -100 120 {}
N -100 120 -20 120 {}
C {lab_pin.sym} -200 120 0 0 {name=l5 lab=D}
N -100 120 -100 220 {}
N -100 220 820 220 {}
N 820 220 1250 220 {}
N 1250 220 1250 120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -100 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {slew boost, on only
while D is pulled low} 600 -120 0 0 0.2 0.2 {}
N 470 -440 470 -130 {}
N 470 -70 470 -20 {}
N 470 -100 480 -100 {}
N 480 -100 480 -150 {}
N 480 -150 520 -150 {}
C {lab_pin.sym} 520 -150 0 1 {name=l6 lab=VSS}

T {nested Miller compensation} 700 -80 0 0 0.3 0.3 {}
N 470 -20 820 -20 {}
N 820 -20 1290 -20 {}
N 1290 -20 1460 -20 {}
N 1460 -20 1540 -20 {}
N 1540 -20 1620 -20 {}
N 1620 -20 1700 -20 {}
N 1700 -20 1900 -20 {}
C {lab_pin.sym} 1900 -20 0 1 {name=l7 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 820 10 0 0 {name=Cc2 model=cap_cmim w=30u l=30u spiceprefix=X m=1}
T {inner Miller,
about 1.4 pF} 930 0 0 0 0.2 0.2 {}
N 820 40 820 220 {}
C {sg13g2_pr/cap_cmim.sym} 1460 10 0 0 {name=Cc1a model=cap_cmim w=62u l=62u spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1540 10 0 0 {name=Cc1b model=cap_cmim w=62u l=62u spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1620 10 0 0 {name=Cc1c model=cap_cmim w=62u l=62u spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1700 10 0 0 {name=Cc1d model=cap_cmim w=62u l=62u spiceprefix=X m=1}
T {outer Miller, about 23 pF, sets UGB
near gm1/Cc1, four units as the kit
allows 5625 um2 for each MIM} 1780 20 0 0 0.2 0.2 {}
N 1460 40 1460 70 {}
N 1540 40 1540 70 {}
N 1620 40 1620 70 {}
N 1700 40 1700 70 {}
N 1460 70 1700 70 {}
C {lab_wire.sym} 1700 55 0 0 {name=l8 lab=N1}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=Rc1 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 kOhm, puts the Cc1 zero
near the output pole} 1720 160 0 0 0.2 0.2 {}
N 1700 130 1700 180 {}
C {lab_pin.sym} 1700 180 0 0 {name=l9 lab=B}

T {driver and current source} 1100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 1 {name=M12a l=2u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.6p ad=18.6p ps=103.7u pd=103.7u}
T {source half, 90 uA,
9 bias units} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 0 {name=M12b l=2u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.6p ad=18.6p ps=103.7u pd=103.7u}
T {source half, 180 uA in all,
output pole above 3 UGB} 1480 -320 0 0 0.2 0.2 {}
N 1220 -440 1220 -330 {}
N 1360 -440 1360 -330 {}
N 1220 -300 1220 -330 {}
N 1360 -300 1360 -330 {}
N 1260 -300 1290 -300 {}
N 1290 -300 1320 -300 {}
N 1290 -300 1290 -370 {}
C {lab_pin.sym} 1290 -370 1 0 {name=l10 lab=VBO}
N 1220 -270 1220 -200 {}
N 1360 -270 1360 -200 {}
N 1220 -200 1290 -200 {}
N 1290 -200 1360 -200 {}
N 1290 -200 1290 -20 {}
N 1290 -20 1290 90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1270 120 0 0 {name=M11 l=0.5u w=380u ng=38 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.2p ad=72.2p ps=415u pd=394.4u}
T {driver, gm near 5 mS at
180 uA, density of M7} 1420 100 0 0 0.2 0.2 {}
N 1290 150 1290 300 {}
N 1290 120 1290 150 {}
