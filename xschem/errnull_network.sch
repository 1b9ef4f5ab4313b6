v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_network, gain-of-10 difference network} 0 -240 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_network.txt} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=SENSE_P}
C {ipin.sym} -300 30 0 0 {name=p2 lab=SENSE_N}
C {ipin.sym} -300 60 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 90 0 0 {name=p4 lab=OUT}
C {opin.sym} -300 120 0 0 {name=p5 lab=NETP}
C {opin.sym} -300 150 0 0 {name=p6 lab=NETN}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1P w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=SENSE_P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=NETP}
T {10 kOhm unit, 2 um wide for 1/f noise and matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2P1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=NETP}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=STRING_P1}
T {R2 = ten units in series} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2P2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=STRING_P1}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=STRING_P2}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R2P3 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=STRING_P2}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=STRING_P3}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R2P4 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l9 lab=STRING_P3}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=STRING_P4}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2P5 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l11 lab=STRING_P4}
C {lab_pin.sym} 1800 30 0 1 {name=l12 lab=STRING_P5}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R2P6 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=STRING_P5}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=STRING_P6}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=R2P7 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 230 0 1 {name=l15 lab=STRING_P6}
C {lab_pin.sym} 360 290 0 1 {name=l16 lab=STRING_P7}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R2P8 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 1 {name=l17 lab=STRING_P7}
C {lab_pin.sym} 720 290 0 1 {name=l18 lab=STRING_P8}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=R2P9 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 1 {name=l19 lab=STRING_P8}
C {lab_pin.sym} 1080 290 0 1 {name=l20 lab=STRING_P9}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=R2P10 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 230 0 1 {name=l21 lab=STRING_P9}
C {lab_pin.sym} 1440 290 0 1 {name=l22 lab=VREF}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=R1N w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 1 {name=l23 lab=SENSE_N}
C {lab_pin.sym} 1800 290 0 1 {name=l24 lab=NETN}
T {same unit as R1P for ratio matching} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R2N1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l25 lab=NETN}
C {lab_pin.sym} 0 550 0 1 {name=l26 lab=STRING_N1}
C {sg13g2_pr/rppd.sym} 360 520 0 0 {name=R2N2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 490 0 1 {name=l27 lab=STRING_N1}
C {lab_pin.sym} 360 550 0 1 {name=l28 lab=STRING_N2}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=R2N3 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 0 1 {name=l29 lab=STRING_N2}
C {lab_pin.sym} 720 550 0 1 {name=l30 lab=STRING_N3}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=R2N4 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 490 0 1 {name=l31 lab=STRING_N3}
C {lab_pin.sym} 1080 550 0 1 {name=l32 lab=STRING_N4}
C {sg13g2_pr/rppd.sym} 1440 520 0 0 {name=R2N5 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 490 0 1 {name=l33 lab=STRING_N4}
C {lab_pin.sym} 1440 550 0 1 {name=l34 lab=STRING_N5}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=R2N6 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l35 lab=STRING_N5}
C {lab_pin.sym} 1800 550 0 1 {name=l36 lab=STRING_N6}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R2N7 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l37 lab=STRING_N6}
C {lab_pin.sym} 0 810 0 1 {name=l38 lab=STRING_N7}
C {sg13g2_pr/rppd.sym} 360 780 0 0 {name=R2N8 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 750 0 1 {name=l39 lab=STRING_N7}
C {lab_pin.sym} 360 810 0 1 {name=l40 lab=STRING_N8}
C {sg13g2_pr/rppd.sym} 720 780 0 0 {name=R2N9 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 1 {name=l41 lab=STRING_N8}
C {lab_pin.sym} 720 810 0 1 {name=l42 lab=STRING_N9}
C {sg13g2_pr/rppd.sym} 1080 780 0 0 {name=R2N10 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 1 {name=l43 lab=STRING_N9}
C {lab_pin.sym} 1080 810 0 1 {name=l44 lab=OUT}
C {capa.sym} 1440 780 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1440 750 0 1 {name=l45 lab=NETP}
C {lab_pin.sym} 1440 810 0 1 {name=l46 lab=VSS}
T {tap to the mux} 1380 840 0 0 0.2 0.2 {}
C {capa.sym} 1800 780 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1800 750 0 1 {name=l47 lab=STRING_P1}
C {lab_pin.sym} 1800 810 0 1 {name=l48 lab=VSS}
C {capa.sym} 0 1040 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l49 lab=STRING_P2}
C {lab_pin.sym} 0 1070 0 1 {name=l50 lab=VSS}
C {capa.sym} 360 1040 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 360 1010 0 1 {name=l51 lab=STRING_P3}
C {lab_pin.sym} 360 1070 0 1 {name=l52 lab=VSS}
C {capa.sym} 720 1040 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 720 1010 0 1 {name=l53 lab=STRING_P4}
C {lab_pin.sym} 720 1070 0 1 {name=l54 lab=VSS}
C {capa.sym} 1080 1040 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 1080 1010 0 1 {name=l55 lab=STRING_P5}
C {lab_pin.sym} 1080 1070 0 1 {name=l56 lab=VSS}
C {capa.sym} 1440 1040 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 1440 1010 0 1 {name=l57 lab=STRING_P6}
C {lab_pin.sym} 1440 1070 0 1 {name=l58 lab=VSS}
C {capa.sym} 1800 1040 0 0 {name=Cw8 value=2f m=1}
C {lab_pin.sym} 1800 1010 0 1 {name=l59 lab=STRING_P7}
C {lab_pin.sym} 1800 1070 0 1 {name=l60 lab=VSS}
C {capa.sym} 0 1300 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l61 lab=STRING_P8}
C {lab_pin.sym} 0 1330 0 1 {name=l62 lab=VSS}
C {capa.sym} 360 1300 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 360 1270 0 1 {name=l63 lab=STRING_P9}
C {lab_pin.sym} 360 1330 0 1 {name=l64 lab=VSS}
C {capa.sym} 720 1300 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 720 1270 0 1 {name=l65 lab=NETN}
C {lab_pin.sym} 720 1330 0 1 {name=l66 lab=VSS}
T {tap to the mux} 660 1360 0 0 0.2 0.2 {}
C {capa.sym} 1080 1300 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1080 1270 0 1 {name=l67 lab=STRING_N1}
C {lab_pin.sym} 1080 1330 0 1 {name=l68 lab=VSS}
C {capa.sym} 1440 1300 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 1440 1270 0 1 {name=l69 lab=STRING_N2}
C {lab_pin.sym} 1440 1330 0 1 {name=l70 lab=VSS}
C {capa.sym} 1800 1300 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l71 lab=STRING_N3}
C {lab_pin.sym} 1800 1330 0 1 {name=l72 lab=VSS}
C {capa.sym} 0 1560 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l73 lab=STRING_N4}
C {lab_pin.sym} 0 1590 0 1 {name=l74 lab=VSS}
C {capa.sym} 360 1560 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 360 1530 0 1 {name=l75 lab=STRING_N5}
C {lab_pin.sym} 360 1590 0 1 {name=l76 lab=VSS}
C {capa.sym} 720 1560 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 720 1530 0 1 {name=l77 lab=STRING_N6}
C {lab_pin.sym} 720 1590 0 1 {name=l78 lab=VSS}
C {capa.sym} 1080 1560 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 1080 1530 0 1 {name=l79 lab=STRING_N7}
C {lab_pin.sym} 1080 1590 0 1 {name=l80 lab=VSS}
C {capa.sym} 1440 1560 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 1440 1530 0 1 {name=l81 lab=STRING_N8}
C {lab_pin.sym} 1440 1590 0 1 {name=l82 lab=VSS}
C {capa.sym} 1800 1560 0 0 {name=Cw20 value=2f m=1}
C {lab_pin.sym} 1800 1530 0 1 {name=l83 lab=STRING_N9}
C {lab_pin.sym} 1800 1590 0 1 {name=l84 lab=VSS}
