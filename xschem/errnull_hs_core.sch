v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_hs_core, mirrored composite input stage} 0 -240 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_hs_core.txt} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 90 0 0 {name=p4 lab=INN}
C {opin.sym} -300 120 0 0 {name=p5 lab=B}
C {opin.sym} -300 150 0 0 {name=p6 lab=D}
C {ipin.sym} -300 180 0 0 {name=p7 lab=VBT1}
C {ipin.sym} -300 210 0 0 {name=p8 lab=VBT2}
C {ipin.sym} -300 240 0 0 {name=p9 lab=VBC}
C {ipin.sym} -300 270 0 0 {name=p10 lab=VBI}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M9a l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBT1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail unit, the bias diode's size, 10 uA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M9b l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=T1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VBT1}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {tail unit} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M9c l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=T1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBT1}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {tail unit} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M9d l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VBT1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {tail unit, 40 uA in all for gm1} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M9Ca l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=VBT2}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=T1}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {tail cascode for CMRR} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M9Cb l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=S1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VBT2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=T1}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {tail cascode} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M9Cc l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=S1}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VBT2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=T1}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {tail cascode} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 260 0 0 {name=M9Cd l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=S1}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=VBT2}
C {lab_pin.sym} 380 290 0 1 {name=l31 lab=T1}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=VSS}
T {tail cascode} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=M1a l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=A}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 740 290 0 1 {name=l35 lab=S1}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=VSS}
T {pair unit, 150 um2, the NMOS A_VT needs 2.4 times the PMOS area} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=M1b l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1100 230 0 1 {name=l37 lab=A}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1100 290 0 1 {name=l39 lab=S1}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=VSS}
T {pair unit} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=M1c l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=A}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 1460 290 0 1 {name=l43 lab=S1}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=VSS}
T {pair unit} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=M1d l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 1820 290 0 1 {name=l47 lab=S1}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=VSS}
T {pair unit} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M1e l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=A}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=INN}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=S1}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {pair unit} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=M1f l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 380 490 0 1 {name=l53 lab=A}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 380 550 0 1 {name=l55 lab=S1}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=VSS}
T {pair unit} 300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=M1g l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 740 490 0 1 {name=l57 lab=A}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=S1}
C {lab_pin.sym} 740 520 0 1 {name=l60 lab=VSS}
T {pair unit} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 520 0 0 {name=M1h l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1100 490 0 1 {name=l61 lab=A}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 1100 550 0 1 {name=l63 lab=S1}
C {lab_pin.sym} 1100 520 0 1 {name=l64 lab=VSS}
T {pair unit, 1200 um2 per side} 1020 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=M2a l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1460 490 0 1 {name=l65 lab=B}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=INP}
C {lab_pin.sym} 1460 550 0 1 {name=l67 lab=S1}
C {lab_pin.sym} 1460 520 0 1 {name=l68 lab=VSS}
T {pair unit} 1380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=M2b l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1820 490 0 1 {name=l69 lab=B}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=INP}
C {lab_pin.sym} 1820 550 0 1 {name=l71 lab=S1}
C {lab_pin.sym} 1820 520 0 1 {name=l72 lab=VSS}
T {pair unit} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M2c l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=B}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=INP}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=S1}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VSS}
T {pair unit} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 780 0 0 {name=M2d l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 380 750 0 1 {name=l77 lab=B}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=INP}
C {lab_pin.sym} 380 810 0 1 {name=l79 lab=S1}
C {lab_pin.sym} 380 780 0 1 {name=l80 lab=VSS}
T {pair unit} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 780 0 0 {name=M2e l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 740 750 0 1 {name=l81 lab=B}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=INP}
C {lab_pin.sym} 740 810 0 1 {name=l83 lab=S1}
C {lab_pin.sym} 740 780 0 1 {name=l84 lab=VSS}
T {pair unit} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 780 0 0 {name=M2f l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1100 750 0 1 {name=l85 lab=B}
C {lab_pin.sym} 1060 780 0 0 {name=l86 lab=INP}
C {lab_pin.sym} 1100 810 0 1 {name=l87 lab=S1}
C {lab_pin.sym} 1100 780 0 1 {name=l88 lab=VSS}
T {pair unit} 1020 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 780 0 0 {name=M2g l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1460 750 0 1 {name=l89 lab=B}
C {lab_pin.sym} 1420 780 0 0 {name=l90 lab=INP}
C {lab_pin.sym} 1460 810 0 1 {name=l91 lab=S1}
C {lab_pin.sym} 1460 780 0 1 {name=l92 lab=VSS}
T {pair unit} 1380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=M2h l=4u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=8.8p ps=50.2u pd=50.2u}
C {lab_pin.sym} 1820 750 0 1 {name=l93 lab=B}
C {lab_pin.sym} 1780 780 0 0 {name=l94 lab=INP}
C {lab_pin.sym} 1820 810 0 1 {name=l95 lab=S1}
C {lab_pin.sym} 1820 780 0 1 {name=l96 lab=VSS}
T {pair unit} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M3a l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=A}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=G}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VDD}
T {load unit} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1040 0 0 {name=M3b l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 380 1070 0 1 {name=l101 lab=A}
C {lab_pin.sym} 340 1040 0 0 {name=l102 lab=G}
C {lab_pin.sym} 380 1010 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 380 1040 0 1 {name=l104 lab=VDD}
T {load unit} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1040 0 0 {name=M3c l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 740 1070 0 1 {name=l105 lab=A}
C {lab_pin.sym} 700 1040 0 0 {name=l106 lab=G}
C {lab_pin.sym} 740 1010 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 740 1040 0 1 {name=l108 lab=VDD}
T {load unit} 660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1040 0 0 {name=M3d l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1100 1070 0 1 {name=l109 lab=A}
C {lab_pin.sym} 1060 1040 0 0 {name=l110 lab=G}
C {lab_pin.sym} 1100 1010 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1100 1040 0 1 {name=l112 lab=VDD}
T {load unit} 1020 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1040 0 0 {name=M3e l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1460 1070 0 1 {name=l113 lab=A}
C {lab_pin.sym} 1420 1040 0 0 {name=l114 lab=G}
C {lab_pin.sym} 1460 1010 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1460 1040 0 1 {name=l116 lab=VDD}
T {load unit} 1380 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=M3f l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1820 1070 0 1 {name=l117 lab=A}
C {lab_pin.sym} 1780 1040 0 0 {name=l118 lab=G}
C {lab_pin.sym} 1820 1010 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1820 1040 0 1 {name=l120 lab=VDD}
T {load unit} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M3g l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 20 1330 0 1 {name=l121 lab=A}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=G}
C {lab_pin.sym} 20 1270 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VDD}
T {load unit} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1300 0 0 {name=M3h l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 380 1330 0 1 {name=l125 lab=A}
C {lab_pin.sym} 340 1300 0 0 {name=l126 lab=G}
C {lab_pin.sym} 380 1270 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 380 1300 0 1 {name=l128 lab=VDD}
T {load unit, 960 um2 per side} 300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1300 0 0 {name=M4a l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 740 1330 0 1 {name=l129 lab=B}
C {lab_pin.sym} 700 1300 0 0 {name=l130 lab=G}
C {lab_pin.sym} 740 1270 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 740 1300 0 1 {name=l132 lab=VDD}
T {load unit} 660 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1300 0 0 {name=M4b l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1100 1330 0 1 {name=l133 lab=B}
C {lab_pin.sym} 1060 1300 0 0 {name=l134 lab=G}
C {lab_pin.sym} 1100 1270 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1100 1300 0 1 {name=l136 lab=VDD}
T {load unit} 1020 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1300 0 0 {name=M4c l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1460 1330 0 1 {name=l137 lab=B}
C {lab_pin.sym} 1420 1300 0 0 {name=l138 lab=G}
C {lab_pin.sym} 1460 1270 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1460 1300 0 1 {name=l140 lab=VDD}
T {load unit} 1380 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1300 0 0 {name=M4d l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1820 1330 0 1 {name=l141 lab=B}
C {lab_pin.sym} 1780 1300 0 0 {name=l142 lab=G}
C {lab_pin.sym} 1820 1270 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1820 1300 0 1 {name=l144 lab=VDD}
T {load unit} 1740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M4e l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=B}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=G}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=VDD}
T {load unit} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1560 0 0 {name=M4f l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 380 1590 0 1 {name=l149 lab=B}
C {lab_pin.sym} 340 1560 0 0 {name=l150 lab=G}
C {lab_pin.sym} 380 1530 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 380 1560 0 1 {name=l152 lab=VDD}
T {load unit} 300 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1560 0 0 {name=M4g l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 740 1590 0 1 {name=l153 lab=B}
C {lab_pin.sym} 700 1560 0 0 {name=l154 lab=G}
C {lab_pin.sym} 740 1530 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 740 1560 0 1 {name=l156 lab=VDD}
T {load unit} 660 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1560 0 0 {name=M4h l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1100 1590 0 1 {name=l157 lab=B}
C {lab_pin.sym} 1060 1560 0 0 {name=l158 lab=G}
C {lab_pin.sym} 1100 1530 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1100 1560 0 1 {name=l160 lab=VDD}
T {load unit} 1020 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1560 0 0 {name=MC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 1460 1590 0 1 {name=l161 lab=G}
C {lab_pin.sym} 1420 1560 0 0 {name=l162 lab=VBC}
C {lab_pin.sym} 1460 1530 0 1 {name=l163 lab=A}
C {lab_pin.sym} 1460 1560 0 1 {name=l164 lab=VDD}
T {clamp, 5 uA, source on A} 1380 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1560 0 0 {name=MIG l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 1530 0 1 {name=l165 lab=G}
C {lab_pin.sym} 1780 1560 0 0 {name=l166 lab=VBI}
C {lab_pin.sym} 1820 1590 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1820 1560 0 1 {name=l168 lab=VSS}
T {clamp current out of G, L 20 for low gm} 1740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MIB l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1790 0 1 {name=l169 lab=B}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=VBI}
C {lab_pin.sym} 20 1850 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=VSS}
T {matched clamp current out of B} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1820 0 0 {name=RF1 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1790 0 1 {name=l173 lab=A}
C {lab_pin.sym} 360 1850 0 1 {name=l174 lab=AF1}
T {50 kOhm half of the filter} 300 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1820 0 0 {name=RF2 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1790 0 1 {name=l175 lab=AF1}
C {lab_pin.sym} 720 1850 0 1 {name=l176 lab=AF}
T {100 kOhm in all} 660 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1820 0 0 {name=CF model=cap_cmim w=36u l=36u spiceprefix=X m=1}
C {lab_pin.sym} 1080 1790 0 1 {name=l177 lab=AF}
C {lab_pin.sym} 1080 1850 0 1 {name=l178 lab=VDD}
T {2 pF} 1020 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1820 0 0 {name=M10a l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1460 1790 0 1 {name=l179 lab=S2}
C {lab_pin.sym} 1420 1820 0 0 {name=l180 lab=VBT1}
C {lab_pin.sym} 1460 1850 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1460 1820 0 1 {name=l182 lab=VSS}
T {second tail unit, 10 uA} 1380 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1820 0 0 {name=M10b l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 1790 0 1 {name=l183 lab=S2}
C {lab_pin.sym} 1780 1820 0 0 {name=l184 lab=VBT1}
C {lab_pin.sym} 1820 1850 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1820 1820 0 1 {name=l186 lab=VSS}
T {second tail unit, 20 uA in all for gm2} 1740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 20 2050 0 1 {name=l187 lab=D}
C {lab_pin.sym} -20 2080 0 0 {name=l188 lab=AF}
C {lab_pin.sym} 20 2110 0 1 {name=l189 lab=S2}
C {lab_pin.sym} 20 2080 0 1 {name=l190 lab=VSS}
T {second pair, gate on A through the filter} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2080 0 0 {name=M6 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 380 2050 0 1 {name=l191 lab=E}
C {lab_pin.sym} 340 2080 0 0 {name=l192 lab=B}
C {lab_pin.sym} 380 2110 0 1 {name=l193 lab=S2}
C {lab_pin.sym} 380 2080 0 1 {name=l194 lab=VSS}
T {second pair, gate on B} 300 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2080 0 0 {name=M7 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 740 2110 0 1 {name=l195 lab=D}
C {lab_pin.sym} 700 2080 0 0 {name=l196 lab=E}
C {lab_pin.sym} 740 2050 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 740 2080 0 1 {name=l198 lab=VDD}
T {output of the mirror, density of M11} 660 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2080 0 0 {name=M8 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 1100 2110 0 1 {name=l199 lab=E}
C {lab_pin.sym} 1060 2080 0 0 {name=l200 lab=E}
C {lab_pin.sym} 1100 2050 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1100 2080 0 1 {name=l202 lab=VDD}
T {mirror diode} 1020 2140 0 0 0.2 0.2 {}
