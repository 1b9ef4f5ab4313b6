v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_bias, reference mirror and clamp reference} 0 -240 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_bias.txt} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -300 90 0 0 {name=p4 lab=VBT1}
C {opin.sym} -300 120 0 0 {name=p5 lab=VBT2}
C {opin.sym} -300 150 0 0 {name=p6 lab=VBC}
C {opin.sym} -300 180 0 0 {name=p7 lab=VBI}
C {opin.sym} -300 210 0 0 {name=p8 lab=VBO}
C {opin.sym} -300 240 0 0 {name=p9 lab=IMON}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode, 10 uA, long for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=VBT1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {10 uA leg} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN2 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VBT2}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {10 uA leg} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN3 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=VBI}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {10 uA leg} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN4 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=VBO}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {10 uA leg} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=VBT1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VBT1}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDD}
T {tail unit diode, 10 uA} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VBT2}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VBT2}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {cascode bias, 1/10 of the unit sets VBT2 low} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MP3a l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=VBI}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=VBI}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=VDD}
T {clamp-current diode, 1 V overdrive} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=MP3b l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 290 0 1 {name=l33 lab=VBI}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=VBI}
C {lab_pin.sym} 740 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=VDD}
T {clamp-current diode} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=MP4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1100 290 0 1 {name=l37 lab=VBO}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=VBO}
C {lab_pin.sym} 1100 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=VDD}
T {output source diode, unit of M12} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=MPCa l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1460 290 0 1 {name=l41 lab=VBC}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=VBI}
C {lab_pin.sym} 1460 230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=VDD}
T {5 uA into the reference} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=MPCb l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 290 0 1 {name=l45 lab=VBC}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=VBI}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=VDD}
T {10 uA in all} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MCRa l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VBC}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=VBC}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=CS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {replica of MC, same density} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=MCRb l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 380 490 0 1 {name=l53 lab=VBC}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=VBC}
C {lab_pin.sym} 380 550 0 1 {name=l55 lab=CS}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=VSS}
T {replica of MC} 300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RC1 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 0 1 {name=l57 lab=CS}
C {lab_pin.sym} 720 550 0 1 {name=l58 lab=R1}
T {5 kOhm unit, 40 kOhm sets A near 0.40 V for load headroom at ff hot} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=RC2 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 490 0 1 {name=l59 lab=R1}
C {lab_pin.sym} 1080 550 0 1 {name=l60 lab=R2}
C {sg13g2_pr/rppd.sym} 1440 520 0 0 {name=RC3 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 490 0 1 {name=l61 lab=R2}
C {lab_pin.sym} 1440 550 0 1 {name=l62 lab=R3}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=RC4 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l63 lab=R3}
C {lab_pin.sym} 1800 550 0 1 {name=l64 lab=R4}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RC5 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l65 lab=R4}
C {lab_pin.sym} 0 810 0 1 {name=l66 lab=R5}
C {sg13g2_pr/rppd.sym} 360 780 0 0 {name=RC6 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 750 0 1 {name=l67 lab=R5}
C {lab_pin.sym} 360 810 0 1 {name=l68 lab=R6}
C {sg13g2_pr/rppd.sym} 720 780 0 0 {name=RC7 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 1 {name=l69 lab=R6}
C {lab_pin.sym} 720 810 0 1 {name=l70 lab=R7}
C {sg13g2_pr/rppd.sym} 1080 780 0 0 {name=RC8 w=2u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 1 {name=l71 lab=R7}
C {lab_pin.sym} 1080 810 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 780 0 0 {name=MIM l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1460 810 0 1 {name=l73 lab=IMON}
C {lab_pin.sym} 1420 780 0 0 {name=l74 lab=VBT1}
C {lab_pin.sym} 1460 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1460 780 0 1 {name=l76 lab=VDD}
T {10 uA out to the ATEST pad in bias mode} 1380 840 0 0 0.2 0.2 {}
C {capa.sym} 1800 780 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1800 750 0 1 {name=l77 lab=VBT1}
C {lab_pin.sym} 1800 810 0 1 {name=l78 lab=VSS}
T {bias line to the core and output} 1740 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l79 lab=VBT2}
C {lab_pin.sym} 0 1070 0 1 {name=l80 lab=VSS}
C {capa.sym} 360 1040 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 360 1010 0 1 {name=l81 lab=VBI}
C {lab_pin.sym} 360 1070 0 1 {name=l82 lab=VSS}
C {capa.sym} 720 1040 0 0 {name=Cw4 value=10f m=1}
C {lab_pin.sym} 720 1010 0 1 {name=l83 lab=VBO}
C {lab_pin.sym} 720 1070 0 1 {name=l84 lab=VSS}
C {capa.sym} 1080 1040 0 0 {name=Cw5 value=10f m=1}
C {lab_pin.sym} 1080 1010 0 1 {name=l85 lab=VBC}
C {lab_pin.sym} 1080 1070 0 1 {name=l86 lab=VSS}
C {capa.sym} 1440 1040 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 1440 1010 0 1 {name=l87 lab=CS}
C {lab_pin.sym} 1440 1070 0 1 {name=l88 lab=VSS}
C {capa.sym} 1800 1040 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 1800 1010 0 1 {name=l89 lab=IBIAS}
C {lab_pin.sym} 1800 1070 0 1 {name=l90 lab=VSS}
