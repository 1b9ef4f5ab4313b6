v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_hs_bias, bias of the high-side amplifier} -200 -760 0 0 0.6 0.6 {}
C {iopin.sym} -180 -660 0 1 {name=p1 lab=VDD}
C {iopin.sym} -180 -630 0 1 {name=p2 lab=VSS}
C {ipin.sym} -180 -600 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -180 -570 0 0 {name=p4 lab=VBT1}
C {opin.sym} -180 -540 0 0 {name=p5 lab=VBT2}
C {opin.sym} -180 -510 0 0 {name=p6 lab=VBC}
C {opin.sym} -180 -480 0 0 {name=p7 lab=VBI}
C {opin.sym} -180 -450 0 0 {name=p8 lab=VBO}
C {opin.sym} -180 -420 0 0 {name=p9 lab=IMON}

N -200 -440 3300 -440 {}
C {lab_pin.sym} -200 -440 0 0 {name=l1 lab=VDD}
N -200 900 3020 900 {}
C {lab_pin.sym} -200 900 0 0 {name=l2 lab=VSS}

T {reference diode and the PMOS mirror} 100 -560 0 0 0.3 0.3 {}
N -200 400 20 400 {}
C {lab_pin.sym} -200 400 0 0 {name=l3 lab=IBIAS}
N 20 400 20 440 {}
N 20 440 20 470 {}
N -20 440 20 440 {}
N -20 440 -20 500 {}
N 20 440 280 440 {}
N 280 440 280 500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MN0 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {takes the 10 uA
reference} 30 560 0 0 0.2 0.2 {}
N 20 500 20 530 {}
N 20 530 20 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {10 uA into the
PMOS diode} 330 560 0 0 0.2 0.2 {}
N 320 500 320 530 {}
N 320 530 320 900 {}
N 320 -230 320 470 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 1 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {PMOS diode} 330 -425 0 0 0.2 0.2 {}
N 320 -440 320 -330 {}
N 320 -300 320 -330 {}
N 320 -270 320 -230 {}
N 360 -300 360 -230 {}
N 320 -230 360 -230 {}
N 360 -230 980 -230 {}
C {lab_wire.sym} 700 -230 0 0 {name=l4 lab=VBP}

T {NMOS bias diodes} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {10 uA} 1030 -425 0 0 0.2 0.2 {}
N 1020 -440 1020 -330 {}
N 1020 -300 1020 -330 {}
N 980 -300 980 -230 {}
N 980 -230 1380 -230 {}
N 1020 -270 1020 400 {}
N 1020 400 1120 400 {}
C {lab_pin.sym} 1120 400 0 1 {name=l5 lab=VBT1}
N 1020 400 1020 440 {}
N 1020 440 1020 470 {}
N 980 440 1020 440 {}
N 980 440 980 500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MNT l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {tail diode,
the tail unit} 1030 560 0 0 0.2 0.2 {}
N 1020 500 1020 530 {}
N 1020 530 1020 900 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {10 uA} 1430 -425 0 0 0.2 0.2 {}
N 1420 -440 1420 -330 {}
N 1420 -300 1420 -330 {}
N 1380 -300 1380 -230 {}
N 1380 -230 1780 -230 {}
N 1420 -270 1420 400 {}
N 1420 400 1520 400 {}
C {lab_pin.sym} 1520 400 0 1 {name=l6 lab=VBT2}
N 1420 400 1420 440 {}
N 1420 440 1420 470 {}
N 1380 440 1420 440 {}
N 1380 440 1380 500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MNC l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {cascode gate} 1430 560 0 0 0.2 0.2 {}
N 1420 500 1420 530 {}
N 1420 530 1420 900 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MP5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {10 uA} 1830 -425 0 0 0.2 0.2 {}
N 1820 -440 1820 -330 {}
N 1820 -300 1820 -330 {}
N 1780 -300 1780 -230 {}
N 1780 -230 2180 -230 {}
N 1820 -270 1820 400 {}
N 1820 400 1920 400 {}
C {lab_pin.sym} 1920 400 0 1 {name=l7 lab=VBO}
N 1820 400 1820 440 {}
N 1820 440 1820 470 {}
N 1780 440 1820 440 {}
N 1780 440 1780 500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MN4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {sink diode,
the M12 density} 1830 560 0 0 0.2 0.2 {}
N 1820 500 1820 530 {}
N 1820 530 1820 900 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MP4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {10 uA} 2230 -425 0 0 0.2 0.2 {}
N 2220 -440 2220 -330 {}
N 2220 -300 2220 -330 {}
N 2180 -300 2180 -230 {}
N 2180 -230 2580 -230 {}
N 2220 -270 2220 400 {}
N 2220 400 2320 400 {}
C {lab_pin.sym} 2320 400 0 1 {name=l8 lab=VBI}
N 2220 400 2220 440 {}
N 2220 440 2220 470 {}
N 2180 440 2220 440 {}
N 2180 440 2180 500 {}
N 2220 440 2380 440 {}
N 2380 440 2380 500 {}
N 2380 440 2420 440 {}
N 2420 440 2420 470 {}
N 2420 440 2780 440 {}
N 2780 440 2780 500 {}
N 2780 440 2980 440 {}
N 2980 440 2980 500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=MN3a l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {clamp source diode,
5 uA each} 2230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MN3b l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {clamp source diode} 2430 620 0 0 0.2 0.2 {}
N 2220 500 2220 530 {}
N 2220 530 2220 900 {}
N 2420 500 2420 530 {}
N 2420 530 2420 900 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MIM l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {monitor copy} 2630 -425 0 0 0.2 0.2 {}
N 2620 -440 2620 -330 {}
N 2620 -300 2620 -330 {}
N 2580 -300 2580 -230 {}
N 2620 -270 2620 -150 {}
N 2620 -150 2700 -150 {}
C {lab_pin.sym} 2700 -150 0 1 {name=l9 lab=IMON}

T {clamp reference, VBC one VSG under VDD - 0.45 V} 2600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3300 -410 0 0 {name=RC1 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {45 kOhm in all
at 10 uA} 3080 -420 0 0 0.2 0.2 {}
N 3300 -380 3300 -360 {}
C {lab_wire.sym} 3300 -370 0 0 {name=l10 lab=R1}
C {sg13g2_pr/rppd.sym} 3300 -330 0 0 {name=RC2 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -300 3300 -280 {}
C {lab_wire.sym} 3300 -290 0 0 {name=l11 lab=R2}
C {sg13g2_pr/rppd.sym} 3300 -250 0 0 {name=RC3 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -220 3300 -200 {}
C {lab_wire.sym} 3300 -210 0 0 {name=l12 lab=R3}
C {sg13g2_pr/rppd.sym} 3300 -170 0 0 {name=RC4 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -140 3300 -120 {}
C {lab_wire.sym} 3300 -130 0 0 {name=l13 lab=R4}
C {sg13g2_pr/rppd.sym} 3300 -90 0 0 {name=RC5 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -60 3300 -40 {}
C {lab_wire.sym} 3300 -50 0 0 {name=l14 lab=R5}
C {sg13g2_pr/rppd.sym} 3300 -10 0 0 {name=RC6 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 20 3300 40 {}
C {lab_wire.sym} 3300 30 0 0 {name=l15 lab=R6}
C {sg13g2_pr/rppd.sym} 3300 70 0 0 {name=RC7 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 100 3300 120 {}
C {lab_wire.sym} 3300 110 0 0 {name=l16 lab=R7}
C {sg13g2_pr/rppd.sym} 3300 150 0 0 {name=RC8 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 180 3020 180 {}
N 3020 180 2820 180 {}
C {lab_wire.sym} 3160 180 0 0 {name=l17 lab=CS}
N 2820 180 2820 230 {}
N 3020 180 3020 230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 260 0 0 {name=MCRa l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
T {replica of MC} 2830 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 260 0 0 {name=MCRb l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
T {replica of MC} 3030 110 0 0 0.2 0.2 {}
N 2820 260 2830 260 {}
N 2830 260 2830 210 {}
N 2830 210 2870 210 {}
C {lab_pin.sym} 2870 210 0 1 {name=l18 lab=VDD}
N 3020 260 3030 260 {}
N 3030 260 3030 210 {}
N 3030 210 3070 210 {}
C {lab_pin.sym} 3070 210 0 1 {name=l19 lab=VDD}
N 2780 260 2780 340 {}
N 2780 340 2820 340 {}
N 2820 290 2820 340 {}
N 2820 340 2980 340 {}
N 2980 260 2980 340 {}
N 2980 340 3020 340 {}
N 3020 290 3020 340 {}
N 3020 340 3120 340 {}
C {lab_pin.sym} 3120 340 0 1 {name=l20 lab=VBC}
N 2820 340 2820 470 {}
N 3020 340 3020 470 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=MNCa l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {5 uA each, as MIG} 2830 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=MNCb l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {10 uA in all} 3030 620 0 0 0.2 0.2 {}
N 2820 500 2820 530 {}
N 2820 530 2820 900 {}
N 3020 500 3020 530 {}
N 3020 530 3020 900 {}
