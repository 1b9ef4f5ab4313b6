v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_network, gain-of-10 difference network} -1900 -1040 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_network.txt} -1900 -1000 0 0 0.3 0.3 {}
C {ipin.sym} -2200 -800 0 0 {name=p1 lab=SENSE_P}
C {ipin.sym} -2200 -770 0 0 {name=p2 lab=SENSE_N}
C {ipin.sym} -2200 -740 0 0 {name=p3 lab=VREF}
C {ipin.sym} -2200 -710 0 0 {name=p4 lab=OUT}
C {opin.sym} -2200 -680 0 0 {name=p5 lab=NETP}
C {opin.sym} -2200 -650 0 0 {name=p6 lab=NETN}
C {iopin.sym} -2200 -620 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} -1900 -450 0 0 {name=R1PA1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1540 -450 0 0 {name=R1PA2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1180 -450 0 0 {name=R1PB1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -820 -450 0 0 {name=R1PB2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1900 -150 0 0 {name=R2P1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1540 -150 0 0 {name=R2P2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1180 -150 0 0 {name=R2P3 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -820 -150 0 0 {name=R2P4 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -460 -150 0 0 {name=R2P5 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -100 -150 0 0 {name=R2P6 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 260 -150 0 0 {name=R2P7 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -150 0 0 {name=R2P8 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 980 -150 0 0 {name=R2P9 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1340 -150 0 0 {name=R2P10 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 -450 0 0 {name=R1NA1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -40 -450 0 0 {name=R1NA2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 -450 0 0 {name=R1NB1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 -450 0 0 {name=R1NB2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1900 150 0 0 {name=R2N1 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1540 150 0 0 {name=R2N2 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1180 150 0 0 {name=R2N3 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -820 150 0 0 {name=R2N4 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -460 150 0 0 {name=R2N5 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -100 150 0 0 {name=R2N6 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 260 150 0 0 {name=R2N7 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 150 0 0 {name=R2N8 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 980 150 0 0 {name=R2N9 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1340 150 0 0 {name=R2N10 w=2u l=77.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1PA1 to R1PB2: R1 = two strings of two 10 kOhm units in parallel, 10 kOhm with half a unit's sigma} -1800 -800 0 0 0.25 0.25 {}
T {R2P1 to R2P10: R2 = ten 10 kOhm units in series, 2 um wide for 1/f noise and matching} -1800 -770 0 0 0.25 0.25 {}
T {R1NA1 to R1NB2: same units as the P side, in one array} -1800 -740 0 0 0.25 0.25 {}
T {R2N1 to R2N10: same units as the P side, in one array} -1800 -710 0 0 0.25 0.25 {}
C {lab_pin.sym} -1900 -480 0 0 {name=l1 lab=SENSE_P}
C {lab_pin.sym} -1900 -420 0 0 {name=l2 lab=R1_PA}
C {lab_pin.sym} -1540 -480 0 0 {name=l3 lab=R1_PA}
C {lab_pin.sym} -1540 -420 0 0 {name=l4 lab=NETP}
C {lab_pin.sym} -1180 -480 0 0 {name=l5 lab=SENSE_P}
C {lab_pin.sym} -1180 -420 0 0 {name=l6 lab=R1_PB}
C {lab_pin.sym} -820 -480 0 0 {name=l7 lab=R1_PB}
C {lab_pin.sym} -820 -420 0 0 {name=l8 lab=NETP}
C {lab_pin.sym} -1900 -180 0 0 {name=l9 lab=NETP}
C {lab_pin.sym} -1900 -120 0 0 {name=l10 lab=STRING_P1}
C {lab_pin.sym} -1540 -180 0 0 {name=l11 lab=STRING_P1}
C {lab_pin.sym} -1540 -120 0 0 {name=l12 lab=STRING_P2}
C {lab_pin.sym} -1180 -180 0 0 {name=l13 lab=STRING_P2}
C {lab_pin.sym} -1180 -120 0 0 {name=l14 lab=STRING_P3}
C {lab_pin.sym} -820 -180 0 0 {name=l15 lab=STRING_P3}
C {lab_pin.sym} -820 -120 0 0 {name=l16 lab=STRING_P4}
C {lab_pin.sym} -460 -180 0 0 {name=l17 lab=STRING_P4}
C {lab_pin.sym} -460 -120 0 0 {name=l18 lab=STRING_P5}
C {lab_pin.sym} -100 -180 0 0 {name=l19 lab=STRING_P5}
C {lab_pin.sym} -100 -120 0 0 {name=l20 lab=STRING_P6}
C {lab_pin.sym} 260 -180 0 0 {name=l21 lab=STRING_P6}
C {lab_pin.sym} 260 -120 0 0 {name=l22 lab=STRING_P7}
C {lab_pin.sym} 620 -180 0 0 {name=l23 lab=STRING_P7}
C {lab_pin.sym} 620 -120 0 0 {name=l24 lab=STRING_P8}
C {lab_pin.sym} 980 -180 0 0 {name=l25 lab=STRING_P8}
C {lab_pin.sym} 980 -120 0 0 {name=l26 lab=STRING_P9}
C {lab_pin.sym} 1340 -180 0 0 {name=l27 lab=STRING_P9}
C {lab_pin.sym} 1340 -120 0 0 {name=l28 lab=VREF}
C {lab_pin.sym} -400 -480 0 0 {name=l29 lab=SENSE_N}
C {lab_pin.sym} -400 -420 0 0 {name=l30 lab=R1_NA}
C {lab_pin.sym} -40 -480 0 0 {name=l31 lab=R1_NA}
C {lab_pin.sym} -40 -420 0 0 {name=l32 lab=NETN}
C {lab_pin.sym} 320 -480 0 0 {name=l33 lab=SENSE_N}
C {lab_pin.sym} 320 -420 0 0 {name=l34 lab=R1_NB}
C {lab_pin.sym} 680 -480 0 0 {name=l35 lab=R1_NB}
C {lab_pin.sym} 680 -420 0 0 {name=l36 lab=NETN}
C {lab_pin.sym} -1900 120 0 0 {name=l37 lab=NETN}
C {lab_pin.sym} -1900 180 0 0 {name=l38 lab=STRING_N1}
C {lab_pin.sym} -1540 120 0 0 {name=l39 lab=STRING_N1}
C {lab_pin.sym} -1540 180 0 0 {name=l40 lab=STRING_N2}
C {lab_pin.sym} -1180 120 0 0 {name=l41 lab=STRING_N2}
C {lab_pin.sym} -1180 180 0 0 {name=l42 lab=STRING_N3}
C {lab_pin.sym} -820 120 0 0 {name=l43 lab=STRING_N3}
C {lab_pin.sym} -820 180 0 0 {name=l44 lab=STRING_N4}
C {lab_pin.sym} -460 120 0 0 {name=l45 lab=STRING_N4}
C {lab_pin.sym} -460 180 0 0 {name=l46 lab=STRING_N5}
C {lab_pin.sym} -100 120 0 0 {name=l47 lab=STRING_N5}
C {lab_pin.sym} -100 180 0 0 {name=l48 lab=STRING_N6}
C {lab_pin.sym} 260 120 0 0 {name=l49 lab=STRING_N6}
C {lab_pin.sym} 260 180 0 0 {name=l50 lab=STRING_N7}
C {lab_pin.sym} 620 120 0 0 {name=l51 lab=STRING_N7}
C {lab_pin.sym} 620 180 0 0 {name=l52 lab=STRING_N8}
C {lab_pin.sym} 980 120 0 0 {name=l53 lab=STRING_N8}
C {lab_pin.sym} 980 180 0 0 {name=l54 lab=STRING_N9}
C {lab_pin.sym} 1340 120 0 0 {name=l55 lab=STRING_N9}
C {lab_pin.sym} 1340 180 0 0 {name=l56 lab=OUT}
