v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {errnull_output, class-A stage with nested Miller compensation} 0 -240 0 0 0.6 0.6 {}
T {Typed out by scripts/xschem_sheet.py from errnull_output.txt} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=B}
C {ipin.sym} -300 90 0 0 {name=p4 lab=D}
C {opin.sym} -300 120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 150 0 0 {name=p6 lab=VBO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M11 l=0.5u w=250u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=49p ad=49p ps=269.8u pd=269.8u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {driver, gm near 2 mS at 120 uA in weak inversion} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M12a l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VBO}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {source half, 60 uA, 6 bias units} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M12b l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBO}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {source half, 120 uA in all} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=F}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VBO}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {detector pull-up, 1 uA} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MS l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=F}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {detector, 3 uA at rest, lets F rise when D falls} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=F}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {slew boost, on only while D is pulled low} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cc2 model=cap_cmim w=36u l=36u spiceprefix=X m=1}
C {lab_pin.sym} 0 230 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 0 290 0 1 {name=l26 lab=D}
T {inner Miller, about 2 pF} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=Cc1 model=cap_cmim w=90u l=90u spiceprefix=X m=1}
C {lab_pin.sym} 360 230 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 360 290 0 1 {name=l28 lab=N1}
T {outer Miller, about 12 pF, sets UGB near gm1/Cc1} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=Rc1 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 720 290 0 1 {name=l30 lab=B}
T {2 kOhm, moves the Cc1 zero under the output pole} 660 320 0 0 0.2 0.2 {}
C {capa.sym} 1080 260 0 0 {name=Cw1 value=30f m=1}
C {lab_pin.sym} 1080 230 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 1080 290 0 1 {name=l32 lab=VSS}
T {output net to the pad side} 1020 320 0 0 0.2 0.2 {}
C {capa.sym} 1440 260 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 1440 230 0 1 {name=l33 lab=D}
C {lab_pin.sym} 1440 290 0 1 {name=l34 lab=VSS}
C {capa.sym} 1800 260 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1800 230 0 1 {name=l35 lab=F}
C {lab_pin.sym} 1800 290 0 1 {name=l36 lab=VSS}
C {capa.sym} 0 520 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 0 490 0 1 {name=l37 lab=N1}
C {lab_pin.sym} 0 550 0 1 {name=l38 lab=VSS}
