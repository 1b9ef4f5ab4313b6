v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_bias, reference mirror and clamp reference} -200 -760 0 0 0.6 0.6 {}
C {iopin.sym} -180 -660 0 1 {name=p1 lab=VDD}
C {iopin.sym} -180 -630 0 1 {name=p2 lab=VSS}
C {ipin.sym} -180 -600 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -180 -570 0 0 {name=p4 lab=VBT1}
C {opin.sym} -180 -540 0 0 {name=p5 lab=VBT2}
C {opin.sym} -180 -510 0 0 {name=p6 lab=VBC}
C {opin.sym} -180 -480 0 0 {name=p7 lab=VBI}
C {opin.sym} -180 -450 0 0 {name=p8 lab=VBO}
C {opin.sym} -180 -420 0 0 {name=p9 lab=IMON}

N -200 -440 2440 -440 {}
C {lab_pin.sym} -200 -440 0 0 {name=l1 lab=VDD}
N -200 800 2700 800 {}
C {lab_pin.sym} -200 800 0 0 {name=l2 lab=VSS}

T {reference diode and mirror legs} -20 560 0 0 0.3 0.3 {}
N -200 300 20 300 {}
C {lab_pin.sym} -200 300 0 0 {name=l3 lab=IBIAS}
N 20 300 20 370 {}
N -20 340 20 340 {}
N 20 340 1880 340 {}
N -20 340 -20 400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN0 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {reference diode, 10 uA,
long for matching} 30 460 0 0 0.2 0.2 {}
N 20 400 20 430 {}
N 20 430 20 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {10 uA leg} 330 460 0 0 0.2 0.2 {}
N 280 340 280 400 {}
N 320 400 320 430 {}
N 320 430 320 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MN2 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {10 uA leg} 1030 460 0 0 0.2 0.2 {}
N 980 340 980 400 {}
N 1020 400 1020 430 {}
N 1020 430 1020 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MN4 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {10 uA leg} 1430 460 0 0 0.2 0.2 {}
N 1380 340 1380 400 {}
N 1420 400 1420 430 {}
N 1420 430 1420 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 400 0 0 {name=MN3 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {10 uA leg} 1930 460 0 0 0.2 0.2 {}
N 1880 340 1880 400 {}
N 1920 400 1920 430 {}
N 1920 430 1920 800 {}

T {pmos bias diodes and monitor copy} 300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 1 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {tail unit diode, 10 uA} 330 -425 0 0 0.2 0.2 {}
N 320 -440 320 -330 {}
N 320 -300 320 -330 {}
N 360 -300 480 -300 {}
N 360 -300 360 -230 {}
N 360 -230 320 -230 {}
N 320 -270 320 370 {}
N 320 -100 420 -100 {}
C {lab_pin.sym} 420 -100 0 1 {name=l4 lab=VBT1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MIM l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {10 uA out to the ATEST
pad in bias mode} 530 -425 0 0 0.2 0.2 {}
N 520 -440 520 -330 {}
N 520 -300 520 -330 {}
N 520 -270 520 -180 {}
C {lab_pin.sym} 520 -180 0 1 {name=l5 lab=IMON}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {cascode bias, 1/10 of the
unit sets VBT2 low} 1030 -425 0 0 0.2 0.2 {}
N 1020 -440 1020 -330 {}
N 1020 -300 1020 -330 {}
N 980 -300 980 -230 {}
N 980 -230 1020 -230 {}
N 1020 -270 1020 370 {}
N 1020 -100 1120 -100 {}
C {lab_pin.sym} 1120 -100 0 1 {name=l6 lab=VBT2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {output source diode,
unit of M12} 1430 -425 0 0 0.2 0.2 {}
N 1420 -440 1420 -330 {}
N 1420 -300 1420 -330 {}
N 1380 -300 1380 -230 {}
N 1380 -230 1420 -230 {}
N 1420 -270 1420 370 {}
N 1420 -100 1520 -100 {}
C {lab_pin.sym} 1520 -100 0 1 {name=l7 lab=VBO}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MP3a l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {clamp-current diode,
L 20 as MIG and MIB} 1830 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MP3b l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {clamp-current diode} 2030 -425 0 0 0.2 0.2 {}
N 1820 -440 1820 -330 {}
N 2020 -440 2020 -330 {}
N 1820 -300 1820 -330 {}
N 2020 -300 2020 -330 {}
N 1780 -300 1780 -230 {}
N 1980 -300 1980 -230 {}
N 1820 -270 1820 -230 {}
N 2020 -270 2020 -230 {}
N 1700 -230 2380 -230 {}
C {lab_pin.sym} 1700 -230 0 0 {name=l8 lab=VBI}
N 1920 -230 1920 370 {}

T {clamp reference, VBC = VGS(MC) + 0.45 V} 2200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MPCa l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {5 uA into the reference} 2230 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MPCb l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {10 uA in all} 2430 -425 0 0 0.2 0.2 {}
N 2220 -440 2220 -330 {}
N 2420 -440 2420 -330 {}
N 2220 -300 2220 -330 {}
N 2420 -300 2420 -330 {}
N 2180 -300 2180 -230 {}
N 2380 -300 2380 -230 {}
N 2220 -270 2220 -30 {}
N 2420 -270 2420 -30 {}
N 2220 -150 2420 -150 {}
N 2420 -150 2520 -150 {}
C {lab_pin.sym} 2520 -150 0 1 {name=l9 lab=VBC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MCRa l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {replica of MC, same density} 2230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MCRb l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {replica of MC} 2430 45 0 0 0.2 0.2 {}
N 2180 0 2180 -90 {}
N 2180 -90 2220 -90 {}
N 2380 0 2380 -90 {}
N 2380 -90 2420 -90 {}
N 2220 0 2230 0 {}
N 2230 0 2230 -50 {}
N 2230 -50 2270 -50 {}
C {lab_pin.sym} 2270 -50 0 1 {name=l10 lab=VSS}
N 2420 0 2430 0 {}
N 2430 0 2430 -50 {}
N 2430 -50 2470 -50 {}
C {lab_pin.sym} 2470 -50 0 1 {name=l11 lab=VSS}
N 2220 30 2220 80 {}
N 2420 30 2420 80 {}
N 2220 80 2420 80 {}
N 2420 80 2700 80 {}
C {lab_wire.sym} 2600 80 0 0 {name=l12 lab=CS}
N 2700 80 2700 130 {}
C {sg13g2_pr/rppd.sym} 2700 160 0 0 {name=RC1 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5.6 kOhm unit, 45 kOhm sets
A near 0.45 V for load
headroom at ff hot} 2460 130 0 0 0.2 0.2 {}
N 2700 190 2700 210 {}
C {lab_wire.sym} 2700 200 0 0 {name=l13 lab=R1}
C {sg13g2_pr/rppd.sym} 2700 240 0 0 {name=RC2 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 270 2700 290 {}
C {lab_wire.sym} 2700 280 0 0 {name=l14 lab=R2}
C {sg13g2_pr/rppd.sym} 2700 320 0 0 {name=RC3 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 350 2700 370 {}
C {lab_wire.sym} 2700 360 0 0 {name=l15 lab=R3}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=RC4 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 430 2700 450 {}
C {lab_wire.sym} 2700 440 0 0 {name=l16 lab=R4}
C {sg13g2_pr/rppd.sym} 2700 480 0 0 {name=RC5 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 510 2700 530 {}
C {lab_wire.sym} 2700 520 0 0 {name=l17 lab=R5}
C {sg13g2_pr/rppd.sym} 2700 560 0 0 {name=RC6 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 590 2700 610 {}
C {lab_wire.sym} 2700 600 0 0 {name=l18 lab=R6}
C {sg13g2_pr/rppd.sym} 2700 640 0 0 {name=RC7 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 670 2700 690 {}
C {lab_wire.sym} 2700 680 0 0 {name=l19 lab=R7}
C {sg13g2_pr/rppd.sym} 2700 720 0 0 {name=RC8 w=2u l=43.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 750 2700 800 {}
